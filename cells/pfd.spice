.subckt pfd vdd vss ref div win en clr up dn far

* INPUT DELAY
* ref and div pass two inverters, and the window opens only once a copy of
* win through four inverters is also high. The window seen by the gates is
* thus a few gate delays narrower than win, which makes up for the short
* pulses lost in the buffers and the pump.
xdref0 ref1 ref vdd vss sg13g2_inv_1
xdref1 refd ref1 vdd vss sg13g2_inv_1
xddiv0 div1 div vdd vss sg13g2_inv_1
xddiv1 divd div1 vdd vss sg13g2_inv_1
xw_ref1 ref1 vss cparasitic c=3f
xw_refd refd vss cparasitic c=3f
xw_div1 div1 vss cparasitic c=3f
xw_divd divd vss cparasitic c=3f

* REF SIDE
xpfd_ref refd rst upb upq vdd vss pfd_edge
xupq upq upb vdd vss sg13g2_inv_2

* DIV SIDE
xpfd_div divd rst dnb dnq vdd vss pfd_edge
xdnq dnq dnb vdd vss sg13g2_inv_2

* RESET
* en low holds both edge stages in reset.
xrst0 both upq dnq vdd vss sg13g2_nand2_1
xrst1 rst0 both en vdd vss sg13g2_nand2_1
xrst2 rst1 rst0 vdd vss sg13g2_inv_1
xrst3 rst rst1 vdd vss sg13g2_inv_1

* WINDOW PATH
xwd0 wdel1 win vdd vss sg13g2_inv_1
xwd1 wdel2 wdel1 vdd vss sg13g2_inv_1
xwd2 wdel3 wdel2 vdd vss sg13g2_inv_1
xwd3 wdel wdel3 vdd vss sg13g2_inv_1
xwin0 winb win wdel vdd vss sg13g2_nand2_2
xwin1 wind winb vdd vss sg13g2_inv_2

* GATED PULSES
* Each side passes only while the other is low, so the reset overlap never
* pumps. The own side comes straight from the edge stage and the other side
* through its inverter, because at reset upb and dnb rise first and the
* opposite order would leave a sliver on both outputs.
xgup upg upb dnq wind vdd vss pfd_nor3
xgdn dng dnb upq wind vdd vss pfd_nor3

* OUTPUT BUFFERS
xbup0 upg_b upg vdd vss sg13g2_inv_1
xbup1 up upg_b vdd vss sg13g2_inv_4
xbdn0 dng_b dng vdd vss sg13g2_inv_1
xbdn1 dn dng_b vdd vss sg13g2_inv_4

* FAR FLAG
xfar0 farb upg dng far vdd vss sg13g2_nor3_1
xfar1 far clr farb vdd vss sg13g2_nor2_1

* WIRE LOADS
xw_up up vss cparasitic c=6f
xw_dn dn vss cparasitic c=6f
xw_far far vss cparasitic c=5f
xw_rst rst vss cparasitic c=3f
xw_wind wind vss cparasitic c=3f
xw_winb winb vss cparasitic c=3f
xw_wdel wdel vss cparasitic c=4f
.ends

* out_b falls on the rising clk edge and rises on rst. Node a is dynamic,
* out_b is held by a weak inverter.
.subckt pfd_edge clk rst out_b out vdd vss
xp1 n1 rst vdd vdd sg13_lv_pmos w=0.84u l=0.13u
xp2 a clk n1 vdd sg13_lv_pmos w=0.84u l=0.13u
xn3 a rst vss vss sg13_lv_nmos w=0.42u l=0.13u
xp4 out_b a vdd vdd sg13_lv_pmos w=1.12u l=0.13u
xn5 out_b clk n2 vss sg13_lv_nmos w=2u l=0.13u
xn6 n2 a vss vss sg13_lv_nmos w=2u l=0.13u

* keeper, long so the stack and p4 win easily
xpk out_b out vdd vdd sg13_lv_pmos w=0.15u l=0.5u
xnk out_b out vss vss sg13_lv_nmos w=0.15u l=0.5u

* Node a keeps its level while clk is high: high after an edge, low after a reset.
* Without it a floats for up to 5 ns, leaks at 125 C and has no DC path.
* Both halves are off in the precharge state, so they never fight p1 and p2.
xka a out_b vdd vdd sg13_lv_pmos w=0.15u l=1u
xkb a out_b ka vss sg13_lv_nmos w=0.15u l=1u
xkc ka clk vss vss sg13_lv_nmos w=0.15u l=1u

xw_a a vss cparasitic c=2f
xw_out_b out_b vss cparasitic c=3f
.ends

* wide pmos stack, so the edge that opens a pulse is quick
.subckt pfd_nor3 y a b c vdd vss
xp1 n1 a vdd vdd sg13_lv_pmos w=6u l=0.13u ng=4
xp2 n2 b n1 vdd sg13_lv_pmos w=6u l=0.13u ng=4
xp3 y c n2 vdd sg13_lv_pmos w=6u l=0.13u ng=4
xn1 y a vss vss sg13_lv_nmos w=1.5u l=0.13u
xn2 y b vss vss sg13_lv_nmos w=1.5u l=0.13u
xn3 y c vss vss sg13_lv_nmos w=1.5u l=0.13u
.ends
