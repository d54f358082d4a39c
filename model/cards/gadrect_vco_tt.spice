* gadrect_vco model card, corner tt, written by tools/model_records.py from the model bench's fit on the extracted core at commit e8a9b7b
.model gadrect_vco_card gadrect_vco
+ f_nom=1.600000000e+09 vdd_nom=1.800000 vtune_mid=0.800000
+ pushing=2.418444436e+06 idd=7.199047849e-03 r_ibias=2.426754473e+03
+ fa0=1.691748525e+09 fb0=7.261475508e+07 fc0=3.987427592e+07 amp0=7.395226429e-01
+ fa1=1.652247195e+09 fb1=6.892333464e+07 fc1=3.990211401e+07 amp1=7.381130707e-01
+ fa2=1.613740212e+09 fb2=6.576603217e+07 fc2=4.066294513e+07 amp2=7.351456617e-01
+ fa3=1.578306819e+09 fb3=6.300588489e+07 fc3=4.105155528e+07 amp3=7.314805429e-01
+ fa4=1.568630410e+09 fb4=6.256220479e+07 fc4=4.210773125e+07 amp4=7.295823667e-01
+ fa5=1.535265704e+09 fb5=6.015851633e+07 fc5=4.245664024e+07 amp5=7.253223500e-01
+ fa6=1.502394888e+09 fb6=5.796301542e+07 fc6=4.307216158e+07 amp6=7.206492569e-01
+ fa7=1.472044217e+09 fb7=5.587691740e+07 fc7=4.310058919e+07 amp7=7.159888821e-01
