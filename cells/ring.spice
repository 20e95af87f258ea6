.subckt ring vcc vss ib vtune b0 b1 b2 b3 b4 b5 p0 p1 p2 p3 n0 n1 n2 n3

* BIAS
* The tails draw 5 to 13 uA of base current, which grows as beta falls when hot and at the slow corner,
* so a follower supplies it and the reference keeps its whole 50 uA.
xqref ib vbias eref vss npn13G2 Nx=1
xqf vcc ib vbias vss npn13G2 Nx=1
xrf vbias vss vss rppd w=0.5u l=30u        ; 70 uA, sinks the kick of a band switch
xcf vbias vss cparasitic c=10f

* The follower loop's dominant pole is placed at ib, never at vbias, to keep it stable.
xcib ib vss cap_cmim w=13u l=13u           ; 0.25 pF

* The ring slows by about 5% from -40 to 125 C at a fixed tail current, and the varactor steps near
* mid-range move up with temperature and slow it by about 0.7% more, so the tail current must rise by
* about 1800 ppm/K. The rsil share of the reference degeneration (3100 ppm/K) sets that slope, and its
* corners follow rppd's within 4%.
xrref eref es vss rppd w=0.5u l=3.6u       ; 2.0 kohm
xrsil es vss vss rsil w=0.5u l=331u        ; 4.6 kohm, 0.23 V at 27 C

* VARACTOR CHANNEL TAPS
* One 62 uA string sets the channels of the three lower varactor sections at 0.88, 0.80 and 0.72 of vcc.
xrd0 vcc vs1 vss rppd w=0.5u l=9.18u
xrd1 vs1 vs2 vss rppd w=0.5u l=6.12u
xrd2 vs2 vs3 vss rppd w=0.5u l=6.12u
xrd3 vs3 vss vss rppd w=0.5u l=55.08u
xcs1 vs1 vss cap_cmim w=12u l=12u          ; 0.22 pF
xcs2 vs2 vss cap_cmim w=12u l=12u
xcs3 vs3 vss cap_cmim w=12u l=12u

* STAGES
x0 vcc vss vbias vtune vs1 vs2 vs3 b0 b1 b2 b3 b4 b5 n3 p3 p0 n0 ring_stage
x1 vcc vss vbias vtune vs1 vs2 vs3 b0 b1 b2 b3 b4 b5 p0 n0 p1 n1 ring_stage
x2 vcc vss vbias vtune vs1 vs2 vs3 b0 b1 b2 b3 b4 b5 p1 n1 p2 n2 ring_stage
x3 vcc vss vbias vtune vs1 vs2 vs3 b0 b1 b2 b3 b4 b5 p2 n2 p3 n3 ring_stage
.ends ring

.subckt ring_stage vcc vss vbias vtune vs1 vs2 vs3 b0 b1 b2 b3 b4 b5 ip in op on

* PAIR AND LOADS
xrlp vcc op vss rppd w=2u l=2.7u           ; 390 ohm, 0.3 V swing at phase 0
xrln vcc on vss rppd w=2u l=2.7u
xq1 on ip tail vss npn13G2 Nx=1            ; 1.1 mA is near peak fT for one emitter
xq2 op in tail vss npn13G2 Nx=1
xqt tail vbias et vss npn13G2 Nx=8         ; density near the reference device, for a small Vbe step over corners
xret et vss vss rppd w=2u l=1.78u          ; 1.1 mA a stage

* BAND BANK AND FINE TUNE
xbank op on vss b0 b1 b2 b3 b4 b5 ring_bank
xtp vcc vss vtune vs1 vs2 vs3 op ring_tune
xtn vcc vss vtune vs1 vs2 vs3 on ring_tune

* RESERVE AND WIRING
xkp op vss cap_cmim w=5.4u l=5.4u          ; reserve for the extracted wiring, to be trimmed after layout
xkn on vss cap_cmim w=5.4u l=5.4u
xwp op vss cparasitic c=8f
xwn on vss cparasitic c=8f
.ends ring_stage

