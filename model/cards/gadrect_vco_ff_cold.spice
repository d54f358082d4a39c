* gadrect_vco model card, corner ff_cold, written by tools/model_records.py from the model bench's fit on the extracted core at commit c4a2ded
.model gadrect_vco_card gadrect_vco
+ f_nom=1.600000000e+09 vdd_nom=1.980000 pushing=8.348651427e+05
+ idd=7.276001767e-03 r_ibias=2.289718398e+03
+ f_mid0=1.780939512e+09 f_span0=3.918733982e+07 v_mid0=1.015850397e+00 v_width0=3.047473454e-01 amp0=6.427505030e-01
+ f_mid1=1.741852191e+09 f_span1=3.713107868e+07 v_mid1=1.021929957e+00 v_width1=3.007667768e-01 amp1=6.432790059e-01
+ f_mid2=1.704006383e+09 f_span2=3.530160674e+07 v_mid2=1.028511511e+00 v_width2=2.964568440e-01 amp2=6.427823702e-01
+ f_mid3=1.669125485e+09 f_span3=3.360350971e+07 v_mid3=1.032434297e+00 v_width3=2.924547714e-01 amp3=6.413818431e-01
+ f_mid4=1.660051825e+09 f_span4=3.328585650e+07 v_mid4=1.035406740e+00 v_width4=2.908147150e-01 amp4=6.408774033e-01
+ f_mid5=1.627321533e+09 f_span5=3.171340558e+07 v_mid5=1.038056813e+00 v_width5=2.865845878e-01 amp5=6.387257616e-01
+ f_mid6=1.595301667e+09 f_span6=3.023065281e+07 v_mid6=1.041046469e+00 v_width6=2.818433160e-01 amp6=6.361865977e-01
+ f_mid7=1.565652692e+09 f_span7=2.886283149e+07 v_mid7=1.042676013e+00 v_width7=2.774872811e-01 amp7=6.332638841e-01
