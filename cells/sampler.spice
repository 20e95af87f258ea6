.subckt sampler vcc vdd vss ib clk inp inn outp outn cal ssok

* BIAS
xnref ib ib vss vss sg13_hv_nmos w=4u l=1u ng=4             ; 50 uA, 12.5 uA per um
xnpb pb ib vss vss sg13_hv_nmos w=1u l=1u
xppb pb pb vcc vcc sg13_hv_pmos w=2u l=1u

* LEVEL SHIFT
* An emitter follower and a diode take the CML level down by two Vbe, to
* about 0.8 V. The falling side of the crossing is limited by the sink, so
* the sink runs at 175 uA while tracking and drops to 25 uA in hold, which
* keeps the average at the former 100 uA.
xqfp vcc inp f1p vss npn13G2 Nx=1
xqfn vcc inn f1n vss npn13G2 Nx=1
xqdp f1p f1p f2p vss npn13G2 Nx=1
xqdn f1n f1n f2n vss npn13G2 Nx=1
xnfp f2p ib vss vss sg13_hv_nmos w=2u l=1u ng=2             ; 25 uA
xnfn f2n ib vss vss sg13_hv_nmos w=2u l=1u ng=2
xntp f2p ib fsp vss sg13_hv_nmos w=12u l=1u ng=12           ; 150 uA in track
xntn f2n ib fsn vss sg13_hv_nmos w=12u l=1u ng=12
xnsw1 fsp clkb vss vss sg13_hv_nmos w=4u l=0.45u
xnsw2 fsn clkb vss vss sg13_hv_nmos w=4u l=0.45u

* CLOCK
* The gate discharge takes clk itself, so the sampling instant waits for no
* inverter. clkb switches the track sink and clocks the latch, and clkdm
* clocks the dummies and the bottom-plate reset. Until the dummies close, the
* hold nodes sit about 0.4 V low, so the clkdm inverters are sized to follow
* clk within about 50 ps. A clkdm 300 ps late cost 12% of the gain at tt.
xpck clkb clk vcc vcc sg13_hv_pmos w=4u l=0.45u
xnck clkb clk vss vss sg13_hv_nmos w=3u l=0.45u
xpcd clkdm clkb vcc vcc sg13_hv_pmos w=6u l=0.45u
xncd clkdm clkb vss vss sg13_hv_nmos w=2u l=0.45u

* BOOTSTRAPPED SWITCHES
* In hold the boost capacitor charges from vcc to vss while the switch gate
* is grounded. In track the top plate drives the gate, and the gate joins the
* bottom plate to the switch input, so the gate rides about 1.9 V above the
* input. The top plate rises above vcc, so the pmos wells sit on it.
xnsp f2p gp hp vss sg13_hv_nmos w=4u l=0.45u                ; tracks within 8% at slow
xngp gp clk vss vss sg13_hv_nmos w=8u l=0.45u ng=2          ; off 11 ps after clk at tt
xptp gp clk tp tp sg13_hv_pmos w=1u l=0.4u
xpcp tp gp vcc tp sg13_hv_pmos w=0.5u l=0.4u
xnip bp gp f2p vss sg13_hv_nmos w=1u l=0.45u
xnbp bp clkdm bqp vss sg13_hv_nmos w=1u l=0.45u
xnqp bqp clk vss vss sg13_hv_nmos w=1u l=0.45u
xcbp tp bp cap_cmim w=7u l=7u                               ; 74 fF
xplp tp vss vcc tp sg13_hv_pmos w=0.15u l=20u

xnsn f2n gn hn vss sg13_hv_nmos w=4u l=0.45u
xngn gn clk vss vss sg13_hv_nmos w=8u l=0.45u ng=2
xptn gn clk tn tn sg13_hv_pmos w=1u l=0.4u
xpcn tn gn vcc tn sg13_hv_pmos w=0.5u l=0.4u
xnin bn gn f2n vss sg13_hv_nmos w=1u l=0.45u
xnbn bn clkdm bqn vss sg13_hv_nmos w=1u l=0.45u
xnqn bqn clk vss vss sg13_hv_nmos w=1u l=0.45u
xcbn tn bn cap_cmim w=7u l=7u
xpln tn vss vcc tn sg13_hv_pmos w=0.15u l=20u

* The bottom plate is grounded only once clkdm has risen, because until the
* gate has fallen that path would short the switch input. The long pmos
* gives the top plate a DC level, without which the operating point fails
* at the fast corner. It leaks about 0.1 uA, a few millivolts of boost over
* a track.

* HOLD AND DUMMIES
* Half-width dummies take back most of the channel charge that the switches
* drop as they open. What is left still grows as the input falls, so the
* held sample comes out 5 to 17% larger than the tracked one, most at fast.
xcholdp hp vss cap_cmim w=1.41u l=1.41u                     ; 3 fF
xcholdn hn vss cap_cmim w=1.41u l=1.41u
xndp hp clkdm hp vss sg13_hv_nmos w=2u l=0.45u
xndn hn clkdm hn vss sg13_hv_nmos w=2u l=0.45u

* OUTPUT FOLLOWERS
* Gate-input followers leave the hold nodes without any load current.
xpop outp pb vcc vcc sg13_hv_pmos w=4u l=1u ng=2          ; 25 uA
xpon outn pb vcc vcc sg13_hv_pmos w=4u l=1u ng=2
xpfp outp hp vss outp sg13_hv_pmos w=8u l=0.45u ng=2
xpfn outn hn vss outn sg13_hv_pmos w=8u l=0.45u ng=2

