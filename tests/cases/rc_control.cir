* control node behind an rc filter, a copy of it beside, and a current
* source across the filter resistor for the dc transfer
vsupply supply 0 dc 0.5 ac 1
rfilter supply control 10meg
cfilter control 0 20p
ecopy copy 0 control 0 1
iinject_rfilter supply control dc 0
