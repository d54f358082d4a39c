* the ideal tank of control_tank.cir, its capacitance following both filtered nodes;
* a kick starts it from the operating point, where the filters hold their dc levels
c0 tk 0 1.8p
cv tk 0 c = '0.25p*v(x) + 0.125p*v(y)'
l1 tk lx 4.947n
vsl lx 0 0
r1 tk 0 500
bneg tk 0 i = -4e-3*v(tk) + 2.6666666667e-3*v(tk)*v(tk)*v(tk)
ikick 0 tk pwl(0 0 10p 20m 110p 20m 120p 0)
