* gadrect_vco model card, corner ss_hot, written by tools/model_records.py from the model bench's fit on the extracted core at commit c4a2ded
.model gadrect_vco_card gadrect_vco
+ f_nom=1.600000000e+09 vdd_nom=1.620000 pushing=1.190528118e+07
+ idd=7.029687725e-03 r_ibias=2.573865742e+03
+ f_mid0=1.633319794e+09 f_span0=3.724094027e+07 v_mid0=9.032711165e-01 v_width0=2.968857067e-01 amp0=7.871900488e-01
+ f_mid1=1.592715979e+09 f_span1=3.563375209e+07 v_mid1=9.127861523e-01 v_width1=2.832578290e-01 amp1=7.845379984e-01
+ f_mid2=1.553033555e+09 f_span2=3.438706329e+07 v_mid2=9.233279143e-01 v_width2=2.708661307e-01 amp2=7.809102434e-01
+ f_mid3=1.516254827e+09 f_span3=3.319424804e+07 v_mid3=9.312042594e-01 v_width3=2.621410446e-01 amp3=7.765218723e-01
+ f_mid4=1.506161232e+09 f_span4=3.304003669e+07 v_mid4=9.348024582e-01 v_width4=2.587581543e-01 amp4=7.735328110e-01
+ f_mid5=1.471392912e+09 f_span5=3.176045012e+07 v_mid5=9.398148148e-01 v_width5=2.524419133e-01 amp5=7.668388792e-01
+ f_mid6=1.437189181e+09 f_span6=3.042086842e+07 v_mid6=9.434737361e-01 v_width6=2.465025307e-01 amp6=7.566729613e-01
+ f_mid7=1.405590221e+09 f_span7=2.906458857e+07 v_mid7=9.452426590e-01 v_width7=2.416801131e-01 amp7=7.445945395e-01
