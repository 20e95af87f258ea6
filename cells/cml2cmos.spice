.subckt cml2cmos vcc vdd vss ib inp inn out

* BIAS
xmb ib ib vss vss sg13_lv_nmos w=2u l=0.5u ng=1

* EMITTER FOLLOWERS
xqfp vcc inp fp vss npn13G2 Nx=1
xqfn vcc inn fn vss npn13G2 Nx=1

* LEVEL SHIFT
* The drop is a mirrored ib across rppd, so it holds over the corners, and the
* follower's Vbe moves against vcc from slow to fast. The caps carry the edges.
xrsp fp gp vss rppd w=0.5u l=30u  $ 0.6 V at 40 uA, pair inputs near 0.9 V
xrsn fn gn vss rppd w=0.5u l=30u
xcsp fp gp cap_cmim w=6u l=6u  $ 54 fF, ten times the pair's gate
xcsn fn gn cap_cmim w=6u l=6u
xmsp gp ib vss vss sg13_lv_nmos w=1.6u l=0.5u ng=1
xmsn gn ib vss vss sg13_lv_nmos w=1.6u l=0.5u ng=1

* INPUT PAIR
xm1 x gn tail vss sg13_lv_nmos w=2u l=0.13u ng=2
xm2 y gp tail vss sg13_lv_nmos w=2u l=0.13u ng=2
xmt tail ib vss vss sg13_lv_nmos w=8u l=0.5u ng=2  $ about 120 uA, short of saturation at the slow corner
xm3 x x vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xm4 y x vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* OUTPUT
xmon out y vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmop out y vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* WIRES
xwgp gp vss cparasitic c=2f
xwgn gn vss cparasitic c=2f
xwy y vss cparasitic c=1f
xwo out vss cparasitic c=5f
.ends
