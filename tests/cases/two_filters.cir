* a reference resistor drives node s, which reaches two control nodes x and y
* through filters of their own, as the bias core reaches the tail gates and the
* varactor bias; each filtered node and the reference take an injected current
vsource supply 0 dc 0.8 ac 1
rreference supply s 1k
rload s 0 1k
rfilterx s x 1meg
cfilterx x 0 20p
rfiltery s y 1meg
cfiltery y 0 20p
iinject_x 0 x dc 0
iinject_y 0 y dc 0
iinject_rreference supply s dc 0
