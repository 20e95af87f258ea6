.subckt div32_fitted vcc vss ib wide inp inn i1p i1n i2p i2n i3p i3n d4p d4n d16p d16n d32p d32n wp wn
.param swing=0.3 rout=100
+ d32_count=22 d32_delay=100p
+ acq_open_count=23 acq_open_delay=100p acq_close_count=21 acq_close_delay=100p
+ lock_open_count=23 lock_open_delay=100p lock_close_count=21 lock_close_delay=100p
+ d4_count=2 d4_delay=100p d16_count=6 d16_delay=100p

* RING EDGES
* Every output is a divided phase-0 rising edge, counted by its own divider and delayed by the rest
* of its fitted time. A divider whose initial count is n lower rises n ring periods later.
b0 q0 vss v = v(inp) - v(inn)
aclk [q0] [c0] div32_fitted_adc
.model div32_fitted_adc adc_bridge(in_low=-1m in_high=1m rise_delay=1e-12 fall_delay=1e-12)
bwide qw vss v = v(wide) - v(vcc)/2
awide [qw] [wsel] div32_fitted_adc

* COUNTERS
a32 c0 h32 div32_fitted_by32
aao c0 hao div32_fitted_acq_open
aac c0 hac div32_fitted_acq_close
alo c0 hlo div32_fitted_lock_open
alc c0 hlc div32_fitted_lock_close
a4 c0 h4 div32_fitted_by4
a16 c0 h16 div32_fitted_by16
.model div32_fitted_by32 d_fdiv(div_factor=32 high_cycles=16 i_count={d32_count} rise_delay=1e-12 fall_delay=1e-12)
.model div32_fitted_acq_open d_fdiv(div_factor=32 high_cycles=16 i_count={acq_open_count} rise_delay=1e-12 fall_delay=1e-12)
.model div32_fitted_acq_close d_fdiv(div_factor=32 high_cycles=16 i_count={acq_close_count} rise_delay=1e-12 fall_delay=1e-12)
.model div32_fitted_lock_open d_fdiv(div_factor=32 high_cycles=16 i_count={lock_open_count} rise_delay=1e-12 fall_delay=1e-12)
.model div32_fitted_lock_close d_fdiv(div_factor=32 high_cycles=16 i_count={lock_close_count} rise_delay=1e-12 fall_delay=1e-12)
.model div32_fitted_by4 d_fdiv(div_factor=4 high_cycles=2 i_count={d4_count} rise_delay=1e-12 fall_delay=1e-12)
.model div32_fitted_by16 d_fdiv(div_factor=16 high_cycles=8 i_count={d16_count} rise_delay=1e-12 fall_delay=1e-12)

* FITTED DELAYS
ad32 h32 e32 div32_fitted_d32
aao2 hao eao div32_fitted_ao
aac2 hac eac div32_fitted_ac
alo2 hlo elo div32_fitted_lo
alc2 hlc elc div32_fitted_lc
ad4 h4 e4 div32_fitted_d4
ad16 h16 e16 div32_fitted_d16
.model div32_fitted_d32 d_buffer(rise_delay={d32_delay} fall_delay={d32_delay})
.model div32_fitted_ao d_buffer(rise_delay={acq_open_delay} fall_delay={acq_open_delay})
.model div32_fitted_ac d_buffer(rise_delay={acq_close_delay} fall_delay={acq_close_delay})
.model div32_fitted_lo d_buffer(rise_delay={lock_open_delay} fall_delay={lock_open_delay})
.model div32_fitted_lc d_buffer(rise_delay={lock_close_delay} fall_delay={lock_close_delay})
.model div32_fitted_d4 d_buffer(rise_delay={d4_delay} fall_delay={d4_delay})
.model div32_fitted_d16 d_buffer(rise_delay={d16_delay} fall_delay={d16_delay})

* WINDOWS
* Each window is high from its open edge to its close edge, and wide picks the lock window.
ainvac eac nac div32_fitted_inv
ainvlc elc nlc div32_fitted_inv
ainvw wsel nwsel div32_fitted_inv
aacq [eao nac nwsel] wacq div32_fitted_and3
alock [elo nlc wsel] wlock div32_fitted_and3
awin [wacq wlock] win div32_fitted_or
.model div32_fitted_inv d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model div32_fitted_and3 d_and(rise_delay=1e-12 fall_delay=1e-12)
.model div32_fitted_or d_or(rise_delay=1e-12 fall_delay=1e-12)

* CML OUTPUTS
ainv4 e4 n4 div32_fitted_inv
ainv16 e16 n16 div32_fitted_inv
ainv32 e32 n32 div32_fitted_inv
ainvwin win nwin div32_fitted_inv
adac [e4 n4 e16 n16 e32 n32 win nwin] [s4p s4n s16p s16n s32p s32n swp swn] div32_fitted_dac
.model div32_fitted_dac dac_bridge(out_low={vcc - swing} out_high={vcc} t_rise=20p t_fall=20p)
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
ri2p i2p vss 1meg
ri2n i2n vss 1meg
ri3p i3p vss 1meg
ri3n i3n vss 1meg
.ends div32_fitted
