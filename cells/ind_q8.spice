* lumped inductor with q of 8 at f0 and at 3 f0

.subckt ind_q8 A B l=1n f0=1.6g
* loss resistors are part of the inductor model, so plain elements
l1 A tap {l}
rs tap B {3/32*6.283185307179586*f0*l}
rp A B {32*6.283185307179586*f0*l}
.ends ind_q8
