.subckt addax_core vcc vdd vss en ref b0 b1 b2 b3 b4 b5 g0 g1 g2 vt_pre fcp_en ss_en pfd_clr vtune o0p o0n o1p o1n o2p o2n o3p o3n far ssok clk_logic
.param fcenter=3.2g kvco=170meg vmid=1.25 amp=0.15 gm=180u clamp=30u tpulse=1.25n

* QUADRATURE OSCILLATOR
* States are cos and sin of the ring phase. The amplitude term holds the radius at 1.
cx x vss 1p
cy y vss 1p
bx vss x i = 1p*(-6.2831853*(fcenter + kvco*(v(vtune) - vmid))*v(y) + 2g*v(x)*(1 - v(x)*v(x) - v(y)*v(y)))
by vss y i = 1p*(6.2831853*(fcenter + kvco*(v(vtune) - vmid))*v(x) + 2g*v(y)*(1 - v(x)*v(x) - v(y)*v(y)))

* EIGHT PHASES
bp0 o0p vss v = v(vcc) - amp*(1 - v(x))
bn0 o0n vss v = v(vcc) - amp*(1 + v(x))
bp1 o1p vss v = v(vcc) - amp*(1 - (0.70710678*v(x) + 0.70710678*v(y)))
bn1 o1n vss v = v(vcc) - amp*(1 + (0.70710678*v(x) + 0.70710678*v(y)))
bp2 o2p vss v = v(vcc) - amp*(1 - v(y))
bn2 o2n vss v = v(vcc) - amp*(1 + v(y))
bp3 o3p vss v = v(vcc) - amp*(1 - (-0.70710678*v(x) + 0.70710678*v(y)))
bn3 o3n vss v = v(vcc) - amp*(1 + (-0.70710678*v(x) + 0.70710678*v(y)))

* SAMPLER
* Tracks while ref is low and holds from its rising edge.
bin track vss v = v(o0p) - v(o0n)
ssample track held vss ref sampler_switch
chold held vss 100f
.model sampler_switch sw vt=-0.6 vh=0.01 ron=1 roff=1e12

* PULSE AND TRANSCONDUCTOR
* The pulse is the ref edge against a copy delayed by an RC, so it lasts tpulse.
rdelay ref refslow 1k
cdelay refslow vss {tpulse/1k/0.6931}
bpump vss vtune i = -(v(ref) > 0.6)*(v(refslow) < 0.6)*max(-clamp, min(clamp, gm*v(held)))*(v(ss_en) > 0.6)

* FILTER
xlf vtune vss lf

* QUIET OUTPUTS
rfar far vss 1meg
rssok ssok vdd 1meg
rclk clk_logic vss 1meg
.ends addax_core
