* gadrect_vco model card, corner tt, written by tools/model_records.py from the model bench's fit on the extracted core at commit c4a2ded
.model gadrect_vco_card gadrect_vco
+ f_nom=1.600000000e+09 vdd_nom=1.800000 pushing=2.418444436e+06
+ idd=7.199047849e-03 r_ibias=2.426754473e+03
+ f_mid0=1.704666068e+09 f_span0=3.812304744e+07 v_mid0=9.496997697e-01 v_width0=3.047873149e-01 amp0=7.395226429e-01
+ f_mid1=1.665041928e+09 f_span1=3.609344873e+07 v_mid1=9.557895879e-01 v_width1=2.978582873e-01 amp1=7.381130707e-01
+ f_mid2=1.626608928e+09 f_span2=3.434082041e+07 v_mid2=9.635768102e-01 v_width2=2.888460615e-01 amp2=7.351456617e-01
+ f_mid3=1.591112922e+09 f_span3=3.275268009e+07 v_mid3=9.695787013e-01 v_width3=2.794097882e-01 amp3=7.314805429e-01
+ f_mid4=1.581674191e+09 f_span4=3.247963146e+07 v_mid4=9.735611498e-01 v_width4=2.744883212e-01 amp4=7.295823667e-01
+ f_mid5=1.548218869e+09 f_span5=3.107883259e+07 v_mid5=9.790168634e-01 v_width5=2.644771199e-01 amp5=7.253223500e-01
+ f_mid6=1.515337010e+09 f_span6=2.982357776e+07 v_mid6=9.852085345e-01 v_width6=2.540804824e-01 amp6=7.206492569e-01
+ f_mid7=1.484840666e+09 f_span7=2.865635227e+07 v_mid7=9.896892657e-01 v_width7=2.458747182e-01 amp7=7.159888821e-01
