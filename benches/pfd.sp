pfd block bench: dead zone and far edges in ring periods for both windows, charge at 1 T

.param tring=312.5p         ; ring period at 3.2 GHz
.param tcyc=10n             ; div period
.param tedge=5n             ; div rising edge within each cycle
.param thigh=5n
.param start=-0.15          ; ref offset of the first judged cycle, in ring periods
.param step=-0.05           ; added to the offset every cycle
.param wopen=-0.2           ; window edges from the div edge, in ring periods
.param wclose=0.2
.param enoff=1000           ; pfd_en and fcp_en fall after this many cycles

* SUPPLIES AND PUMP BIAS
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
vddp vddp 0 {vdd}
iib vcc ib dc 50u
vpre vpre 0 dc 1.2
vtun vtune 0 dc 1.25

* DEVICES
* The pfd has its own enable, so that it keeps watching with the pump off.
xpfd vddp 0 ref div win pfd_en clr up dn far pfd
xfcp vcc vdd 0 ib up dn fcp_en pre vpre vtune 0 0 fcp
vpre_off pre 0 dc 0

* DIV AND WINDOW
* Both come from cml2cmos on the real chip, so both see 50 ohm and 50 ps edges.
vdivx divx 0 pulse(0 {vdd} {tedge-25p} 50p 50p {thigh-50p} {tcyc})
rdiv divx div 50
vwinx winx 0 pulse(0 {vdd} {tedge+wopen*tring-25p} 50p 50p {(wclose-wopen)*tring-50p} {tcyc})
rwin winx win 50

* REFERENCE
* A vernier: ref runs step ring periods slower than div, so its offset grows
* by step every cycle. One warm-up cycle comes ahead of the first judged one.
vrefx refx 0 pulse(0 {vdd} {tedge+(start-step)*tring-25p} 50p 50p {thigh-50p} {tcyc+step*tring})
rref refx ref 50

* CONTROL
* Both enables are high from the start, so the pump's mirror begins awake.
vclrx clrx 0 pulse(0 {vdd} 0.5n 50p 50p 2n {tcyc})
rclr clrx clr 50
vpenx penx 0 pwl(0 {vdd} {enoff*tcyc} {vdd} {enoff*tcyc+50p} 0)
rpen penx pfd_en 50
vfenx fenx 0 pwl(0 {vdd} {enoff*tcyc} {vdd} {enoff*tcyc+50p} 0)
rfen fenx fcp_en 50

.options method=trap reltol=1e-4

* Every transient lets the step grow to 100 ps between edges. Against 10 ps,
* no dead-zone or gate edge moved by more than 0.002 ring periods at fast or
* tt, the charges at one ring period by up to 0.6%, and the lock_lo far edge
* at fast by one fine step.

* Both edge stages start in reset. Their keepers are symmetric, so the
* operating point would otherwise settle with upb and dnb at mid-rail and
* both pump inputs on, and the pump's mirror would still carry that
* charge into the first judged cycles.
.ic v(xpfd.upb)={vdd} v(xpfd.dnb)={vdd}

.control
set num_threads=1
set noaskquit
let tring = 312.5p
let tcyc = 10n
let tedge = 5n
let vhalf = 0.6
let thr = 1
let ncoarse = 8
let nfine = 10
let coarse = 0.05
let fine = 0.005

* Window edges at the pfd input from the div32 bench at 3.2 GHz, tt
* (win_start_div and win_end_div, acquisition and lock), and where each
* sweep starts. Vectors made here, before the first analysis, outlive the
* analyses' own plots.
let wopens = vector(4)
let wcloses = vector(4)
let starts = vector(4)
let sides = vector(4)
let wopens[0] = -0.287
let wcloses[0] = 0.308
let starts[0] = -0.2
let sides[0] = -1
let wopens[1] = -0.287
let wcloses[1] = 0.308
let starts[1] = 0.2
let sides[1] = 1
let wopens[2] = -0.753
let wcloses[2] = 0.749
let starts[2] = -0.6
let sides[2] = -1
let wopens[3] = -0.753
let wcloses[3] = 0.749
let starts[3] = 0.6
let sides[3] = 1
set names = ( acq_lo acq_hi lock_lo lock_hi )
set dznames = ( deadzone_acq_lo_t deadzone_acq_hi_t deadzone_lock_lo_t deadzone_lock_hi_t )
set fgnames = ( far_gap_acq_lo_t far_gap_acq_hi_t far_gap_lock_lo_t far_gap_lock_hi_t )
let found = vector(4)
let qedge = vector(4)
let fedge = vector(4)
let from = 0
let kin = 0
let kout = 0
let npts = 0
let st = 0
let sp = 0
let pass = 0
let q1t = vector(2)
let gwopen = vector(2)
let gwclose = vector(2)
let gwopen[0] = wopens[0]
let gwclose[0] = wcloses[0]
let gwopen[1] = wopens[2]
let gwclose[1] = wcloses[2]
set gopens = ( gate_acq_lo_t gate_lock_lo_t )
set gcloses = ( gate_acq_hi_t gate_lock_hi_t )
let vh = 0
let lo = 0
let hi = 0

