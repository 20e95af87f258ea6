.subckt pfd vdd vss ref div win en clr up dn far

* INPUT DELAY
* ref, div and win pass two inverters each, so wind meets refd with the
* window's own edges and no narrowing.
xdref0 ref1 ref vdd vss sg13g2_inv_1
xdref1 refd ref1 vdd vss sg13g2_inv_2
xddiv0 div1 div vdd vss sg13g2_inv_1
xddiv1 divd div1 vdd vss sg13g2_inv_2
xdwin0 win1 win vdd vss sg13g2_inv_2
xdwinu windu win1 vdd vss sg13g2_inv_2
xdwind wind win1 vdd vss sg13g2_inv_2
xw_ref1 ref1 vss cparasitic c=3f
xw_refd refd vss cparasitic c=3f
xw_div1 div1 vss cparasitic c=3f
xw_divd divd vss cparasitic c=3f
xw_win1 win1 vss cparasitic c=5f
xw_windu windu vss cparasitic c=6f
xw_wind wind vss cparasitic c=6f

* WINDOW OPENING FOR UP
* An up pulse starts behind ref's edge stage, and the buffers and the pump
* lose about 0.3 ring periods of every pulse. The opening that ends an up
* pulse therefore passes a copy of the edge stage's clock path and three
* inverters, and a dn pulse ends on its own slower copy of upq. Both
* stretches are made of the gates whose loss they repay, so they track it
* over the corners.
xwop0 windu wop0b vdd vss pfd_edge_copy
xwop1 wop1 wop0b vdd vss sg13g2_inv_2
xwop2 wop2 wop1 vdd vss sg13g2_inv_1
xwop3 wop wop2 vdd vss sg13g2_inv_2
xw_wop0b wop0b vss cparasitic c=8f
xw_wop1 wop1 vss cparasitic c=3f
xw_wop2 wop2 vss cparasitic c=3f

* REF SIDE
xpfd_ref refd rst upb upq vdd vss pfd_edge
xupq upq upb vdd vss sg13g2_inv_2
xupqd upqd upb vdd vss sg13g2_inv_1

* DIV SIDE
xpfd_div divd rst dnb dnq vdd vss pfd_edge
xdnq dnq dnb vdd vss sg13g2_inv_2

* RESET
* en low holds both edge stages in reset.
xrst0 both upq dnq vdd vss sg13g2_nand2_1
xrst1 rst0 both en vdd vss sg13g2_nand2_1
xrst2 rst1 rst0 vdd vss sg13g2_inv_1
xrst3 rst rst1 vdd vss sg13g2_inv_1

* GATED PULSES
* Each side passes only while the other is low, so the reset overlap never
* pumps. The own side comes straight from the edge stage and the other side
* through its inverter, because at reset upb and dnb rise first and the
* opposite order would leave a sliver on both outputs. The input that opens
* a pulse sits next to the output.
xgup upg wop dnq upb vdd vss pfd_nor3
xgdn dng upqd dnb wind vdd vss pfd_nor3

* OUTPUT BUFFERS
xbup0 upg_b upg vdd vss sg13g2_inv_1
xbup1 up upg_b vdd vss sg13g2_inv_4
xbdn0 dng_b dng vdd vss sg13g2_inv_1
xbdn1 dn dng_b vdd vss sg13g2_inv_4

* FAR FLAG
* Set from the buffers' first stage. The gates' outputs still carry runts
* that the pump never sees, and up and dn drop pulses that it does deliver.
xfar0 fset upg_b dng_b vdd vss sg13g2_nand2_1
xfar1 farb fset far vdd vss sg13g2_nor2_1
xfar2 far clr farb vdd vss sg13g2_nor2_1

* WIRE LOADS
xw_up up vss cparasitic c=6f
xw_dn dn vss cparasitic c=6f
xw_far far vss cparasitic c=5f
xw_rst rst vss cparasitic c=3f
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

* The edge stage's falling path with node a held high, static so that it
* also follows the window's closing.
.subckt pfd_edge_copy clk out_b vdd vss
xp4 out_b clk vdd vdd sg13_lv_pmos w=1.12u l=0.13u
xn5 out_b clk n2 vss sg13_lv_nmos w=2u l=0.13u
xn6 n2 vdd vss vss sg13_lv_nmos w=2u l=0.13u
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
