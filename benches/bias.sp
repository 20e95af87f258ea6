bias bench
* SUPPLY
* The DC values serve the operating point and the sweeps. The transient ramps vcc and en from 0 in 1 us,
* and later drops en for 0.5 us to check the restart.
vcc vcc 0 dc {vcc} pwl(0 0 1u {vcc})
ven en 0 dc {vcc} pwl(0 0 1u {vcc} 9u {vcc} 9.02u 0 9.5u 0 9.52u {vcc})

xbias vcc 0 en vbg ib_ring ib_buf0 ib_buf1 ib_buf2 ib_buf3 ib_div ib_c2c0 ib_c2c1 ib_c2c2 ib_ss ib_tx ib_pul ib_cp ib_gate ib_spine bias

* CONSUMER COPIES
* npn13G2 diode over 5 kohm rppd, so every pin sits near 1.05 V at 50 uA
.subckt bench_consumer ib vss
xq ib ib e vss npn13G2 Nx=1
xr e vss vss rppd w=1u l=19u
xcw ib vss cparasitic c=5f
.ends bench_consumer

vs_ring ib_ring s_ring 0
vs_buf0 ib_buf0 s_buf0 0
vs_buf1 ib_buf1 s_buf1 0
vs_buf2 ib_buf2 s_buf2 0
vs_buf3 ib_buf3 s_buf3 0
vs_div ib_div s_div 0
vs_c2c0 ib_c2c0 s_c2c0 0
vs_c2c1 ib_c2c1 s_c2c1 0
vs_c2c2 ib_c2c2 s_c2c2 0
vs_ss ib_ss s_ss 0
vs_tx ib_tx s_tx 0
vs_pul ib_pul s_pul 0
vs_cp ib_cp s_cp 0
vs_gate ib_gate s_gate 0
vs_spine ib_spine s_spine 0

xl_ring s_ring 0 bench_consumer
xl_buf0 s_buf0 0 bench_consumer
xl_buf1 s_buf1 0 bench_consumer
xl_buf2 s_buf2 0 bench_consumer
xl_buf3 s_buf3 0 bench_consumer
xl_div s_div 0 bench_consumer
xl_c2c0 s_c2c0 0 bench_consumer
xl_c2c1 s_c2c1 0 bench_consumer
xl_c2c2 s_c2c2 0 bench_consumer
xl_ss s_ss 0 bench_consumer
xl_tx s_tx 0 bench_consumer
xl_pul s_pul 0 bench_consumer
xl_cp s_cp 0 bench_consumer
xl_gate s_gate 0 bench_consumer
xl_spine s_spine 0 bench_consumer

* VTUNE PRESET LOADS
* 40 pF held at either end of the vtune range, then released and closed onto vbg through a 2.5 V pass gate.
* The pass gates have their own supply, so that they stay open while vcc ramps.
.subckt bench_passgate a b on vcc vss
xn a on b vss sg13_hv_nmos w=4u l=0.5u
xp a off b vcc sg13_hv_pmos w=8u l=0.5u
xinvp off on vcc vcc sg13_hv_pmos w=1u l=0.5u
xinvn off on vss vss sg13_hv_nmos w=0.5u l=0.5u
.ends bench_passgate

xc_hi pre_hi 0 cap_cmim w=163u l=163u
xc_lo pre_lo 0 cap_cmim w=163u l=163u
vgate gate_supply 0 {vcc}
xpg_hi vbg pre_hi on_hi gate_supply 0 bench_passgate
xpg_lo vbg pre_lo on_lo gate_supply 0 bench_passgate
von_hi on_hi 0 pwl(0 0 3u 0 3.05u {vcc} 5.5u {vcc} 5.55u 0)
von_lo on_lo 0 pwl(0 0 6u 0 6.05u {vcc} 8.5u {vcc} 8.55u 0)
vhold_hi hold_hi 0 pwl(0 1 2.9u 1 2.91u 0)
vhold_lo hold_lo 0 pwl(0 1 5.9u 1 5.91u 0)
bhold_hi pre_hi 0 i = v(hold_hi)*(v(pre_hi) - 1.9)*1m
bhold_lo pre_lo 0 i = v(hold_lo)*(v(pre_lo) - 0.6)*1m

.control
set num_threads=1
option method=trap

* OPERATING POINT
op
let vbg_v = v(vbg)
let vcc_v = v(vcc)
set supply = "$&vcc_v"
let i_all = vector(15)
let i_all[0] = i(vs_ring)
let i_all[1] = i(vs_buf0)
let i_all[2] = i(vs_buf1)
let i_all[3] = i(vs_buf2)
let i_all[4] = i(vs_buf3)
let i_all[5] = i(vs_div)
let i_all[6] = i(vs_c2c0)
let i_all[7] = i(vs_c2c1)
let i_all[8] = i(vs_c2c2)
let i_all[9] = i(vs_ss)
let i_all[10] = i(vs_tx)
let i_all[11] = i(vs_pul)
let i_all[12] = i(vs_cp)
let i_all[13] = i(vs_gate)
let i_all[14] = i(vs_spine)
let ib_ua = i(vs_ring)*1e6
let ib_min_ua = vecmin(i_all)*1e6
let ib_max_ua = vecmax(i_all)*1e6
let ib_pin_v = v(ib_ring)
let icc_ua = -i(vcc)*1e6
let own_ua = icc_ua - 15*mean(i_all)*1e6
let power_mw = icc_ua*v(vcc)*1e-3
print vbg_v ib_ua ib_min_ua ib_max_ua ib_pin_v icc_ua own_ua power_mw

