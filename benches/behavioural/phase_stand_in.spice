.subckt phase_stand_in vcc vss ib vtune b0 b1 b2 b3 b4 b5 p0 p1 p2 p3 n0 n1 n2 n3 ibd wide d4p d4n d16p d16n d32p d32n wp wn
.param fcenter=3.2g kvco=170meg kcurve=0 vmid=1.25 swing=0.29 rout=390
+ div_swing=0.3 div_rout=100 edge=20p
+ d32=0.1 d4=0.6 d16=1.7 acq_open=-0.2 acq_close=0.4 lock_open=-0.6 lock_close=0.85
.param sharp32={2.2*32/(6.2831853*fcenter*edge)} sharp16={sharp32/2} sharp4={sharp32/8}

* RING PHASE
* The node holds the phase in radians. The resistor gives the operating point a DC path, and the
* source returns its current once the run starts, so the phase never leaks.
cphase theta vss 1p
rphase theta vss 1g
bphase vss theta i = (time > 0)*(1p*6.2831853*(fcenter + kvco*(v(vtune) - vmid) + kcurve*(v(vtune) - vmid)^2) + v(theta)/1g)

* RING OUTPUTS
* Phase k crosses upward k eighths of a period after phase 0, which crosses at whole cycles.
bp0 sp0 vss v = v(vcc) - swing/2*(1 - sin(v(theta)))
bn0 sn0 vss v = v(vcc) - swing/2*(1 + sin(v(theta)))
bp1 sp1 vss v = v(vcc) - swing/2*(1 - sin(v(theta) - 0.78539816))
bn1 sn1 vss v = v(vcc) - swing/2*(1 + sin(v(theta) - 0.78539816))
bp2 sp2 vss v = v(vcc) - swing/2*(1 - sin(v(theta) - 1.5707963))
bn2 sn2 vss v = v(vcc) - swing/2*(1 + sin(v(theta) - 1.5707963))
bp3 sp3 vss v = v(vcc) - swing/2*(1 - sin(v(theta) - 2.3561945))
bn3 sn3 vss v = v(vcc) - swing/2*(1 + sin(v(theta) - 2.3561945))
rp0 sp0 p0 {rout}
rn0 sn0 n0 {rout}
rp1 sp1 p1 {rout}
rp2 sp2 p2 {rout}
rp3 sp3 p3 {rout}
rn1 sn1 n1 {rout}
rn2 sn2 n2 {rout}
rn3 sn3 n3 {rout}

* DIVIDER OUTPUTS
* Each output rises where the phase, in cycles, passes its fitted offset modulo its ratio. A sine of
* the divided phase through a steep tanh gives that edge a finite, smooth slope.
bs32 s32 vss v = tanh(sharp32*sin((v(theta)/6.2831853 - d32)*0.19634954))
bs16 s16 vss v = tanh(sharp16*sin((v(theta)/6.2831853 - d16)*0.39269908))
bs4 s4 vss v = tanh(sharp4*sin((v(theta)/6.2831853 - d4)*1.5707963))
bd32p o32p vss v = v(vcc) - div_swing/2*(1 - v(s32))
bd32n o32n vss v = v(vcc) - div_swing/2*(1 + v(s32))
bd16p o16p vss v = v(vcc) - div_swing/2*(1 - v(s16))
bd16n o16n vss v = v(vcc) - div_swing/2*(1 + v(s16))
bd4p o4p vss v = v(vcc) - div_swing/2*(1 - v(s4))
bd4n o4n vss v = v(vcc) - div_swing/2*(1 + v(s4))
ro32p o32p d32p {div_rout}
ro32n o32n d32n {div_rout}
ro16p o16p d16p {div_rout}
ro16n o16n d16n {div_rout}
ro4p o4p d4p {div_rout}
ro4n o4n d4n {div_rout}

* WINDOWS
* A window is high between its open and close offsets, each the product of two steep edges, and
* wide (at vcc levels) picks the lock window.
bacq wacq vss v = 0.25*(1 + tanh(sharp32*sin((v(theta)/6.2831853 - acq_open)*0.19634954)))
+ *(1 - tanh(sharp32*sin((v(theta)/6.2831853 - acq_close)*0.19634954)))
block wlock vss v = 0.25*(1 + tanh(sharp32*sin((v(theta)/6.2831853 - lock_open)*0.19634954)))
+ *(1 - tanh(sharp32*sin((v(theta)/6.2831853 - lock_close)*0.19634954)))
bsel sel vss v = 0.5*(1 + tanh(40*(v(wide) - v(vss) - 0.5*(v(vcc) - v(vss)))))
bwin win vss v = v(sel)*v(wlock) + (1 - v(sel))*v(wacq)
bwp owp vss v = v(vcc) - div_swing*(1 - v(win))
bwn own vss v = v(vcc) - div_swing*v(win)
rowp owp wp {div_rout}
rown own wn {div_rout}

* BIAS AND CODE INPUTS
rib ib vss 20k
ribd ibd vss 20k
rb0 b0 vss 1meg
rb1 b1 vss 1meg
rb2 b2 vss 1meg
rb3 b3 vss 1meg
rb4 b4 vss 1meg
rb5 b5 vss 1meg
.ends phase_stand_in
