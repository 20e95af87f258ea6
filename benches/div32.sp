div32 block bench

vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
vmeas vcc vccd 0
ibd vcc ibd dc 50u
ib16 vcc ib16 dc 50u
ib32 vcc ib32 dc 50u
ibw vcc ibw dc 50u

* RING PHASES
* Phase k lags phase 0 by k/8 of a period, 0.35 V swing below vcc, through the
* isolation buffer's load resistance.
.param freq=3.2e9 amp=0.175 rsrc=1k
vp0 s0p 0 sin({vcc-amp} {amp} {freq} 0 0 0)
vn0 s0n 0 sin({vcc-amp} {-amp} {freq} 0 0 0)
vp1 s1p 0 sin({vcc-amp} {amp} {freq} 0 0 -45)
vn1 s1n 0 sin({vcc-amp} {-amp} {freq} 0 0 -45)
vp2 s2p 0 sin({vcc-amp} {amp} {freq} 0 0 -90)
vn2 s2n 0 sin({vcc-amp} {-amp} {freq} 0 0 -90)
vp3 s3p 0 sin({vcc-amp} {amp} {freq} 0 0 -135)
vn3 s3n 0 sin({vcc-amp} {-amp} {freq} 0 0 -135)
r0p s0p inp {rsrc}
r0n s0n inn {rsrc}
r1p s1p i1p {rsrc}
r1n s1n i1n {rsrc}
r2p s2p i2p {rsrc}
r2n s2n i2n {rsrc}
r3p s3p i3p {rsrc}
r3n s3n i3n {rsrc}
c0p inp 0 5f
c0n inn 0 5f
c1p i1p 0 5f
c1n i1n 0 5f
c2p i2p 0 5f
c2n i2n 0 5f
c3p i3p 0 5f
c3n i3n 0 5f

* WINDOW WIDTH
* Acquisition window for the first d32 edge, lock window from 31 ring periods
* on.
vwide wide 0 pwl(0 0 {31/freq} 0 {31/freq+100p} {vcc})

xdut vccd 0 ibd wide inp inn i1p i1n i2p i2n i3p i3n d4p d4n d16p d16n d32p d32n wp wn div32

* LOADS
* d4 drives the pulser's input pair, the others one cml2cmos each.
xql1 vcc d4p el 0 npn13G2 Nx=1
xql2 vcc d4n el 0 npn13G2 Nx=1
rel el 0 10k
cl4p d4p 0 10f
cl4n d4n 0 10f
xc16 vcc vdd 0 ib16 d16p d16n clk cml2cmos
xc32 vcc vdd 0 ib32 d32p d32n div cml2cmos
xcw vcc vdd 0 ibw wp wn win cml2cmos
cclk clk 0 10f
cdiv div 0 10f
cwin win 0 10f

* START STATE
* Count 16 with every retiming latch high, which is a settled state.
.ic v(xdut.q1p)=2.2 v(xdut.q1n)=2.5 v(xdut.m1p)=2.2 v(xdut.m1n)=2.5
.ic v(d4p)=2.2 v(d4n)=2.5 v(xdut.m2p)=2.2 v(xdut.m2n)=2.5
.ic v(xdut.q3p)=2.2 v(xdut.q3n)=2.5 v(xdut.m3p)=2.2 v(xdut.m3n)=2.5
.ic v(d16p)=2.2 v(d16n)=2.5 v(xdut.m4p)=2.2 v(xdut.m4n)=2.5
.ic v(xdut.q5p)=2.5 v(xdut.q5n)=2.2 v(xdut.m5p)=2.5 v(xdut.m5n)=2.2
.ic v(xdut.rmp)=2.5 v(xdut.rmn)=2.2 v(xdut.r0p)=2.5 v(xdut.r0n)=2.2
.ic v(xdut.smp)=2.5 v(xdut.smn)=2.2 v(xdut.r1p)=2.5 v(xdut.r1n)=2.2
.ic v(xdut.c1p)=2.5 v(xdut.c1n)=2.2 v(xdut.c2p)=2.5 v(xdut.c2n)=2.2
.ic v(xdut.c3p)=2.5 v(xdut.c3n)=2.2 v(xdut.c4p)=2.5 v(xdut.c4n)=2.2
.ic v(xdut.c5p)=2.5 v(xdut.c5n)=2.2 v(xdut.a1p)=2.5 v(xdut.a1n)=2.2