* EDGE SWEEPS
* Each edge is swept outward from inside the dead zone, so no earlier pulse
* leaves charge in the pump's mirror ahead of the first that pumps. A coarse
* pass finds the step in which charge and far appear, and a fine pass walks
* through that step. The charge edge is interpolated where the charge per
* cycle first exceeds 1 fC, and far's edge is halfway between the last cycle
* without it and the first with it. The fine pass runs from the coarse point
* before the first edge through the coarse point after the last, so it
* crosses both.
let r = 0
while r < 4
  let pass = 0
  let st = starts[r]
  while pass < 2
    if pass = 0
      let npts = ncoarse
      let sp = coarse*sides[r]
    else
      let npts = nfine
      let sp = fine*sides[r]
    end
    let wo = wopens[r]
    let wc = wcloses[r]
    alterparam wopen = $&wo
    alterparam wclose = $&wc
    alterparam start = $&st
    alterparam step = $&sp
    reset
    let tstop = (npts+1)*tcyc
    tran 1p $&tstop 0 100p
    let offs = vector(npts)
    let q = vector(npts)
    let f = vector(npts)
    let k = 0
    while k < npts
      let t1 = (k+1)*tcyc
      let t2 = t1+tcyc
      let t3 = t1+9.5n
      meas tran qc integ i(vtun) from=$&t1 to=$&t2
      meas tran fl find v(far) at=$&t3
      let offs[k] = st+k*sp
      let q[k] = qc*1e15
      let f[k] = fl
      let ok = offs[k]
      let qk = q[k]
      let fk = f[k]
      echo "offset $&ok charge $&qk far $&fk"
      let k = k+1
    end
    let kq = -1
    let kf = -1
    let k = 1
    while k < npts
      if kq < 0 & abs(q[k]) > thr & abs(q[k-1]) <= thr
        let kq = k
      end
      if kf < 0 & f[k] > vhalf & f[k-1] < vhalf
        let kf = k
      end
      let k = k+1
    end
    if pass = 0
      let found[r] = 0
      if kq > 0 & kf > 0
        let found[r] = 1
        let qa = abs(q[kq-1])
        let qb = abs(q[kq])
        let qedge[r] = offs[kq-1]+(thr-qa)*(offs[kq]-offs[kq-1])/(qb-qa)
        let fedge[r] = (offs[kf-1]+offs[kf])/2
        let kin = kq
        let kout = kf
        if kf < kq
          let kin = kf
          let kout = kq
        end
        let st = offs[kin-1]
        let nfine = 10*(kout-kin+1)+1
      else
        let pass = 1
      end
    else
      * The fine pass only sharpens an edge it walks through.
      if kq > 0
        let qa = abs(q[kq-1])
        let qb = abs(q[kq])
        let qedge[r] = offs[kq-1]+(thr-qa)*(offs[kq]-offs[kq-1])/(qb-qa)
      end
      if kf > 0
        let fedge[r] = (offs[kf-1]+offs[kf])/2
      end
    end
    let pass = pass+1
  end
  let r = r+1
end

* FIGURES
* A sweep that found no edge prints nothing, so its rows fail.
let r = 0
while r < 4
  let rr = r+1
  set name = $names[$&rr]
  set dzname = $dznames[$&rr]
  set fgname = $fgnames[$&rr]
  if found[r] = 1
    let $dzname = qedge[r]
    let $fgname = fedge[r]-qedge[r]
    print $dzname $fgname
  else
    echo "pfd: no charge or far edge in the $name sweep"
  end
  let r = r+1
end

* WINDOW AT THE GATES
* ref on div, and the window as the dn gate sees it (wind) against refd, in
* the third cycle. A crossing outside that cycle counts as not found.
let r = 0
while r < 2
  let rr = r+1
  set goname = $gopens[$&rr]
  set gcname = $gcloses[$&rr]
  let wo = gwopen[r]
  let wc = gwclose[r]
  alterparam wopen = $&wo
  alterparam wclose = $&wc
  alterparam start = 0
  alterparam step = 0
  reset
  tran 1p 30n 0 100p
  let vh = v(vddp)[0]/2
  let lo = 2*tcyc+tedge-1.5n
  let hi = 2*tcyc+tedge+1.5n
  let trefd = 0
  let topen = 0
  let tclose = 0
  meas tran trefd when v(xpfd.refd)=$&vh rise=3
  meas tran topen when v(xpfd.wind)=$&vh rise=3
  meas tran tclose when v(xpfd.wind)=$&vh fall=3
  if trefd > lo & trefd < hi
    if topen > lo & topen < hi
      let $goname = (topen-trefd)/tring
      print $goname
    else
      echo "pfd: no window opening at the gates in the $goname run"
    end
    if tclose > lo & tclose < hi
      let $gcname = (tclose-trefd)/tring
      print $gcname
    else
      echo "pfd: no window closing at the gates in the $gcname run"
    end
  else
    echo "pfd: no refd edge in the $goname run"
  end
  let r = r+1
end

* CHARGE AT ONE RING PERIOD
* Every cycle at the same offset, so the pump's mirror is in steady state.
let r = 0
while r < 2
  let off = 2*r-1
  alterparam wopen = -0.753
  alterparam wclose = 0.749
  alterparam start = $&off
  alterparam step = 0
  reset
  tran 1p 40n 0 100p
  meas tran qc integ i(vtun) from=30n to=40n
  let q1t[r] = qc*1e15
  if r = 0
    meas tran ipfd avg i(vddp) from=10n to=40n
    let pfd_power_uw = -ipfd*v(vddp)[0]*1e6
    print pfd_power_uw
  end
  let r = r+1
end
let q_up_at_1t_fc = q1t[0]
let q_dn_at_1t_fc = -q1t[1]
let up_dn_charge_fc_at_1t = (q_up_at_1t_fc+q_dn_at_1t_fc)/2
print q_up_at_1t_fc q_dn_at_1t_fc up_dn_charge_fc_at_1t

* BOTH ENABLES LOW
* Four cycles at -1.5 ring periods, the enables falling after the first.
alterparam wopen = -0.753
alterparam wclose = 0.749
alterparam start = -1.5
alterparam step = 0
alterparam enoff = 1
reset
tran 1p 40n 0 100p
meas tran qoff integ i(vtun) from=30n to=40n
let q_en_low_fc = abs(qoff)*1e15
print q_en_low_fc
.endc

.end
