fcp block bench: pump currents, mismatch, leakage, sweep sources, preset time

* SUPPLIES AND BIAS
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
iib vcc ib dc 50u
vpre vpre 0 dc 1.2

* HELD VTUNE
* vtune is held by a source and every state is one operating point.
xdut vcc vdd 0 ib up dn en pre vpre vtune su sd fcp
vtun vtune 0 dc 1.25
vsup sup 0 dc 0
vsdn sdn 0 dc 0
vsen sen 0 dc 1
vssu ssu 0 dc 0
vssd ssd 0 dc 0
bup up 0 v=v(vdd)*v(sup)
bdn dn 0 v=v(vdd)*v(sdn)
ben en 0 v=v(vdd)*v(sen)
bsu su 0 v=v(vdd)*v(ssu)
bsd sd 0 v=v(vdd)*v(ssd)
bpre pre 0 v=0

* LOOP FILTER CAPACITOR
* Own supplies so that the power figure covers the held part alone. The
* operating point starts with the preset closed, so vtp begins at vpre.
vcc2 vcc2 0 {vcc}
vdd2 vdd2 0 {vdd}
iib2 vcc2 ib2 dc 50u
xpst vcc2 vdd2 0 ib2 up2 dn2 en2 pre2 vpre vtp zero zero fcp
xcload vtp 0 cap_cmim w=163.3u l=163.3u
vspre2 spre2 0 pwl(0 1 5n 1 5.05n 0 100n 0 100.05n 1 200n 1 200.05n 0 300n 0 300.05n 1)
vsdn2 sdn2 0 pwl(0 0 10n 0 10.05n 1 63n 1 63.05n 0)
vsup2 sup2 0 pwl(0 0 210n 0 210.05n 1 270n 1 270.05n 0)
bpre2 pre2x 0 v=v(vdd2)*v(spre2)
bdn2 dn2x 0 v=v(vdd2)*v(sdn2)
bup2 up2x 0 v=v(vdd2)*v(sup2)
rpre2 pre2x pre2 50
rdn2 dn2x dn2 50
rup2 up2x up2 50
ben2 en2 0 v=v(vdd2)

* ENABLE AND DISABLE CHARGE
* Three pumps with up and dn low, each on its own loop filter that starts at
* 1.25 V. The first is enabled at 420 ns and disabled at 560 ns, the others
* hold en low and high. Each edge is judged over 40 ns against the pump that
* holds the state from before it, so that leakage is not counted.
vcc3 vcc3 0 {vcc}
vdd3 vdd3 0 {vdd}
vzero zero 0 dc 0
iib3 vcc3 ib3 dc 50u
iib4 vcc3 ib4 dc 50u
iib5 vcc3 ib5 dc 50u
xtog vcc3 vdd3 0 ib3 zero zero en3 zero vpre vt3 zero zero fcp
xlow vcc3 vdd3 0 ib4 zero zero zero zero vpre vt4 zero zero fcp
xhigh vcc3 vdd3 0 ib5 zero zero vdd3 zero vpre vt5 zero zero fcp
vm3 vt3 lf3 dc 0
vm4 vt4 lf4 dc 0
vm5 vt5 lf5 dc 0
xlf3 lf3 0 lf
xlf4 lf4 0 lf
xlf5 lf5 0 lf
vsen3 sen3 0 pwl(0 0 420n 0 420.1n 1 560n 1 560.1n 0)
ben3 en3x 0 v=v(vdd3)*v(sen3)
ren3 en3x en3 50
.ic v(lf3)=1.25 v(xlf3.z)=1.25 v(lf4)=1.25 v(xlf4.z)=1.25 v(lf5)=1.25 v(xlf5.z)=1.25

.options method=trap reltol=1e-4

.control
set num_threads=1
set noaskquit

* IDLE AND LEAKAGE
* A branch current converges only to reltol of its last value, so these
* points come first and run with tight tolerances.
option reltol=1e-6 abstol=1e-15
alter vtun dc=1.25
op
let x = abs(i(vtun))*1e9
set idle_na = "$&x"
let x = -(v(vcc)*i(vcc) + v(vdd)*i(vdd))*1e3
set power_mw = "$&x"

alter vsen dc=0
alter vtun dc=0.6
op
let leak = abs(i(vtun))*1e9
set leak_lo = "$&leak"
alter vtun dc=1.25
op
let leak = abs(i(vtun))*1e9
if leak < $leak_lo
  let leak = $leak_lo
end
set leak_mid = "$&leak"
alter vtun dc=1.9
op
let leak = abs(i(vtun))*1e9
if leak < $leak_mid
  let leak = $leak_mid
end
set leak_na = "$&leak"
let x = -(v(vcc)*i(vcc) + v(vdd)*i(vdd))*1e6
set power_off_uw = "$&x"
option reltol=1e-4 abstol=1e-12
alter vsen dc=1

