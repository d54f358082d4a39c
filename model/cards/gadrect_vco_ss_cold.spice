* gadrect_vco model card, corner ss_cold, written by tools/model_records.py from the model bench's fit on the extracted core at commit c4a2ded
.model gadrect_vco_card gadrect_vco
+ f_nom=1.600000000e+09 vdd_nom=1.620000 pushing=1.933486862e+07
+ idd=7.099242439e-03 r_ibias=2.584601587e+03
+ f_mid0=1.653714224e+09 f_span0=3.861418665e+07 v_mid0=9.575049600e-01 v_width0=3.098731229e-01 amp0=7.967076315e-01
+ f_mid1=1.612462942e+09 f_span1=3.599446069e+07 v_mid1=9.535259718e-01 v_width1=2.971263580e-01 amp1=7.954523349e-01
+ f_mid2=1.572635365e+09 f_span2=3.385353933e+07 v_mid2=9.531548008e-01 v_width2=2.826185071e-01 amp2=7.942565695e-01
+ f_mid3=1.535978295e+09 f_span3=3.208508802e+07 v_mid3=9.543490960e-01 v_width3=2.683221723e-01 amp3=7.918778814e-01
+ f_mid4=1.526163208e+09 f_span4=3.176814230e+07 v_mid4=9.566300785e-01 v_width4=2.614968529e-01 amp4=7.913231864e-01
+ f_mid5=1.491713565e+09 f_span5=3.034614096e+07 v_mid5=9.589195489e-01 v_width5=2.490308384e-01 amp5=7.880111524e-01
+ f_mid6=1.457945362e+09 f_span6=2.911219731e+07 v_mid6=9.622250523e-01 v_width6=2.378352578e-01 amp6=7.843376370e-01
+ f_mid7=1.426669469e+09 f_span7=2.795799829e+07 v_mid7=9.644501050e-01 v_width7=2.300480080e-01 amp7=7.798861141e-01
