window bench: sampler null against the divider's windows at the pfd

.param freq=3.2e9 amp=0.175 rsrc=1k
.param dsest=270p           ; ref to sampling instant, only to place the ref edges
.param xstep=0.1            ; ref offset between the three edges, ring periods

* SUPPLIES
* The deck has no operating point with the bootstrapped sampler and the
* divider together, so the supplies ramp from zero and the run starts with
* uic, as the whole transistor deck does.
vcc vcc 0 pwl(0 0 2n {vcc})
vdd vdd 0 pwl(0 0 2n {vdd})
ibd vcc ibd dc 50u
ibs vcc ibs dc 50u
ib32 vcc ib32 dc 50u
ibw vcc ibw dc 50u
ib16 vcc ib16 dc 50u

* RING PHASES
* As in the div32 bench. Phase 0 feeds both the sampler and the divider, as
* the isolation buffer does in the core.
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

* REFERENCE
* Edge k rises at (n + 0.5) ring periods, less the estimated sampler delay,
* plus an offset, so that the sampler takes phase 0 near a falling crossing.
* The three edges step the offset by xstep. Everything repeats every ring
* period, so the edges need no fixed place against the divider's count.
.param tr1={(32.5-xstep)/freq-dsest}
.param tr2={56.5/freq-dsest}
.param tr3={(80.5+xstep)/freq-dsest}
.param thi={16/freq}
vrefx refx 0 pwl(0 0 {tr1-25p} 0 {tr1+25p} {vdd} {tr1+thi-25p} {vdd} {tr1+thi+25p} 0
+ {tr2-25p} 0 {tr2+25p} {vdd} {tr2+thi-25p} {vdd} {tr2+thi+25p} 0
+ {tr3-25p} 0 {tr3+25p} {vdd} {tr3+thi-25p} {vdd} {tr3+thi+25p} 0)
rref refx ref 50

* WINDOW WIDTH
* Acquisition window up to 53 ring periods, lock window after.
vwide wide 0 pwl(0 0 {53/freq} 0 {53/freq+100p} {vcc})

* SAMPLER AND ITS CLOCK
xlv_clk vdd vcc 0 ref sclk sclkb lvlup
xsampler vcc vdd 0 ibs sclk inp inn held_p held_n 0 ssok sampler
chp held_p 0 20f
chn held_n 0 20f
cssok ssok 0 5f

* REFERENCE REPLICA
xlv_rep vdd vcc 0 ref rclk rclkb lvlup
xrep vcc 0 rclk rcp rcn rib refrep
xc2c_ref vcc vdd 0 rib rcp rcn refr cml2cmos

* DIVIDER AND ITS RECEIVERS
xdiv vcc 0 ibd wide inp inn i1p i1n i2p i2n i3p i3n d4p d4n d16p d16n d32p d32n wp wn div32
xc2c_div vcc vdd 0 ib32 d32p d32n div cml2cmos
xc2c_win vcc vdd 0 ibw wp wn win cml2cmos
xc2c_clk vcc vdd 0 ib16 d16p d16n clk cml2cmos
xql1 vcc d4p el 0 npn13G2 Nx=1
xql2 vcc d4n el 0 npn13G2 Nx=1
rel el 0 10k
cl4p d4p 0 10f
cl4n d4n 0 10f
cclk clk 0 10f

* PFD
* Enabled and never cleared. Its outputs carry the fcp's input inverters.
xpfd vdd 0 refr div win vdd 0 up dn far pfd
xlup upb up vdd 0 sg13g2_inv_2
xldn dnb dn vdd 0 sg13g2_inv_2

.control
set num_threads=1
option method=trap
let vhalf = 0.6
let failed = 0
let done = 0
let null_offset_t = 0
let acq_edge_min_t = 10
let acq_edge_max_t = 0
let lock_edge_min_t = 10

