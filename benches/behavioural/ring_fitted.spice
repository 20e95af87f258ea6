.subckt ring_fitted vcc vss ib vtune b0 b1 b2 b3 b4 b5 p0 p1 p2 p3 n0 n1 n2 n3
.param fcenter=3.2g kvco=170meg kcurve=0 vmid=1.25 swing=0.29 rout=390

* QUADRATURE OSCILLATOR
* States are cos and sin of the ring phase. The amplitude term holds the radius at 1.
cx x vss 1p
cy y vss 1p
bx vss x i = 1p*(-6.2831853*(fcenter + kvco*(v(vtune) - vmid) + kcurve*(v(vtune) - vmid)^2)*v(y) + 2g*v(x)*(1 - v(x)*v(x) - v(y)*v(y)))
by vss y i = 1p*(6.2831853*(fcenter + kvco*(v(vtune) - vmid) + kcurve*(v(vtune) - vmid)^2)*v(x) + 2g*v(y)*(1 - v(x)*v(x) - v(y)*v(y)))

* PHASES BEHIND THE LOAD RESISTANCE
* Phase k lags phase 0 by k eighths of a period.
bp0 sp0 vss v = v(vcc) - swing/2*(1 - v(x))
bn0 sn0 vss v = v(vcc) - swing/2*(1 + v(x))
bp1 sp1 vss v = v(vcc) - swing/2*(1 - 0.70710678*(v(x) + v(y)))
bn1 sn1 vss v = v(vcc) - swing/2*(1 + 0.70710678*(v(x) + v(y)))
bp2 sp2 vss v = v(vcc) - swing/2*(1 - v(y))
bn2 sn2 vss v = v(vcc) - swing/2*(1 + v(y))
bp3 sp3 vss v = v(vcc) - swing/2*(1 - 0.70710678*(v(y) - v(x)))
bn3 sn3 vss v = v(vcc) - swing/2*(1 + 0.70710678*(v(y) - v(x)))
rp0 sp0 p0 {rout}
rn0 sn0 n0 {rout}
rp1 sp1 p1 {rout}
rn1 sn1 n1 {rout}
rp2 sp2 p2 {rout}
rn2 sn2 n2 {rout}
rp3 sp3 p3 {rout}
rn3 sn3 n3 {rout}

* BIAS AND CODE INPUTS
rib ib vss 20k
rb0 b0 vss 1meg
rb1 b1 vss 1meg
rb2 b2 vss 1meg
rb3 b3 vss 1meg
rb4 b4 vss 1meg
rb5 b5 vss 1meg
.ends ring_fitted
