* gadrect_vco model card, corner ss_hot, written by tools/model_records.py from the model bench's fit on the extracted core at commit e8a9b7b
.model gadrect_vco_card gadrect_vco
+ f_nom=1.600000000e+09 vdd_nom=1.620000 vtune_mid=0.800000
+ pushing=1.190528118e+07 idd=7.029687725e-03 r_ibias=2.573865742e+03
+ fa0=1.624651828e+09 fb0=7.391763121e+07 fc0=2.756340228e+07 amp0=7.871900488e-01
+ fa1=1.583618964e+09 fb1=7.141457211e+07 fc1=2.955240900e+07 amp1=7.845379984e-01
+ fa2=1.543403993e+09 fb2=6.937621292e+07 fc2=3.185831429e+07 amp2=7.809102434e-01
+ fa3=1.506346601e+09 fb3=6.721877307e+07 fc3=3.318640721e+07 amp3=7.765218723e-01
+ fa4=1.496018635e+09 fb4=6.696444847e+07 fc4=3.412542836e+07 amp4=7.735328110e-01
+ fa5=1.461272417e+09 fb5=6.454437357e+07 fc5=3.435275638e+07 amp5=7.668388792e-01
+ fa6=1.427243386e+09 fb6=6.201785198e+07 fc6=3.404667443e+07 amp6=7.566729613e-01
+ fa7=1.395983361e+09 fb7=5.945773300e+07 fc7=3.312150080e+07 amp7=7.445945395e-01