* PUMP CURRENTS
alter vtun dc=0.6
alter vsup dc=1
alter vsdn dc=0
op
let x = i(vtun)*1e6
set iup_lo = "$&x"
alter vsup dc=0
alter vsdn dc=1
op
let x = -i(vtun)*1e6
set idn_lo = "$&x"

alter vtun dc=1.25
alter vsup dc=1
alter vsdn dc=0
op
let x = i(vtun)*1e6
set iup_mid = "$&x"
alter vsup dc=0
alter vsdn dc=1
op
let x = -i(vtun)*1e6
set idn_mid = "$&x"

alter vtun dc=1.9
alter vsup dc=1
alter vsdn dc=0
op
let x = i(vtun)*1e6
set iup_hi = "$&x"
alter vsup dc=0
alter vsdn dc=1
op
let x = -i(vtun)*1e6
set idn_hi = "$&x"

echo "iup_ua_0v6 = $iup_lo"
echo "iup_ua_1v25 = $iup_mid"
echo "iup_ua_1v9 = $iup_hi"
echo "idn_ua_0v6 = $idn_lo"
echo "idn_ua_1v25 = $idn_mid"
echo "idn_ua_1v9 = $idn_hi"
let x = 200*abs($iup_mid - $idn_mid)/($iup_mid + $idn_mid)
echo "mismatch_pct_1v25 = $&x"
let imin = $iup_lo
if $iup_mid < imin
  let imin = $iup_mid
end
if $iup_hi < imin
  let imin = $iup_hi
end
if $idn_lo < imin
  let imin = $idn_lo
end
if $idn_mid < imin
  let imin = $idn_mid
end
if $idn_hi < imin
  let imin = $idn_hi
end
echo "imin_ua = $&imin"
echo "idle_na = $idle_na"
echo "leak_na = $leak_na"
echo "power_mw = $power_mw"
echo "power_off_uw = $power_off_uw"

* SWEEP SOURCES
* Pump disabled and preset open, as in the calibration.
alter vsen dc=0
alter vssu dc=1
alter vtun dc=0.7
op
let x = i(vtun)*1e6
set su_low = "$&x"
alter vtun dc=1.25
op
let x = i(vtun)*1e6
set su_mid = "$&x"
alter vtun dc=1.8
op
let x = i(vtun)*1e6
set su_high = "$&x"

alter vssu dc=0
alter vssd dc=1
alter vtun dc=0.7
op
let x = -i(vtun)*1e6
set sd_low = "$&x"
alter vtun dc=1.25
op
let x = -i(vtun)*1e6
set sd_mid = "$&x"
alter vtun dc=1.8
op
let x = -i(vtun)*1e6
set sd_high = "$&x"
alter vssd dc=0
alter vsen dc=1

echo "sweep_up_ua = $su_mid"
echo "sweep_dn_ua = $sd_mid"
echo "sweep_up_low_ua = $su_low"
echo "sweep_up_high_ua = $su_high"
echo "sweep_dn_low_ua = $sd_low"
echo "sweep_dn_high_ua = $sd_high"
let x = 200*abs($su_mid - $sd_mid)/($su_mid + $sd_mid)
echo "sweep_mismatch_pct = $&x"

* PRESET AND PUMPING ON 40 PF
alter vsup dc=0
alter vsdn dc=0
tran 0.05n 700n
meas tran v_bottom find v(vtp) at=90n
meas tran t_up when v(vtp)=1.19 rise=1 td=100n
meas tran t_dn1 when v(vtp)=1.05 fall=1 td=10n
meas tran t_dn2 when v(vtp)=0.75 fall=1 td=10n
meas tran v_top find v(vtp) at=290n
meas tran t_up1 when v(vtp)=1.35 rise=1 td=210n
meas tran t_up2 when v(vtp)=1.75 rise=1 td=210n
meas tran t_down when v(vtp)=1.21 fall=1 td=300n
let preset_lo_ns = (t_up - 100n)*1e9
let preset_hi_ns = (t_down - 300n)*1e9
let iup_cap = 40e-12*0.4/(t_up2 - t_up1)*1e6
let idn_cap = 40e-12*0.3/(t_dn2 - t_dn1)*1e6
echo "preset_from_bottom_ns = $&preset_lo_ns"
echo "preset_from_top_ns = $&preset_hi_ns"
echo "vtune_bottom_v = $&v_bottom"
echo "vtune_top_v = $&v_top"
echo "iup_on_40p_ua = $&iup_cap"
echo "idn_on_40p_ua = $&idn_cap"

meas tran q_tog_on integ i(vm3) from=420n to=460n
meas tran q_low_on integ i(vm4) from=420n to=460n
meas tran q_tog_off integ i(vm3) from=560n to=600n
meas tran q_high_off integ i(vm5) from=560n to=600n
let q_enable = (q_tog_on - q_low_on)*1e15
let q_disable = (q_tog_off - q_high_off)*1e15
echo "q_enable_fc = $&q_enable"
echo "q_disable_fc = $&q_disable"
.endc

.end