* Every section takes vtune on the gate, so that raising vtune depletes the channel and raises the
* frequency. Their channels sit at vcc and at the three taps, which puts their capacitance steps near
* 1.75, 1.3, 1.0 and 0.75 V of vtune at tt. A step moves with vcc by about 0.1 V at slow and fast, so the
* steps are spread wider than a lock window (about 0.55 V of vtune) and overlap, to keep Kvco within
* 1.2:1 across each window at every corner. Thick oxide is used because the channel sits up to 1.9 V
* above the gate.
.subckt ring_tune vcc vss vtune vs1 vs2 vs3 out
xca out xa cap_cmim w=8u l=8u
xra vcc xa vss rppd w=0.5u l=20u           ; 10 kohm, settles in about 1 ns after a vtune step
xva xa vtune xa vcc sg13_hv_pmos w=1.3u l=0.9u rfmode=1
xwa xa vss cparasitic c=2f
xcb out xb cap_cmim w=5.25u l=5.25u        ; 0.43 of the top section
xrb vs1 xb vss rppd w=0.5u l=20u
xvb xb vtune xb vcc sg13_hv_pmos w=0.56u l=0.9u rfmode=1
xwb xb vss cparasitic c=2f
xcc out xc cap_cmim w=4.66u l=4.66u        ; 0.34
xrc vs2 xc vss rppd w=0.5u l=20u
xvc xc vtune xc vcc sg13_hv_pmos w=0.44u l=0.9u rfmode=1
xwc xc vss cparasitic c=2f
xcd out xd cap_cmim w=4.93u l=4.93u        ; 0.38
xrd vs3 xd vss rppd w=0.5u l=20u
xvd xd vtune xd vcc sg13_hv_pmos w=0.49u l=0.9u rfmode=1
xwd xd vss cparasitic c=2f
.ends ring_tune

* Each bottom plate has its own switch to vss, so that an off plate always starts from vss and the
* band does not depend on the code history.
.subckt ring_bank p n vss b0 b1 b2 b3 b4 b5
xc0p p x0p cap_cmim w=1.19u l=1.19u        ; one unit, near the smallest MIM
xc0n n x0n cap_cmim w=1.19u l=1.19u
xs0p x0p b0 vss vss sg13_hv_nmos w=0.5u l=0.45u
xs0n x0n b0 vss vss sg13_hv_nmos w=0.5u l=0.45u
xc1p p x1p cap_cmim w=1.19u l=2.38u
xc1n n x1n cap_cmim w=1.19u l=2.38u
xs1p x1p b1 vss vss sg13_hv_nmos w=1u l=0.45u
xs1n x1n b1 vss vss sg13_hv_nmos w=1u l=0.45u
xc2p p x2p cap_cmim w=2.38u l=2.38u
xc2n n x2n cap_cmim w=2.38u l=2.38u
xs2p x2p b2 vss vss sg13_hv_nmos w=2u l=0.45u
xs2n x2n b2 vss vss sg13_hv_nmos w=2u l=0.45u
xc3p p x3p cap_cmim w=2.38u l=4.67u        ; 2% under binary, narrows the step from code 7 to 8
xc3n n x3n cap_cmim w=2.38u l=4.67u
xs3p x3p b3 vss vss sg13_hv_nmos w=4u l=0.45u ng=2
xs3n x3n b3 vss vss sg13_hv_nmos w=4u l=0.45u ng=2
xc4p p x4p cap_cmim w=4.76u l=4.76u
xc4n n x4n cap_cmim w=4.76u l=4.76u
xs4p x4p b4 vss vss sg13_hv_nmos w=8u l=0.45u ng=4
xs4n x4n b4 vss vss sg13_hv_nmos w=8u l=0.45u ng=4
xc5p p x5p cap_cmim w=4.76u l=9.52u
xc5n n x5n cap_cmim w=4.76u l=9.52u
xs5p x5p b5 vss vss sg13_hv_nmos w=16u l=0.45u ng=8
xs5n x5n b5 vss vss sg13_hv_nmos w=16u l=0.45u ng=8
.ends ring_bank
