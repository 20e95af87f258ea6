pulser bench: pulse width in ring periods from d4, with ref sliding across the d4 period

* SUPPLIES
* Ramped from zero with uic, because at the fast corner the operating point fails (the transconductor's
* HBTs go to NaN in their self-heating). Every source that drives a base ramps with vcc too: a base
* held at 2 V over a collector at 0 V stopped gear's first steps at slow_cold (-40 C).
vcc vcc 0 pwl(0 0 1n {vcc})
vdd vdd 0 pwl(0 0 1n {vdd})
vblk vcc vccblk 0
vblkd vdd vddblk 0

* REFERENCE
* 10.05 ns period, so each ref edge lands 50 ps later in the d4 period.
vref refx 0 pulse(0 {vdd} 2n 50p 50p 4.975n 10.05n)
rref refx ref 50

* RING / 4 FROM THE DIVIDER
* 800 MHz CML, 0.35 V swing below vcc, behind 585 ohm loads.
vd4p d4px vcc pulse(-0.35 0 0.3n 60p 60p 565p 1.25n)
vd4n d4nx vcc pulse(0 -0.35 0.3n 60p 60p 565p 1.25n)
xrd4p d4px d4p 0 rppd w=1u l=2.0u
xrd4n d4nx d4n 0 rppd w=1u l=2.0u

* ENABLE
* Low from 80 ns to 102 ns, across two ref edges.
ven enx 0 pwl(0 {vdd} 80n {vdd} 80.05n 0 102n 0 102.05n {vdd})
ren enx en 50

* PULSER
xdut vccblk vddblk 0 ref d4p d4n en pulse pulser

* TRANSCONDUCTOR LOAD
iib2 vcc ib2 50u
vh hi 0 pwl(0 0 1n 2.5)
vl lo 0 dc 0
vcm cm 0 pwl(0 0 1n 1.74)
vvt vt 0 pwl(0 0 1n 1.25)
xtx vcc 0 ib2 hi hi lo lo cm cm hi pulse vt sstx

* Gear, as in the sampler bench, where trap stopped on a time step too
* small at the first clock edge.
.options method=gear reltol=1e-4

.control
set noaskquit
tran 2p 125n 0 5p uic
let vcc_end = v(vcc)[length(v(vcc))-1]
let vdd_end = v(vdd)[length(v(vdd))-1]
let half = vcc_end/2
* A failed meas leaves no new value, so each one is cleared first and counted, and a short
* count prints failed instead of the loop's starting values.
let wmin = 1
let wmax = 0
let found = 0
let k = 2
while k <= 8
  let wk = 0
  meas tran wk trig v(pulse) val=$&half rise=$&k targ v(pulse) val=$&half fall=$&k
  if wk > 0
    let found = found + 1
    if wk < wmin
      let wmin = wk
    end
    if wk > wmax
      let wmax = wk
    end
  end
  let k = k + 1
end
if found = 7
  let pulse_ns = (wmin + wmax)/2*1e9
  let pulse_t = pulse_ns/0.3125
  let spread_ps = (wmax - wmin)*1e12
  echo "pulse_ns = $&pulse_ns"
  echo "pulse_t = $&pulse_t"
  echo "pulse_spread_ps = $&spread_ps"
else
  echo "pulse_ns = failed"
  echo "pulse_t = failed"
  echo "pulse_spread_ps = failed"
end

* DELAY FROM REF
let dmin = 1
let dmax = 0
let found = 0
let k = 2
while k <= 8
  let tref = 0
  let tpul = 0
  meas tran tref when v(ref)=0.6 rise=$&k
  meas tran tpul when v(pulse)=$&half rise=$&k
  if tref > 0
    if tpul > 0
      let found = found + 1
      let dk = tpul - tref
      if dk < dmin
        let dmin = dk
      end
      if dk > dmax
        let dmax = dk
      end
    end
  end
  let k = k + 1
end
if found = 7
  let delay_min_ns = dmin*1e9
  let delay_max_ns = dmax*1e9
  echo "delay_min_ns = $&delay_min_ns"
  echo "delay_max_ns = $&delay_max_ns"
else
  echo "delay_min_ns = failed"
  echo "delay_max_ns = failed"
end

* DISABLED
meas tran pmax max v(pulse) from=81n to=101.5n
echo "pulse_max_disabled_v = $&pmax"
meas tran tback when v(pulse)=$&half rise=9
let back_ns = tback*1e9
echo "first_pulse_after_enable_ns = $&back_ns"

* SUPPLY
meas tran icc avg i(vblk) from=10n to=70n
meas tran idd avg i(vblkd) from=10n to=70n
let current_ua = icc*1e6
let idd_ua = idd*1e6
let power_mw = (icc*vcc_end + idd*vdd_end)*1e3
echo "current_ua = $&current_ua"
echo "idd_ua = $&idd_ua"
echo "power_mw = $&power_mw"
.endc

.end
