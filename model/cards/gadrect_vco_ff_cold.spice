* gadrect_vco model card, corner ff_cold, written by tools/model_records.py from the model bench's fit on the extracted core at commit e8a9b7b
.model gadrect_vco_card gadrect_vco
+ f_nom=1.600000000e+09 vdd_nom=1.980000 vtune_mid=0.800000
+ pushing=8.348651427e+05 idd=7.276001767e-03 r_ibias=2.289718398e+03
+ fa0=1.761710418e+09 fb0=6.973921478e+07 fc0=5.730532565e+07 amp0=6.427505030e-01
+ fa1=1.723041324e+09 fb1=6.584649529e+07 fc1=5.625851255e+07 amp1=6.432790059e-01
+ fa2=1.685507835e+09 fb2=6.233944218e+07 fc2=5.552872344e+07 amp2=6.427823702e-01
+ fa3=1.651136455e+09 fb3=5.926590898e+07 fc3=5.426334476e+07 amp3=6.413818431e-01
+ fa4=1.641972695e+09 fb4=5.856176426e+07 fc4=5.458810773e+07 amp4=6.408774033e-01
+ fa5=1.609820406e+09 fb5=5.582189032e+07 fc5=5.316967116e+07 amp5=6.387257616e-01
+ fa6=1.578319084e+09 fb6=5.323240147e+07 fc6=5.194883124e+07 amp6=6.361865977e-01
+ fa7=1.549248718e+09 fb7=5.091918262e+07 fc7=5.053645196e+07 amp7=6.332638841e-01
