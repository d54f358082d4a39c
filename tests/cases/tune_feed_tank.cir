* the ideal tank of control_tank.cir tuned from vtune through a 1 kohm feed, with
* a second path from the source node tune that the feed injection does not see
c0 tk 0 1.8p
cv tk 0 c = '0.25p*v(vtune) + ${direct}*v(tune)'
l1 tk lx 4.947n
vsl lx 0 0
r1 tk 0 500
bneg tk 0 i = -4e-3*v(tk) + 2.6666666667e-3*v(tk)*v(tk)*v(tk)
.ic v(tk)=1
vtune tune 0 dc 0.8
rtune tune vtune 1k
iinject_rtune tune vtune dc 0
