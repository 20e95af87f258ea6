.subckt addax_core vcc vdd vss en ref b0 b1 b2 b3 b4 b5 g0 g1 g2 vt_pre fcp_en ss_en pfd_clr vtune o0p o0n o1p o1n o2p o2n o3p o3n far ssok clk_logic
.param gm=180u clamp=30u tpulse=1.25n

* RING
xring vcc vss ib_ring vtune b0 b1 b2 b3 b4 b5 o0p o1p o2p o3p o0n o1n o2n o3n ring_fitted fcenter=3.2g kvco=170meg swing=0.3
rib_ring vcc ib_ring 50k

* SAMPLER
* Tracks while ref is low and holds from its rising edge.
bin track vss v = v(o0p) - v(o0n)
ssample track held vss ref sampler_switch
chold held vss 100f
.model sampler_switch sw vt=-0.6 vh=0.01 ron=1 roff=1e12

* PULSE AND TRANSCONDUCTOR
* A lagging ring gives a positive sample and raises vtune, so the loop settles on the falling crossing of
* phase 0, as the transistor sampler and transconductor do.
* The pulse is the ref edge against a copy delayed by an RC, so it lasts tpulse.
rdelay ref refslow 1k
cdelay refslow vss {tpulse/1k/0.6931}
bpump vss vtune i = (v(ref) > 0.6)*(v(refslow) < 0.6)*max(-clamp, min(clamp, gm*v(held)))*(v(ss_en) > 0.6)

* FILTER AND PRESET
xlf vtune vss lf
vpre vpre vss 1.25
spreset vtune vpre vt_pre vss preset_switch
.model preset_switch sw vt=0.6 vh=0.01 ron=100 roff=1e12

* QUIET OUTPUTS
rfar far vss 1meg
rssok ssok vdd 1meg
rclk clk_logic vss 1meg
.ends addax_core
