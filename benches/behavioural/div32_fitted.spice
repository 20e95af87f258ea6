.subckt div32_fitted vcc vss ib inp inn i1p i1n i2p i2n i3p i3n d4p d4n d16p d16n d32p d32n wp wn
.param swing=0.3 rout=1k first=22

* QUADRATURE CLOCKS
* c0 rises with phase 0, c90 a quarter period later, and so on.
b0 q0 vss v = v(inp) - v(inn)
b2 q2 vss v = v(i2p) - v(i2n)
b4 q4 vss v = v(inn) - v(inp)
b6 q6 vss v = v(i2n) - v(i2p)
aclk [q0 q2 q4 q6] [c0 c90 c180 c270] div32_fitted_adc
.model div32_fitted_adc adc_bridge(in_low=-1m in_high=1m rise_delay=1e-12 fall_delay=1e-12)

* COUNTERS
ad4 c0 h4 div32_fitted_by4
ad16 c0 h16 div32_fitted_by16
ad32 c0 h0 div32_fitted_by32
.model div32_fitted_by4 d_fdiv(div_factor=4 high_cycles=2 i_count=0 rise_delay=1e-12 fall_delay=1e-12)
.model div32_fitted_by16 d_fdiv(div_factor=16 high_cycles=8 i_count=0 rise_delay=1e-12 fall_delay=1e-12)
.model div32_fitted_by32 d_fdiv(div_factor=32 high_cycles=16 i_count={first} rise_delay=1e-12 fall_delay=1e-12)

* RETIMING BY QUARTER PERIODS
* d32 is h5, and the window runs from h2 to h8, 1.5 periods centred on the d32 edge.
ar1 h0 c90 null null h1 nh1 div32_fitted_ff
ar2 h1 c180 null null h2 nh2 div32_fitted_ff
ar3 h2 c270 null null h3 nh3 div32_fitted_ff
ar4 h3 c0 null null h4r nh4r div32_fitted_ff
ar5 h4r c90 null null h5 nh5 div32_fitted_ff
ar6 h5 c180 null null h6 nh6 div32_fitted_ff
ar7 h6 c270 null null h7 nh7 div32_fitted_ff
ar8 h7 c0 null null h8 nh8 div32_fitted_ff
awin [h2 nh8] win div32_fitted_and
.model div32_fitted_ff d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
.model div32_fitted_and d_and(rise_delay=1e-12 fall_delay=1e-12)
ainv4 h4 h4b div32_fitted_inv
ainv16 h16 h16b div32_fitted_inv
ainv32 h5 h5b div32_fitted_inv
ainvw win winb div32_fitted_inv
.model div32_fitted_inv d_inverter(rise_delay=1e-12 fall_delay=1e-12)

* CML OUTPUTS
adac [h4 h4b h16 h16b h5 h5b win winb] [s4p s4n s16p s16n s32p s32n swp swn] div32_fitted_dac
.model div32_fitted_dac dac_bridge(out_low={vcc - swing} out_high={vcc} t_rise=25p t_fall=25p)
ro4p s4p d4p {rout}
ro4n s4n d4n {rout}
ro16p s16p d16p {rout}
ro16n s16n d16n {rout}
ro32p s32p d32p {rout}
ro32n s32n d32n {rout}
rowp swp wp {rout}
rown swn wn {rout}
rib ib vss 20k
ri1p i1p vss 1meg
ri1n i1n vss 1meg
ri3p i3p vss 1meg
ri3n i3n vss 1meg
.ends div32_fitted
