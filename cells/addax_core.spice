.subckt addax_core vcc vdd vss en ref b0 b1 b2 b3 b4 b5 g0 g1 g2 g3 vt_pre fcp_en pfd_en ss_en wide pfd_clr cal sweep_up sweep_dn vtune o0p o0n o1p o1n o2p o2n o3p o3n far ssok clk_logic ib_gate ib_spine

* LEVEL SHIFTERS
* Quasi-static controls take the small shifter. The sampler's clock needs the fast one.
xlv_en vdd vcc vss en en_hi en_hib lvlst
xlv_b0 vdd vcc vss b0 band0 band0b lvlst
xlv_b1 vdd vcc vss b1 band1 band1b lvlst
xlv_b2 vdd vcc vss b2 band2 band2b lvlst
xlv_b3 vdd vcc vss b3 band3 band3b lvlst
xlv_b4 vdd vcc vss b4 band4 band4b lvlst
xlv_b5 vdd vcc vss b5 band5 band5b lvlst
xlv_g0 vdd vcc vss g0 gm0 gm0b lvlst
xlv_g1 vdd vcc vss g1 gm1 gm1b lvlst
xlv_g2 vdd vcc vss g2 gm2 gm2b lvlst
xlv_g3 vdd vcc vss g3 gm3 gm3b lvlst
xlv_ss vdd vcc vss ss_en ss_hi ss_hib lvlst
xlv_wide vdd vcc vss wide wide_hi wide_hib lvlst
xlv_clk vdd vcc vss ref sclk sclkb lvlup
xlv_ref vdd vcc vss ref rclk rclkb lvlup

* BIAS
xbias vcc vss en_hi vbg ib_ring ib_buf0 ib_buf1 ib_buf2 ib_buf3 ib_div ib_c2c0 ib_c2c1 ib_c2c2 ib_ss ib_tx ib_pul ib_cp ib_gate ib_spine bias

* RING AND PHASE BUFFERS
xring vcc vss ib_ring vtune band0 band1 band2 band3 band4 band5 r0p r1p r2p r3p r0n r1n r2n r3n ring
xbuf0 vcc vss ib_buf0 r0p r0n o0p o0n a0p a0n phbuf
xbuf1 vcc vss ib_buf1 r1p r1n o1p o1n a1p a1n phbuf
xbuf2 vcc vss ib_buf2 r2p r2n o2p o2n a2p a2n phbuf
xbuf3 vcc vss ib_buf3 r3p r3n o3p o3n a3p a3n phbuf

* FREQUENCY-LOCKED HELPER
xdiv vcc vss ib_div wide_hi a0p a0n a1p a1n a2p a2n a3p a3n d4p d4n d16p d16n d32p d32n wp wn div32
xc2c_div vcc vdd vss ib_c2c0 d32p d32n div cml2cmos
xc2c_win vcc vdd vss ib_c2c1 wp wn win cml2cmos
xc2c_clk vcc vdd vss ib_c2c2 d16p d16n clk_logic cml2cmos

* REFERENCE REPLICA
* The PFD's reference passes copies of the sampler's clock path, the divider's output gate and its
* cml2cmos, so that only whole ring eighths lie between the sampler's null and the window centre.
xrefrep vcc vss rclk refcp refcn ib_ref refrep
xc2c_ref vcc vdd vss ib_ref refcp refcn refr cml2cmos
xpfd vdd vss refr div win pfd_en pfd_clr up dn far pfd
xfcp vcc vdd vss ib_cp up dn fcp_en vt_pre vbg vtune sweep_up sweep_dn fcp

* SAMPLING LOOP
xsampler vcc vdd vss ib_ss sclk a0p a0n held_p held_n cal ssok sampler
xpulser vcc vdd vss ref d4p d4n ss_en pulse pulser
xsstx vcc vss ib_tx gm0 gm1 gm2 gm3 held_p held_n ss_hi pulse vtune sstx
xlf vtune vss lf
.ends addax_core
