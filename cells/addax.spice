.subckt addax vcc vdd vss en ref b0 b1 b2 b3 b4 b5 g0 g1 g2 g3 vt_pre fcp_en pfd_en ss_en wide pfd_clr cal sweep_up sweep_dn gate_en vtune far ssok clk_logic
+ t0_0p t0_0n t0_1p t0_1n t0_2p t0_2n t0_3p t0_3n t1_0p t1_0n t1_1p t1_1n t1_2p t1_2n t1_3p t1_3n
+ t2_0p t2_0n t2_1p t2_1n t2_2p t2_2n t2_3p t2_3n t3_0p t3_0n t3_1p t3_1n t3_2p t3_2n t3_3p t3_3n

xcore vcc vdd vss en ref b0 b1 b2 b3 b4 b5 g0 g1 g2 g3 vt_pre fcp_en pfd_en ss_en wide pfd_clr cal sweep_up sweep_dn vtune
+ c0p c0n c1p c1n c2p c2n c3p c3n far ssok clk_logic ib_gate ib_spine addax_core

* GATE AND SPINE
xlv_gate vdd vcc vss gate_en gate_hi gate_hib lvlup
xgate vcc vss ib_gate gate_hi c0p c0n c1p c1n c2p c2n c3p c3n s0p s0n s1p s1n s2p s2n s3p s3n gate
xspine vcc vss ib_spine s0p s0n s1p s1n s2p s2n s3p s3n
+ t0_0p t0_0n t0_1p t0_1n t0_2p t0_2n t0_3p t0_3n t1_0p t1_0n t1_1p t1_1n t1_2p t1_2n t1_3p t1_3n
+ t2_0p t2_0n t2_1p t2_1n t2_2p t2_2n t2_3p t2_3n t3_0p t3_0n t3_1p t3_1n t3_2p t3_2n t3_3p t3_3n spine
.ends addax