* WINDOW COMPARATOR
* One base of each pair sits Is x Rs below its output, so pair a switches
* at outp - outn = +Is x Rs and pair b at -Is x Rs. The pairs are not
* degenerated, so each switches fully within a few tens of millivolts.
* Collectors on the far side of the window add into one mirror, and twice
* that sum is compared with Iw.

* THRESHOLD CURRENT
* Is is a Vbe over Rv less about 1 uA mirrored from ib, so the threshold
* falls at slow and rises at fast along with the held sample (0.165, 0.205
* and 0.234 V at slow, tt and fast). Rs x Iib rises at slow, so taking the
* small ib part away steepens the slope. A fixed Is from ib gave 0.256 V at
* slow, and ssok never fell there.
xpv1 vq pb vcc vcc sg13_hv_pmos w=2u l=1u                   ; 12.5 uA
xqv1 vq vb vss vss npn13G2 Nx=1
xqv2 vm vq vb vss npn13G2 Nx=1
xrv vb vss vss rppd w=0.5u l=103.7u                         ; Rv 52.8 k, 13.9 uA at tt
xcv vq vss cap_cmim w=5u l=5u                               ; dominant pole of the Vbe loop
xpvm vm vm vcc vcc sg13_hv_pmos w=2u l=1u
xpvo vs vm vcc vcc sg13_hv_pmos w=2u l=1u
xnvs vs vs vss vss sg13_hv_nmos w=1u l=1u
xnvc vs ib vss vss sg13_hv_nmos w=0.5u l=4u                 ; 1 uA

* CALIBRATION THRESHOLD
* With cal high, vs is grounded and kg joins ib, so the threshold becomes Rs
* times a fixed share of ib. On the chip ib is the bias core's voltage over
* an rppd, so the threshold is bandgap-referenced. The cal sinks copy xnref
* directly at its length. A pmos copy from pb missed 3% over the corners,
* because its drain followed vcc and pb settles slowly after each edge.
* kg also doubles Iw and the pull-down on wout. With the normal Iw, the
* comparator took up to 4.6 ns at slow to leave the window after the held
* value had passed through it on its way out, against a latch at 5 ns.
xlvcal vdd vcc vss cal calh calhb lvlst
xnvx vs calh vss vss sg13_hv_nmos w=1u l=0.45u
xnkp ib calh kg vss sg13_hv_nmos w=1u l=0.45u
xnkd kg calhb vss vss sg13_hv_nmos w=0.5u l=0.45u

* The Is sinks hang on vs and not on ib. In the sampler bench ib swings by
* about 0.25 V over a clock period, and sinks on ib slowed the followers'
* settling.
xrsa outp wap vss rppd w=0.5u l=31.2u                       ; Rs 16.0 k, Is 12.8 uA at tt
xnsa wap vs vss vss sg13_hv_nmos w=1u l=1u
xnka wap kg vss vss sg13_hv_nmos w=1.25u l=1u                ; 15.6 uA, Vcal 0.25 V
xqwa1 wsum wap wa vss npn13G2 Nx=1
xqwa2 vcc outn wa vss npn13G2 Nx=1
xnwa wa ib vss vss sg13_hv_nmos w=1u l=1u                   ; Iw 12.5 uA
xnwa2 wa kg vss vss sg13_hv_nmos w=1u l=1u                   ; Iw doubled in cal
xrsb outn wbn vss rppd w=0.5u l=31.2u
xnsb wbn vs vss vss sg13_hv_nmos w=1u l=1u
xnkb wbn kg vss vss sg13_hv_nmos w=1.25u l=1u
xqwb1 wsum wbn wb vss npn13G2 Nx=1
xqwb2 vcc outp wb vss npn13G2 Nx=1
xnwb wb ib vss vss sg13_hv_nmos w=1u l=1u
xnwb2 wb kg vss vss sg13_hv_nmos w=1u l=1u
xpws wsum wsum vcc vcc sg13_hv_pmos w=1u l=0.5u
xpwo wout wsum vcc vcc sg13_hv_pmos w=2u l=0.5u ng=2
xnwr wout ib vss vss sg13_hv_nmos w=1u l=1u
xnwr2 wout kg vss vss sg13_hv_nmos w=1u l=1u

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
xwgp gp vss cparasitic c=2f
xwgn gn vss cparasitic c=2f
xwtp tp vss cparasitic c=3f
xwtn tn vss cparasitic c=3f
xwbp bp vss cparasitic c=2f
xwbn bn vss cparasitic c=2f
xwclk clk vss cparasitic c=5f
xwclkb clkb vss cparasitic c=3f
xwclkdm clkdm vss cparasitic c=3f
xwop outp vss cparasitic c=5f
xwon outn vss cparasitic c=5f
xwws wsum vss cparasitic c=2f
xwwap wap vss cparasitic c=2f
xwwbn wbn vss cparasitic c=2f
xwwo wout vss cparasitic c=2f
xwvq vq vss cparasitic c=2f
xwvb vb vss cparasitic c=2f
xwvm vm vss cparasitic c=2f
xwvs vs vss cparasitic c=2f
xwkg kg vss cparasitic c=3f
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
