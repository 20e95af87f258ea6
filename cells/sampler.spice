.subckt sampler vcc vdd vss ib clk inp inn outp outn ssok

* BIAS
xnref ib ib vss vss sg13_hv_nmos w=4u l=1u ng=4             ; 50 uA, 12.5 uA per um
xnpb pb ib vss vss sg13_hv_nmos w=1u l=1u
xppb pb pb vcc vcc sg13_hv_pmos w=2u l=1u

* LEVEL SHIFT
* An emitter follower and a diode take the CML level down by two Vbe, to
* about 0.8 V, where a plain 2.5 V gate gives the switch 1.7 V of drive. One
* 100 uA sink serves both, and it must exceed the hold load times the ring's
* slew (about 20 fF x 3.4 V/ns) or the falling side of the crossing slews.
xqfp vcc inp f1p vss npn13G2 Nx=1
xqfn vcc inn f1n vss npn13G2 Nx=1
xqdp f1p f1p f2p vss npn13G2 Nx=1
xqdn f1n f1n f2n vss npn13G2 Nx=1
xnfp f2p ib vss vss sg13_hv_nmos w=8u l=1u ng=8             ; 100 uA
xnfn f2n ib vss vss sg13_hv_nmos w=8u l=1u ng=8

* CLOCK
* The dummies run from a second inverter, so they close only after the
* switches have opened and open only after the switches have closed.
xpck clkb clk vcc vcc sg13_hv_pmos w=4u l=0.45u
xnck clkb clk vss vss sg13_hv_nmos w=4u l=0.45u
xpcd clkdm clkb vcc vcc sg13_hv_pmos w=2u l=0.45u
xncd clkdm clkb vss vss sg13_hv_nmos w=1u l=0.45u

* SWITCHES AND HOLD
xnsp f2p clkb hp vss sg13_hv_nmos w=3u l=0.45u              ; 800 ohm on
xnsn f2n clkb hn vss sg13_hv_nmos w=3u l=0.45u
xcholdp hp vss cap_cmim w=1.41u l=1.41u                     ; 3 fF
xcholdn hn vss cap_cmim w=1.41u l=1.41u

* Half-width dummies on the hold side take back the channel charge that the
* switches drop as they open, and hand it out again as tracking resumes.
xndp hp clkdm hp vss sg13_hv_nmos w=1.5u l=0.45u
xndn hn clkdm hn vss sg13_hv_nmos w=1.5u l=0.45u

* OUTPUT FOLLOWERS
* Gate-input followers leave the hold nodes without any load current.
xpop outp pb vcc vcc sg13_hv_pmos w=4u l=1u ng=2          ; 25 uA
xpon outn pb vcc vcc sg13_hv_pmos w=4u l=1u ng=2
xpfp outp hp vss outp sg13_hv_pmos w=8u l=0.45u ng=2
xpfn outn hn vss outn sg13_hv_pmos w=8u l=0.45u ng=2

* WINDOW COMPARATOR
* One base of each pair sits Is x Rs (about 0.27 V) below its output, so
* pair a switches at outp - outn = +0.27 V and pair b at -0.27 V. The
* pairs are not degenerated, so each switches fully within a few tens of
* millivolts. Collectors on the far side of the window add into one
* mirror, and twice that sum is compared with Iw.
xrsa outp wap vss rppd w=0.5u l=42u                         ; Rs 21.8 k
xnsa wap ib vss vss sg13_hv_nmos w=1u l=1u                  ; Is 12.5 uA
xqwa1 wsum wap wa vss npn13G2 Nx=1
xqwa2 vcc outn wa vss npn13G2 Nx=1
xnwa wa ib vss vss sg13_hv_nmos w=1u l=1u                   ; Iw 12.5 uA
xrsb outn wbn vss rppd w=0.5u l=42u
xnsb wbn ib vss vss sg13_hv_nmos w=1u l=1u
xqwb1 wsum wbn wb vss npn13G2 Nx=1
xqwb2 vcc outp wb vss npn13G2 Nx=1
xnwb wb ib vss vss sg13_hv_nmos w=1u l=1u
xpws wsum wsum vcc vcc sg13_hv_pmos w=1u l=0.5u
xpwo wout wsum vcc vcc sg13_hv_pmos w=2u l=0.5u ng=2
xnwr wout ib vss vss sg13_hv_nmos w=1u l=1u

* LATCH
* The flop takes the window as clk falls, at the end of the hold. The
* comparator needs most of the hold to decide near its threshold, and it
* takes several hundred picoseconds to see the first tracked value, which
* covers the flop's level-down and clock-to-q.
xpwi woutb wout vcc vcc sg13_hv_pmos w=1u l=0.45u
xnwi woutb wout vss vss sg13_hv_nmos w=1u l=0.45u
xdwin woutb wout inside vdd vss sampler_down
xdclk clkb clk clkl vdd vss sampler_down
xff ssok ssokb clkl inside vdd vdd vss sg13g2_dfrbp_1

* WIRES
xwinp inp vss cparasitic c=3f
xwinn inn vss cparasitic c=3f
xwf2p f2p vss cparasitic c=2f
xwf2n f2n vss cparasitic c=2f
xwhp hp vss cparasitic c=2f
xwhn hn vss cparasitic c=2f
xwclkb clkb vss cparasitic c=5f
xwclkdm clkdm vss cparasitic c=3f
xwop outp vss cparasitic c=5f
xwon outn vss cparasitic c=5f
xwws wsum vss cparasitic c=2f
xwwap wap vss cparasitic c=2f
xwwbn wbn vss cparasitic c=2f
xwwo wout vss cparasitic c=2f
xwssok ssok vss cparasitic c=5f

.ends sampler

* A thick-oxide pmos on vdd is too weak at the slow corner, so 2.5 V
* signals come down to vdd through thick-oxide pull-downs and a thin-oxide
* pmos latch.
.subckt sampler_down in inb out vdd vss
xn1 outb in vss vss sg13_hv_nmos w=1u l=0.45u
xn2 out inb vss vss sg13_hv_nmos w=1u l=0.45u
xp1 outb out vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xp2 out outb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
.ends sampler_down