.control
set num_threads=1
option method=trap
let fmax_ghz = 0
let failed = 0

* The lock point is the phase-0 rising edge that follows the d32 edge. Window
* figures are in ring periods from the lock point, or from div (the _div ones),
* at the cml2cmos outputs unless named wcml, and they take the lock window at
* the second d32 edge. Each figure carries its frequency (f32 is 3.2 GHz).
* The step is a thirtieth of a period, because a sixtieth moved no figure by
* more than 0.002 periods and took twice as long. The operating point still
* takes about half the time at fast, where only source stepping finds it.
set tags = ( 32 30 34 42 50 )
set freqs = ( 3.2e9 3.0e9 3.4e9 4.2e9 5.0e9 )
let k = 1
while k <= 5
  set tag = $tags[$&k]
  set fhz = $freqs[$&k]
  alterparam freq=$fhz
  reset
  let tper = 1/$fhz
  let tstep = tper/30
  let tstop = 76*tper
  tran $&tstep $&tstop 0 $&tstep
  let vck0 = v(inp)-v(inn)
  let vck3 = v(i3p)-v(i3n)
  let vd4 = v(d4p)-v(d4n)
  let vd16 = v(d16p)-v(d16n)
  let vd32 = v(d32p)-v(d32n)
  let vw = v(wp)-v(wn)  $ positive inside the window, which blocks the pump
  let vhalf = mean(v(vdd))/2
  let vsupply = mean(v(vcc))

  * RATIOS
  * The d32 period is taken between falling edges. The first rising edge is
  * in the acquisition window and the second in the lock window, and the
  * mode change moves it by about 0.007 periods. The first falling edge
  * comes 4.5 periods late at 5 GHz at slow, so the ratios start later.
  meas tran t4a when vd4=0 rise=8
  meas tran t4b when vd4=0 rise=18
  meas tran t16a when vd16=0 rise=3
  meas tran t16b when vd16=0 rise=5
  meas tran t32a when vd32=0 fall=2
  meas tran t32b when vd32=0 fall=3
  meas tran t32l when vd32=0 rise=2
  let d4_ratio_f$tag = (t4b-t4a)/10/tper
  let d16_ratio_f$tag = (t16b-t16a)/2/tper
  let d32_ratio_f$tag = (t32b-t32a)/tper
  print d4_ratio_f$tag d16_ratio_f$tag d32_ratio_f$tag
  let ratio_error = abs(t32b-t32a-32*tper) + abs(t16b-t16a-32*tper) + abs(t4b-t4a-40*tper)
  if ratio_error < 0.01*tper & failed = 0
    let fmax_ghz = $fhz/1e9
  else
    let failed = 1
  end

  * FIT FIGURES
  * Edges in ps at the div32 outputs for the divider stand-in, all from the
  * first d32 edge (acquisition window) except the lock window, which is
  * taken at the second. A sentinel ahead of each measure catches a miss.
  if k = 1
    let t32f = -1
    meas tran t32f when vd32=0 rise=1
    let fit_ok = 1
    let tbefore = t32f-tper
    let tsearch = t32f-2*tper
    let tp0 = -1
    let tao = -1
    let tac = -1
    let t4n = -1
    let t16n = -1
    meas tran tp0 when vck0=0 rise=1 td=$&tbefore
    meas tran tao when vw=0 rise=1 td=$&tsearch
    meas tran tac when vw=0 fall=1 td=$&tsearch
    let twra = -1
    let twfa = -1
    let tdiva = -1
    meas tran t4n when vd4=0 rise=1 td=$&t32f
    meas tran t16n when vd16=0 rise=1 td=$&t32f
    meas tran twra when v(win)=$&vhalf rise=1 td=$&tsearch
    meas tran twfa when v(win)=$&vhalf fall=1 td=$&tsearch
    meas tran tdiva when v(div)=$&vhalf rise=1 td=$&tsearch
    if tp0 < 0 | tp0 > t32f | tao < 0 | tac < 0 | t4n < 0 | t16n < 0 | twra < 0 | twfa < 0 | tdiva < 0
      let fit_ok = 0
    end
    let tsearch = t32l-2*tper
    let tlo = -1
    let tlc = -1
    meas tran tlo when vw=0 rise=1 td=$&tsearch
    meas tran tlc when vw=0 fall=1 td=$&tsearch
    if tlo < 0 | tlc < 0
      let fit_ok = 0
    end
    if fit_ok = 1
      let fit_d32_ps = (t32f-tp0)*1e12
      let fit_wopen_acq_ps = (tao-t32f)*1e12
      let fit_wclose_acq_ps = (tac-t32f)*1e12
      let fit_wopen_lock_ps = (tlo-t32l)*1e12
      let fit_wclose_lock_ps = (tlc-t32l)*1e12
      let fit_d4_after_d32_ps = (t4n-t32f)*1e12
      let fit_d16_after_d32_ps = (t16n-t32f)*1e12
      let win_start_div_acq_f32 = (twra-tdiva)/tper
      let win_end_div_acq_f32 = (twfa-tdiva)/tper
      print fit_d32_ps fit_wopen_acq_ps fit_wclose_acq_ps fit_wopen_lock_ps fit_wclose_lock_ps fit_d4_after_d32_ps fit_d16_after_d32_ps
      print win_start_div_acq_f32 win_end_div_acq_f32
    else
      echo "div32: a fit edge was not found, no fit figures"
    end
  end

  * WINDOW AND DIV AT THE PFD, AND AT THE CML OUTPUTS
  if k <= 3
    let tsearch = t32l-2*tper
    let tclk = t32l-0.45*tper
    meas tran tlock when vck0=0 rise=1 td=$&t32l
    meas tran tck3 when vck3=0 rise=1 td=$&tclk
    meas tran twr when v(win)=$&vhalf rise=1 td=$&tsearch
    meas tran twf when v(win)=$&vhalf fall=1 td=$&tsearch
    meas tran tdiv when v(div)=$&vhalf rise=1 td=$&tsearch
    meas tran tcr when vw=0 rise=1 td=$&tsearch
    meas tran tcf when vw=0 fall=1 td=$&tsearch
    meas tran icc avg i(vmeas) from=$&t32a to=$&t32b
    let win_width_f$tag = (twf-twr)/tper
    let win_start_f$tag = (twr-tlock)/tper
    let win_end_f$tag = (twf-tlock)/tper
    let div_edge_f$tag = (tdiv-tlock)/tper
    let win_centre_f$tag = (twr+twf-2*tlock)/2/tper
    let win_start_div_f$tag = (twr-tdiv)/tper
    let win_end_div_f$tag = (twf-tdiv)/tper
    let wcml_start_f$tag = (tcr-tlock)/tper
    let wcml_end_f$tag = (tcf-tlock)/tper
    let d32_tcq_ps_f$tag = (t32l-tck3)*1e12
    let icc_ma_f$tag = icc*1e3
    let power_mw_f$tag = icc*vsupply*1e3
    print win_width_f$tag win_start_f$tag win_end_f$tag win_centre_f$tag div_edge_f$tag win_start_div_f$tag win_end_div_f$tag wcml_start_f$tag wcml_end_f$tag d32_tcq_ps_f$tag icc_ma_f$tag power_mw_f$tag
  end
  let k = k+1
end
print fmax_ghz
.endc
.end