* Everything is taken at the pfd's pins, in ring periods from a div edge.
* The divider starts from its operating point, so its count is not known
* ahead, and the ref edges are taken modulo one ring period. The sampler's
* held value over the three ref edges is fitted with a sine of the ref
* offset, and the null is its zero crossing with a falling slope, taken
* nearest the acquisition window's centre.
set tags = ( 307 320 333 )
set freqs = ( 3.072e9 3.2e9 3.328e9 )
let j = 1
while j <= 3
  set tag = $tags[$&j]
  set fhz = $freqs[$&j]
  alterparam freq=$fhz
  reset
  let tper = 1/$fhz
  * The step is a thirtieth of a period. With a sixtieth and a run to 124
  * periods, the figures at fast differed by at most 0.003 periods.
  let tstep = tper/30
  let tstop = 95*tper
  tran $&tstep $&tstop 0 $&tstep uic
  let vheld = v(held_p)-v(held_n)

  * WINDOWS
  * The acquisition window from the first div edge after 19 ring periods,
  * the lock window from the first after 61. The divider starts at an unknown
  * count, so one div edge falls in each 32-period span, and the run ends
  * after the last possible lock edge. A lock edge 2 periods after wide rose
  * opened its window 0.035 periods late at slow, so the lock search waits 8.
  let wo = vector(2)
  let wc = vector(2)
  let tdivs = vector(2)
  compose wfrom values 19 61
  let k = 0
  while k < 2
    let tfrom = wfrom[k]*tper
    let tdv = -1
    let twr = -1
    let twf = -1
    meas tran tdv when v(div)=$&vhalf rise=1 td=$&tfrom
    let tback = tdv-1.5*tper
    meas tran twr when v(win)=$&vhalf rise=1 td=$&tback
    meas tran twf when v(win)=$&vhalf fall=1 td=$&tback
    if tdv < 0 | twr < 0 | twf < twr
      let failed = 1
    else
      let tdivs[k] = tdv
      let wo[k] = (twr-tdv)/tper
      let wc[k] = (twf-tdv)/tper
    end
    let k = k+1
  end

  * REF EDGES
  let ys = vector(3)
  let vs = vector(3)
  compose rfrom values 31 55 79
  let k = 0
  while k < 3
    let tfrom = rfrom[k]*tper
    let tin = -1
    let tr = -1
    meas tran tin when v(ref)=$&vhalf rise=1 td=$&tfrom
    meas tran tr when v(refr)=$&vhalf rise=1 td=$&tin
    if tin < 0 | tr < tin
      let failed = 1
    else
      let thold = tin+1.5n
      let tend = thold+3*tper
      meas tran vh avg vheld from=$&thold to=$&tend
      let ys[k] = (tr-tdivs[0])/tper
      let vs[k] = vh
      if k = 1
        let ref_to_pfd_ps_f$tag = (tr-tin)*1e12
      end
    end
    let k = k+1
  end
  if failed = 1
    echo "window: an edge was not found at $fhz Hz"
    break
  end

  * SINE FIT OVER THE ACQUISITION CYCLES
  let sn = sin(2*pi*ys)
  let cs = cos(2*pi*ys)
  let vv = vs
  let sss = mean(sn*sn)*3
  let scc = mean(cs*cs)*3
  let ssc = mean(sn*cs)*3
  let ssv = mean(sn*vv)*3
  let scv = mean(cs*vv)*3
  let det = sss*scc-ssc*ssc
  let a = (ssv*scc-scv*ssc)/det
  let b = (sss*scv-ssc*ssv)/det
  if a > 0
    let phi = atan(b/a)
  else
    if a < 0
      let phi = atan(b/a)+pi
    else
      let phi = pi/2
      if b < 0
        let phi = -pi/2
      end
    end
  end
  let centre_acq = (wo[0]+wc[0])/2
  let centre_lock = (wo[1]+wc[1])/2
  let ynull = (pi-phi)/(2*pi)
  let dnull = ynull-centre_acq
  let ynull = ynull-floor(dnull+0.5)

  * FIGURES FOR THIS FREQUENCY
  let null_acq_f$tag = ynull-centre_acq
  let null_lock_f$tag = ynull-centre_lock
  let acq_open_f$tag = wo[0]-ynull
  let acq_close_f$tag = wc[0]-ynull
  let lock_open_f$tag = wo[1]-ynull
  let lock_close_f$tag = wc[1]-ynull
  let sampler_swing_f$tag = sqrt(a*a+b*b)
  if sampler_swing_f$tag < 0.1
    echo "window: the sampler's held value hardly moves at $fhz Hz"
    let failed = 1
    break
  end
  print null_acq_f$tag null_lock_f$tag acq_open_f$tag acq_close_f$tag lock_open_f$tag lock_close_f$tag ref_to_pfd_ps_f$tag sampler_swing_f$tag

  if abs(null_acq_f$tag) > null_offset_t
    let null_offset_t = abs(null_acq_f$tag)
  end
  let eo = abs(acq_open_f$tag)
  let ec = abs(acq_close_f$tag)
  if eo < acq_edge_min_t
    let acq_edge_min_t = eo
  end
  if ec < acq_edge_min_t
    let acq_edge_min_t = ec
  end
  if eo > acq_edge_max_t
    let acq_edge_max_t = eo
  end
  if ec > acq_edge_max_t
    let acq_edge_max_t = ec
  end
  let eo = abs(lock_open_f$tag)
  let ec = abs(lock_close_f$tag)
  if eo < lock_edge_min_t
    let lock_edge_min_t = eo
  end
  if ec < lock_edge_min_t
    let lock_edge_min_t = ec
  end
  let done = done+1
  let j = j+1
end

if failed = 0 & done = 3
  print null_offset_t acq_edge_min_t acq_edge_max_t lock_edge_min_t
end
.endc
.end