* OUTPUT COMPLIANCE
* A series source shifts the ring pin from 0.4 to 1.5 V.
dc vs_ring -0.8 0.6 0.02
meas dc i_at_lo find i(vs_ring) when v(ib_ring)=0.4
meas dc i_at_hi find i(vs_ring) when v(ib_ring)=1.5
let ib_reg_pct = 100*(i_at_lo - i_at_hi)/i_at_lo
print ib_reg_pct

* TEMPERATURE
dc temp -40 125 5
let vbg_mean = mean(v(vbg))
let vbg_tc_ppm = 1e6*(vecmax(v(vbg)) - vecmin(v(vbg)))/(vbg_mean*165)
let ib_tmin_ua = vecmin(i(vs_ring))*1e6
let ib_tmax_ua = vecmax(i(vs_ring))*1e6
print vbg_tc_ppm ib_tmin_ua ib_tmax_ua

* START-UP
* Settled means vbg within 0.5% of its operating point and the ring output within 1% of its own.
tran 2n 11u
let vbg_err = abs(v(vbg) - op1.vbg_v)/op1.vbg_v
let ib_err = abs(i(vs_ring)*1e6 - op1.ib_ua)/op1.ib_ua
let in_start = time lt 3u
let t_vbg = vecmax(time*(vbg_err gt 0.005)*in_start)
let t_ib = vecmax(time*(ib_err gt 0.01)*in_start)
let startup_us = max(t_vbg, t_ib)*1e6
meas tran vbg_peak max v(vbg) from=0 to=3u
print startup_us vbg_peak

* PRESET RECOVERY
* Times run from the pass gate's edge to vbg back within 1%, and read 0 if vbg never leaves that band.
let in_hi = (time gt 3u)*(time lt 6u)
let in_lo = (time gt 6u)*(time lt 9u)
let preset_hi_us = max(vecmax(time*(vbg_err gt 0.01)*in_hi)*1e6 - 3, 0)
let preset_lo_us = max(vecmax(time*(vbg_err gt 0.01)*in_lo)*1e6 - 6, 0)
let ib_preset_pct = 100*vecmax(ib_err*(time gt 3u)*(time lt 9u))
print preset_hi_us preset_lo_us ib_preset_pct

* RESTART AFTER EN
* A restart that never settles reads 1.5, the length of the window.
let after_en = time gt 9.5u
let t_vbg2 = vecmax(time*(vbg_err gt 0.005)*after_en)
let t_ib2 = vecmax(time*(ib_err gt 0.01)*after_en)
let restart_us = max(t_vbg2, t_ib2)*1e6 - 9.5
print restart_us

* POWER-UP FROM ZERO
* As in the whole transistor deck, vcc and en ramp from zero in 2 ns and the transient starts
* without an operating point. An output counts as started from the last moment it sat below 90%
* of its operating point, and one still below at the end of the window fails the figure.
* An output counts as settled from the last moment after 20 ns that it sat more than 1e-4 away
* from its own value at 250 ns. Trap integration leaves a 70 ppm alternation from one time point
* to the next in these currents, so the settling check runs on the mean of neighbouring points.
alter @vcc[pwl] = [ 0 0 2n $supply ]
alter @ven[pwl] = [ 0 0 2n $supply ]
tran 6p 250n 0 6p uic
let n_end = length(time) - 1
let t_start = 0
let started = 1
let level_err = 0
let t_settle = 20n
let n_tail = 0
let t_pair = time[1,n_end]
let in_tail = t_pair ge 20n
let k = 0
foreach pin ring buf0 buf1 buf2 buf3 div c2c0 c2c1 c2c2 ss tx pul cp gate spine
  unlet ratio
  unlet drift
  let ratio = i(vs_$pin)/op1.i_all[k]
  let t_start = max(t_start, vecmax(time*(ratio lt 0.9)))
  let started = started*(ratio[n_end] ge 0.9)
  let level_err = max(level_err, abs(ratio[n_end] - 1))
  let pair = (ratio[0,n_end-1] + ratio[1,n_end])/2
  let drift = abs(pair/pair[n_end-1] - 1)
  let t_settle = max(t_settle, vecmax(t_pair*in_tail*(drift gt 1e-4)))
  let n_tail = n_tail + (length(drift) eq n_end)
  let k = k + 1
end
let tail_seen = started*(n_tail eq 15)*(time[n_end] ge 249n)
let vbg_ratio = v(vbg)/op1.vbg_v
let vbg_started = vbg_ratio[n_end] ge 0.9
if started
  let start_ns = t_start*1e9
  let start_level_pct = 100*level_err
  print start_ns start_level_pct
else
  echo "start-up: an output is still below 90% at the end of the window"
end
if tail_seen
  let settle_ns = t_settle*1e9
  print settle_ns
else
  echo "start-up: settling not measured, because an output never started or the run ended early"
end
if vbg_started
  let vbg_start_ns = vecmax(time*(vbg_ratio lt 0.9))*1e9
  print vbg_start_ns
else
  echo "start-up: vbg is still below 90% at the end of the window"
end

* SHUT DOWN
alter ven dc = 0
op
let icc_off_ua = -i(vcc)*1e6
let ib_off_ua = i(vs_ring)*1e6
let vbg_off_v = v(vbg)
print icc_off_ua ib_off_ua vbg_off_v
.endc
.end
