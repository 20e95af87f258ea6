.subckt sstx vcc vss ib g0 g1 g2 g3 inp inn en pulse vtune

* BIAS
xqref ib ib vss vss npn13G2 Nx=1

* INPUT PAIR
* Each emitter has its own 15 uA tail, so the output can never exceed the
* 30 uA of both tails: that is the clamp. The tails are Delta-Vbe sources
* (8:1 area against the ib diode), so their current goes as Vt over rppd and
* re tracks the rppd degeneration. That keeps gm times R1 flat over
* temperature, at the cost of a clamp that grows with temperature.
xq1 c1 inp e1 vss npn13G2 Nx=1
xq2 c2 inn e2 vss npn13G2 Nx=1
xqt1 e1 ib t1 vss npn13G2 Nx=8
xrt1 t1 vss vss rppd w=0.5u l=11u                           ; 5.7 k, 15 uA
xqt2 e2 ib t2 vss npn13G2 Nx=8
xrt2 t2 vss vss rppd w=0.5u l=11u

* DEGENERATION
* gm = 2 / (Rb + 2 re), and each code must raise gm by about 8%. Parallel
* legs make the conductance linear in the code and shorted segments in
* series make the resistance linear, and neither is geometric. So g0 to g2
* short binary segments of chain A, and g3 puts chain B, a copy of chain A
* at 0.9 of its values, in parallel with it. The upper eight codes are then
* the lower eight scaled down, and the steps fall between 5.5% and 10.5% at
* tt. The switches are wide, so that their on-resistance, which does not
* track rppd, stays near 4% of the g0 segment.
xra1 e1 a1 vss rppd w=0.5u l=18.07u                         ; 9.3 k, half of the fixed part, code 0 at 50 uS
xra2 a1 a2 vss rppd w=0.5u l=20.26u                         ; 10.4 k, g2 step
xsa2 a1 g2 a2 vss sg13_hv_nmos w=40u l=0.45u ng=8           ; 90 ohm at tt, 4% of the g0 segment
xra3 a2 a3 vss rppd w=0.5u l=9.58u                          ; 5.0 k, g1 step
xsa1 a2 g1 a3 vss sg13_hv_nmos w=40u l=0.45u ng=8
xra4 a3 a4 vss rppd w=0.5u l=4.48u                          ; 2.4 k, g0 step
xsa0 a3 g0 a4 vss sg13_hv_nmos w=40u l=0.45u ng=8
xra5 a4 e2 vss rppd w=0.5u l=18.07u

xrb1 e1 b1 vss rppd w=0.5u l=16.31u                         ; chain A times 0.9, so code 15 lands at 160 uS
xrb2 b1 b2 vss rppd w=0.5u l=18.29u
xsb2 b1 g2 b2 vss sg13_hv_nmos w=40u l=0.45u ng=8
xrb3 b2 b3 vss rppd w=0.5u l=8.63u
xsb1 b2 g1 b3 vss sg13_hv_nmos w=40u l=0.45u ng=8
xsb3 b3 g3 b4 vss sg13_hv_nmos w=40u l=0.45u ng=8           ; mid-chain, at the emitter common mode
xrb4 b4 b5 vss rppd w=0.5u l=4.03u
xsb0 b4 g0 b5 vss sg13_hv_nmos w=40u l=0.45u ng=8
xrb5 b5 e2 vss rppd w=0.5u l=16.31u

* OUTPUT MIRRORS
* The mirror gates hang one Vbe below the collectors, so the collectors sit
* near 2 V and stay above the pair's bases (about 1.8 V from the sampler).
* Each follower sinks 20 uA because it alone pulls the mirror gates down
* when its side's current rises, and a slower follower lets the pair
* saturate and load the sampler.
* Ip is sourced and In is sunk at the common output, so a positive input
* (inp above inn) pushes current into vtune.
xqs1 vcc c1 gp1 vss npn13G2 Nx=1
xqb1 gp1 ib s1 vss npn13G2 Nx=1
xrs1 s1 vss vss rppd w=0.5u l=2.3u                          ; 1.2 k, 20 uA
xp1 c1 gp1 vcc vcc sg13_hv_pmos w=4u l=1u
xp1o out gp1 vcc vcc sg13_hv_pmos w=4u l=1u
xqs2 vcc c2 gp2 vss npn13G2 Nx=1
xqb2 gp2 ib s2 vss npn13G2 Nx=1
xrs2 s2 vss vss rppd w=0.5u l=2.3u
xp2 c2 gp2 vcc vcc sg13_hv_pmos w=4u l=1u
xp2o m2 gp2 vcc vcc sg13_hv_pmos w=4u l=1u
xn3 m2 m2 vss vss sg13_hv_nmos w=2u l=1u
xn3o out m2 vss vss sg13_hv_nmos w=2u l=1u

* PULSE GATING
xpga onb pulse vcc vcc sg13_hv_pmos w=1u l=0.45u
xpgb onb en vcc vcc sg13_hv_pmos w=1u l=0.45u
xnga onb pulse gx vss sg13_hv_nmos w=1u l=0.45u
xngb gx en vss vss sg13_hv_nmos w=1u l=0.45u
xpgi on onb vcc vcc sg13_hv_pmos w=2u l=0.45u
xngi on onb vss vss sg13_hv_nmos w=1u l=0.45u

* STEERING
xnon out on vtune vss sg13_hv_nmos w=1u l=0.45u
xpon out onb vtune vcc sg13_hv_pmos w=2u l=0.45u
xnoff out onb dump vss sg13_hv_nmos w=1u l=0.45u
xpoff out on dump vcc sg13_hv_pmos w=2u l=0.45u

* DUMP
* Two diodes hold the dump near mid-rail (1.23 V at tt). Between pulses it
* carries the net output, and its level sets the charge that the output
* node shares with vtune at each pulse.
xpdump dump dump vcc vcc sg13_hv_pmos w=4u l=1u
xndump dump dump vss vss sg13_hv_nmos w=1u l=1u

* WIRES
xwinp inp vss cparasitic c=3f
xwinn inn vss cparasitic c=3f
xwc1 c1 vss cparasitic c=2f
xwc2 c2 vss cparasitic c=2f
xwgp1 gp1 vss cparasitic c=2f
xwgp2 gp2 vss cparasitic c=2f
xwout out vss cparasitic c=3f
xwon on vss cparasitic c=2f
xwonb onb vss cparasitic c=2f
xwvt vtune vss cparasitic c=10f

.ends sstx
