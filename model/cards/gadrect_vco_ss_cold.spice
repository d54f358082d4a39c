* gadrect_vco model card, corner ss_cold, written by tools/model_records.py from the model bench's fit on the extracted core at commit e8a9b7b
.model gadrect_vco_card gadrect_vco
+ f_nom=1.600000000e+09 vdd_nom=1.620000 vtune_mid=0.800000
+ pushing=1.933486862e+07 idd=7.099242439e-03 r_ibias=2.584601587e+03
+ fa0=1.639985808e+09 fb0=7.265109137e+07 fc0=4.183799131e+07 amp0=7.967076315e-01
+ fa1=1.599888100e+09 fb1=6.892441624e+07 fc1=3.930621808e+07 amp1=7.954523349e-01
+ fa2=1.560755029e+09 fb2=6.588476491e+07 fc2=3.812719127e+07 amp2=7.942565695e-01
+ fa3=1.524583123e+09 fb3=6.334329858e+07 fc3=3.748061611e+07 amp3=7.918778814e-01
+ fa4=1.514694383e+09 fb4=6.304262651e+07 fc4=3.813348937e+07 amp4=7.913231864e-01
+ fa5=1.480593652e+09 fb5=6.087684867e+07 fc5=3.771989353e+07 amp5=7.880111524e-01
+ fa6=1.447065534e+09 fb6=5.888449138e+07 fc6=3.753635473e+07 amp6=7.843376370e-01
+ fa7=1.416097131e+09 fb7=5.686666525e+07 fc7=3.689687360e+07 amp7=7.798861141e-01
