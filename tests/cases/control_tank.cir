* ideal lc tank near 1.6 ghz, kept at 1 v by a cubic conductance, whose
* capacitance follows a control node fed through a resistor from vctl
c0 tk 0 1.8p
cv tk 0 c = '${slope}*v(ctl)'
l1 tk lx 4.947n
vsl lx 0 0
r1 tk 0 500
bneg tk 0 i = -4e-3*v(tk) + 2.6666666667e-3*v(tk)*v(tk)*v(tk)
.ic v(tk)=1
vctl vin 0 dc 0.8
rctl vin ctl ${resistance}
iinject_ctl 0 ctl dc 0
