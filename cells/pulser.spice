.subckt pulser vcc vdd vss ref d4p d4n en pulse

* BIAS
* The port list has no bias input, so a resistor from vcc sets about 50 uA.
xrbias vcc nb vss rppd w=0.5u l=68u                         ; 35 k
xnref nb nb vss vss sg13_lv_nmos w=2u l=0.5u

* D4 RECEIVER
* A follower and a diode take the CML level down by two Vbe, to about
* 0.8 V, so a thin-oxide pair on vdd can take it. The pair's mirror load
* gives a full vdd swing at its output, and d4n drives the diode side so
* that d4c follows d4p.
xqfp vcc d4p fp1 vss npn13G2 Nx=1
xqdp fp1 fp1 fp vss npn13G2 Nx=1
xnfp fp nb vss vss sg13_lv_nmos w=1u l=0.5u                 ; 25 uA
xqfn vcc d4n fn1 vss npn13G2 Nx=1
xqdn fn1 fn1 fn vss npn13G2 Nx=1
xnfn fn nb vss vss sg13_lv_nmos w=1u l=0.5u
xnrn ra fn rt vss sg13_lv_nmos w=2u l=0.13u
xnrp rb fp rt vss sg13_lv_nmos w=2u l=0.13u
xnrt rt nb vss vss sg13_lv_nmos w=4u l=0.5u ng=2            ; 100 uA
xpra ra ra vdd vdd sg13_lv_pmos w=2u l=0.13u
xprb rb ra vdd vdd sg13_lv_pmos w=2u l=0.13u
xinv d4c rb vdd vss sg13g2_inv_1

* PULSE LOGIC
* A ref edge arms, the next d4 rising edge starts the pulse and the one after
* ends it, so the pulse lasts exactly one d4 period (four ring periods).
* The pulse clears the arm flop through a delay cell, which keeps the reset
* loop clear of the pulse flop's hold time.
xarm arm armb ref vdd armrstb vdd vss sg13g2_dfrbp_1
xpls pls plsb d4c arm en vdd vss sg13g2_dfrbp_1
xdly plsd pls vdd vss sg13g2_dlygate4sd1_1
xeni enb en vdd vss sg13g2_inv_1
xrst armrstb plsd enb vdd vss sg13g2_nor2_1

* LEVEL SHIFT TO VCC
xnl1 lvb pls vss vss sg13_hv_nmos w=4u l=0.45u
xnl2 lv plsb vss vss sg13_hv_nmos w=4u l=0.45u
xpl1 lvb lv vcc vcc sg13_hv_pmos w=1u l=0.45u
xpl2 lv lvb vcc vcc sg13_hv_pmos w=1u l=0.45u
xpo pulse lvb vcc vcc sg13_hv_pmos w=4u l=0.45u
xno pulse lvb vss vss sg13_hv_nmos w=2u l=0.45u

* WIRES
xwd4p d4p vss cparasitic c=3f
xwd4n d4n vss cparasitic c=3f
xwrb rb vss cparasitic c=2f
xwd4c d4c vss cparasitic c=2f
xwpls pls vss cparasitic c=2f
xwpulse pulse vss cparasitic c=10f

.ends pulser

