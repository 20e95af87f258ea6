sampler bench: gain, offset, droop, window threshold, sampling instant and calibration duty on a 3.2 GHz phase 0

* SUPPLIES AND BIAS
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
vblk vcc vccblk 0
vblkd vdd vddblk 0
iib vcc ib 50u

* CALIBRATION BIAS
* For the calibration part, ib is taken over from iib by a copy of the
* current that a 1.04 V core drives through an rppd like the bias cell's
* xrref, scaled to 50 uA at tt. It then follows the rppd over the corners as
* the chip's ib does, against which the threshold is bandgap-referenced.
vbgr bgr 0 0
xrbgr bgr 0 0 rppd w=1u l=101.1u
fbg vcc ib vbgr -1.252133

* PHASE 0 AUX
* A 3.2 GHz sine of the ring's amplitude behind the 585 ohm aux loads, centred
* 175 mV below vcc as the isolation pair sits. Its falling differential
* crossing is at 156.25 ps in every period. The common mode steps to the
* bottom and then the top of the swing for the last four samples.
vcm cm 0 pwl(0 {vcc-0.175} 195.9693n {vcc-0.175} 196.9693n {vcc-0.335} 212.1432n {vcc-0.335} 213.1432n {vcc-0.015})
* esn mirrors sp about cm, so that the calibration sweep of vsp alone is
* differential.
vsp sp cm sin(0 0.16 3.2g 0 0 0)
esn sn cm cm sp 1
xrsp sp inp 0 rppd w=1u l=2.0u
xrsn sn inn 0 rppd w=1u l=2.0u

* CLOCK
* Each rising edge samples at a known lag of the ring, in degrees: -20 -10 0
* 10 20 for the gain, 40 to 80 and -40 to -80 for the window, then -15 and 15
* at the bottom and at the top of the swing. A first hold at 1 ns charges the
* boost capacitors, which the operating point leaves short.
vclk clkx clkc pwl(0 0 1n 0 1.05n {vcc} 4.95n {vcc} 5n 0 10.1486n 0 10.1986n {vcc}
+ 15.1486n {vcc} 15.1986n 0 20.1399n 0 20.1899n {vcc} 25.1399n {vcc} 25.1899n 0 30.1313n 0
+ 30.1813n {vcc} 35.1313n {vcc} 35.1813n 0 40.1226n 0 40.1726n {vcc} 45.1226n {vcc}
+ 45.1726n 0 50.1139n 0 50.1639n {vcc} 55.1139n {vcc} 55.1639n 0 60.0965n 0 60.1465n {vcc}
+ 65.0965n {vcc} 65.1465n 0 70.0878n 0 70.1378n {vcc} 75.0878n {vcc} 75.1378n 0 80.0835n 0
+ 80.1335n {vcc} 85.0835n {vcc} 85.1335n 0 90.0792n 0 90.1292n {vcc} 95.0792n {vcc}
+ 95.1292n 0 100.0748n 0 100.1248n {vcc} 105.0748n {vcc} 105.1248n 0 110.0705n 0
+ 110.1205n {vcc} 115.0705n {vcc} 115.1205n 0 120.0618n 0 120.1118n {vcc} 125.0618n {vcc}
+ 125.1118n 0 130.1660n 0 130.2160n {vcc} 135.1660n {vcc} 135.2160n 0 140.1747n 0
+ 140.2247n {vcc} 145.1747n {vcc} 145.2247n 0 150.1790n 0 150.2290n {vcc} 155.1790n {vcc}
+ 155.2290n 0 160.1833n 0 160.2333n {vcc} 165.1833n {vcc} 165.2333n 0 170.1877n 0
+ 170.2377n {vcc} 175.1877n {vcc} 175.2377n 0 180.1920n 0 180.2420n {vcc} 185.1920n {vcc}
+ 185.2420n 0 190.2007n 0 190.2507n {vcc} 195.2007n {vcc} 195.2507n 0 200.1443n 0
+ 200.1943n {vcc} 205.1443n {vcc} 205.1943n 0 210.1182n 0 210.1682n {vcc} 215.1182n {vcc}
+ 215.1682n 0 220.1443n 0 220.1943n {vcc} 225.1443n {vcc} 225.1943n 0 230.1182n 0
+ 230.1682n {vcc} 235.1182n {vcc} 235.1682n 0)
* vclkc stays low until the calibration part sets its timing.
vclkc clkc 0 pulse(0 {vcc} 1 50p 50p 4.95n 10n)
rclk clkx clk 200

* SAMPLER
vcal cal 0 0
xdut vccblk vddblk 0 ib clk inp inn outp outn cal ssok sampler
cssok ssok 0 5f

* TRANSCONDUCTOR LOAD
* Code 6, near the calibrated typical code.
iib2 vcc ib2 50u
vh hi 0 dc 2.5
vl lo 0 dc 0
vvt vt 0 dc 1.25
xtx vcc 0 ib2 lo hi hi lo outp outn hi lo vt sstx

* Trap integration stopped on a time step too small at the first clock
* edge, so this bench runs Gear. Against a 4 ps step, 8 ps moved the gain by
* 0.1% and each turn-off by less than 0.4 ps at fast, and halved the run time.
.options method=gear reltol=1e-4

.control
set num_threads=1
set noaskquit
tran 4p 231.8432n 0 8p
let dout = v(outp) - v(outn)
meas tran v0 avg dout from=11.4736n to=11.7861n
meas tran w0 avg dout from=14.6611n to=14.9736n
meas tran s0 find v(ssok) at=17.1736n
meas tran v1 avg dout from=21.4649n to=21.7774n
meas tran w1 avg dout from=24.6524n to=24.9649n
meas tran s1 find v(ssok) at=27.1649n
meas tran v2 avg dout from=31.4563n to=31.7688n
meas tran w2 avg dout from=34.6438n to=34.9563n
meas tran s2 find v(ssok) at=37.1562n
meas tran v3 avg dout from=41.4476n to=41.7601n
meas tran w3 avg dout from=44.6351n to=44.9476n
meas tran s3 find v(ssok) at=47.1476n
meas tran v4 avg dout from=51.4389n to=51.7514n
meas tran w4 avg dout from=54.6264n to=54.9389n
meas tran s4 find v(ssok) at=57.1389n
meas tran v5 avg dout from=61.4215n to=61.7340n
meas tran w5 avg dout from=64.6090n to=64.9215n
meas tran s5 find v(ssok) at=67.1215n
meas tran v6 avg dout from=71.4128n to=71.7253n
meas tran w6 avg dout from=74.6003n to=74.9128n
meas tran s6 find v(ssok) at=77.1128n
meas tran v7 avg dout from=81.4085n to=81.7210n
meas tran w7 avg dout from=84.5960n to=84.9085n
meas tran s7 find v(ssok) at=87.1085n
meas tran v8 avg dout from=91.4042n to=91.7167n
meas tran w8 avg dout from=94.5917n to=94.9042n
meas tran s8 find v(ssok) at=97.1042n
meas tran v9 avg dout from=101.3998n to=101.7123n
meas tran w9 avg dout from=104.5873n to=104.8998n
meas tran s9 find v(ssok) at=107.0998n
meas tran v10 avg dout from=111.3955n to=111.7080n
meas tran w10 avg dout from=114.5830n to=114.8955n
meas tran s10 find v(ssok) at=117.0955n
meas tran v11 avg dout from=121.3868n to=121.6993n
meas tran w11 avg dout from=124.5743n to=124.8868n
meas tran s11 find v(ssok) at=127.0868n
meas tran v12 avg dout from=131.4910n to=131.8035n
meas tran w12 avg dout from=134.6785n to=134.9910n
meas tran s12 find v(ssok) at=137.1910n
meas tran v13 avg dout from=141.4997n to=141.8122n
meas tran w13 avg dout from=144.6872n to=144.9997n
meas tran s13 find v(ssok) at=147.1997n
meas tran v14 avg dout from=151.5040n to=151.8165n
meas tran w14 avg dout from=154.6915n to=155.0040n
meas tran s14 find v(ssok) at=157.2040n
meas tran v15 avg dout from=161.5083n to=161.8208n
meas tran w15 avg dout from=164.6958n to=165.0083n
meas tran s15 find v(ssok) at=167.2083n
meas tran v16 avg dout from=171.5127n to=171.8252n
meas tran w16 avg dout from=174.7002n to=175.0127n
meas tran s16 find v(ssok) at=177.2127n
meas tran v17 avg dout from=181.5170n to=181.8295n
meas tran w17 avg dout from=184.7045n to=185.0170n
meas tran s17 find v(ssok) at=187.2170n
meas tran v18 avg dout from=191.5257n to=191.8382n
meas tran w18 avg dout from=194.7132n to=195.0257n
meas tran s18 find v(ssok) at=197.2257n
meas tran v19 avg dout from=201.4693n to=201.7818n
meas tran v20 avg dout from=211.4432n to=211.7557n
meas tran v21 avg dout from=221.4693n to=221.7818n
meas tran v22 avg dout from=231.4432n to=231.7557n

* SAMPLING INSTANT
* At each level two samples bracket the null. The clk pin's 50% crossing and
* the falling zero crossing of the switch input (f2p - f2n) are found for
* each, and the null is interpolated in clock-to-crossing time. The sentinels
* stay in place when a crossing is not found, and no figure is printed then.
let half_cc = v(vcc)[0]/2
let df2 = v(xdut.f2p) - v(xdut.f2n)
let din = v(inp) - v(inn)
let period = 312.5p
let tc1 = -1
let tx1 = -1
meas tran tc1 when v(clk)=$&half_cc rise=1 from=20.0649n
meas tran tx1 when df2=0 fall=1 from=19.7656n
let tc3 = -1
let tx3 = -1
meas tran tc3 when v(clk)=$&half_cc rise=1 from=40.0476n
meas tran tx3 when df2=0 fall=1 from=39.7656n
let tc19 = -1
let tx19 = -1
meas tran tc19 when v(clk)=$&half_cc rise=1 from=200.0693n
meas tran tx19 when df2=0 fall=1 from=199.7656n
let tc20 = -1
let tx20 = -1
meas tran tc20 when v(clk)=$&half_cc rise=1 from=210.0432n
meas tran tx20 when df2=0 fall=1 from=209.7656n
let tc21 = -1
let tx21 = -1
meas tran tc21 when v(clk)=$&half_cc rise=1 from=220.0693n
meas tran tx21 when df2=0 fall=1 from=219.7656n
let tc22 = -1
let tx22 = -1
meas tran tc22 when v(clk)=$&half_cc rise=1 from=230.0432n
meas tran tx22 when df2=0 fall=1 from=229.7656n
let tp1 = -1
meas tran tp1 when din=0 fall=1 from=19.7656n

let times = vector(13)
let times[0] = tc1
let times[1] = tx1
let times[2] = tc3
let times[3] = tx3
let times[4] = tc19
let times[5] = tx19
let times[6] = tc20
let times[7] = tx20
let times[8] = tc21
let times[9] = tx21
let times[10] = tc22
let times[11] = tx22
let times[12] = tp1
let found = vecmin(times) gt 0
if found
  let d1 = tc1 - tx1 - period
  let d3 = tc3 - tx3 - period
  let delay_mid = -(d1 - v1*(d3 - d1)/(v3 - v1))
  let d19 = tc19 - tx19 - period
  let d20 = tc20 - tx20 - period
  let delay_low = -(d19 - v19*(d20 - d19)/(v20 - v19))
  let d21 = tc21 - tx21 - period
  let d22 = tc22 - tx22 - period
  let delay_high = -(d21 - v21*(d22 - d21)/(v22 - v21))
  let spread = max(max(delay_low, delay_mid), delay_high) - min(min(delay_low, delay_mid), delay_high)
  let clock_delay_ps = delay_mid*1e12
  let toff_spread_ps = spread*1e12
  let toff_low_ps = delay_low*1e12
  let toff_high_ps = delay_high*1e12
  let input_delay_ps = (tx1 - tp1)*1e12
  echo "clock_delay_ps = $&clock_delay_ps"
  echo "toff_spread_ps = $&toff_spread_ps"
  echo "toff_low_ps = $&toff_low_ps"
  echo "toff_high_ps = $&toff_high_ps"
  echo "input_delay_ps = $&input_delay_ps"
else
  echo "sampler bench: a clock edge or a zero crossing was not found"
end

* GAIN AND OFFSET
let deg = pi/180
let gain = (-20*v0 - 10*v1 + 10*v3 + 20*v4)/(1000*deg)
let offset = (v0 + v1 + v2 + v3 + v4)/5
let offset_mv = offset*1e3
let offset_deg = -offset/gain/deg
echo "gain_v_per_rad = $&gain"
echo "offset_mv = $&offset_mv"
echo "offset_deg = $&offset_deg"

* DROOP OVER THE HOLD
* Both readings average one ring period, which removes the feedthrough ripple.
let droop = max(max(max(abs(w0-v0), abs(w1-v1)), max(abs(w3-v3), abs(w4-v4))), abs(w2-v2))
let droop_mv = droop*1e3
echo "droop_mv = $&droop_mv"

* WINDOW THRESHOLD
* Midway between the last lag inside and the first outside, each side.
let hi_in = 20
let lags = vector(7)
let lags[0] = 40
let lags[1] = 50
let lags[2] = 55
let lags[3] = 60
let lags[4] = 65
let lags[5] = 70
let lags[6] = 80
let okp = vector(7)
let okp[0] = s5
let okp[1] = s6
let okp[2] = s7
let okp[3] = s8
let okp[4] = s9
let okp[5] = s10
let okp[6] = s11
let okn = vector(7)
let okn[0] = s12
let okn[1] = s13
let okn[2] = s14
let okn[3] = s15
let okn[4] = s16
let okn[5] = s17
let okn[6] = s18
let half = v(vdd)[0]/2
let thr_pos = 90
let thr_neg = 90
let j = 6
while j >= 0
  if okp[j] < half
    if j > 0
      let thr_pos = (lags[j] + lags[j-1])/2
    else
      let thr_pos = (lags[0] + 20)/2
    end
  end
  if okn[j] < half
    if j > 0
      let thr_neg = (lags[j] + lags[j-1])/2
    else
      let thr_neg = (lags[0] + 20)/2
    end
  end
  let j = j - 1
end
let inner = s0 + s1 + s2 + s3 + s4
let inner_ok = inner/half/2
echo "ssok_inner_count = $&inner_ok"
echo "ssok_thr_lag_deg = $&thr_pos"
echo "ssok_thr_lead_deg = $&thr_neg"

* SUPPLY
meas tran icc avg i(vblk) from=20n to=190n
meas tran idd avg i(vblkd) from=20n to=190n
let current_ua = icc*1e6 + 50
let power_mw = (current_ua*1e-6*v(vcc)[0] + idd*v(vdd)[0])*1e3
let idd_ua = idd*1e6
echo "current_ua = $&current_ua"
echo "idd_ua = $&idd_ua"
echo "power_mw = $&power_mw"

* CALIBRATION THRESHOLD
* cal high and ib from the core copy. A slow sweep of the input in track
* takes outp - outn through the window, and the thresholds are where the
* comparator's output crosses, both given as magnitudes.
* The sweep starts from a reset, because from the transient's last state its
* operating point fails.
let vcc_v = v(vcc)[0]
let vdd_v = v(vdd)[0]
let cm_v = vcc_v - 0.175
let cal_period = 7.5n + 14*312.5p/33
set vcc_s = "$&vcc_v"
set vdd_s = "$&vdd_v"
set cm_s = "$&cm_v"
set cal_period_s = "$&cal_period"
reset
alter vcal dc = $vdd_s
alter iib dc = 0
alter vbgr dc = 1.04
dc vsp -0.4 0.4 2m
let dout = v(outp) - v(outn)
let halfd = v(vdd)[0]/2
let cal_neg = 1
let cal_pos = -1
meas dc cal_neg find dout when v(xdut.inside)=$&halfd rise=1
meas dc cal_pos find dout when v(xdut.inside)=$&halfd fall=1
let cal_found = (cal_pos gt 0) and (cal_neg lt 0)
if cal_found
  let cal_threshold_pos_mv = cal_pos*1e3
  let cal_threshold_neg_mv = -cal_neg*1e3
  let cal_threshold_asym_pct = 200*(cal_pos + cal_neg)/(cal_pos - cal_neg)
  echo "cal_threshold_pos_mv = $&cal_threshold_pos_mv"
  echo "cal_threshold_neg_mv = $&cal_threshold_neg_mv"
  echo "cal_threshold_asym_pct = $&cal_threshold_asym_pct"
  set cal_pos_v = "$&cal_pos"
  set cal_neg_v = "$&cal_neg"
  set cal_ok = 1
else
  echo "sampler bench: the calibration threshold was not crossed"
  set cal_pos_v = "1"
  set cal_neg_v = "-1"
  set cal_ok = 0
end

* DUTY OVER A SWEEPING PHASE
* 33 samples, each 14/33 of a ring period later in the ring's phase than the
* one before, fall on a uniform grid of 33 phases. The count is odd so that
* the grid points near the two nulls are offset by half a step, which makes
* the count move by one at a time as the gain changes.
* The clock keeps its 4.95 ns hold, but the track is cut to about 2.6 ns to
* keep the bench within its time budget.
* The input has twice the ring's amplitude here. At the ring's own amplitude
* the gain is below the threshold at slow and the duty would sit at 1, so
* the drive is set to give about the loop's 0.5 V/rad at tt.
* The step limit is 20 ps in this run. Against 8 ps, the held samples moved
* by about 1% and the run took half as long.
alter @vclk[pwl] = [ 0 0 1 0 ]
alter @vclkc[pulse] = [ 0 $vcc_s 1n 50p 50p 4.95n $cal_period_s ]
alter @vcm[pwl] = [ 0 $cm_s 1 $cm_s ]
alter @vsp[sin] = [ 0 0.32 3.2g 0 0 0 ]
let cal_stop = 1n + 33*$cal_period_s + 7.1n
tran 4p $&cal_stop 0 20p
let cal_period = $cal_period_s
let dout = v(outp) - v(outn)
let half = v(vdd)[0]/2
let cal_hi = $cal_pos_v
let cal_lo = $cal_neg_v
let nsamp = 33
let lagv = vector(33)
let early = vector(33)
let late = vector(33)
let okv = vector(33)
let tdec = vector(33)
let insideh = v(xdut.inside) gt half
let k = 0
while k < nsamp
  let t50 = 1n + (k + 1)*cal_period + 25p
  let ta = t50 + 1.3n
  let tb = ta + 312.5p
  meas tran ve avg dout from=$&ta to=$&tb
  let ta = t50 + 4.4875n
  let tb = ta + 312.5p
  meas tran vl avg dout from=$&ta to=$&tb
  let tr = t50 + 7n
  meas tran vo find v(ssok) at=$&tr
  let tb = t50 + 4.9n
  meas tran vd find v(xdut.inside) at=$&tb
  let seg = (time gt t50)*(time lt tb)
  let moved = abs(insideh - (vd gt half))
  let td = vecmax(seg*moved*time)
  let x = (t50 - 156.25p)/312.5p
  let lag = -360*(x - floor(x))
  if lag < -180
    let lag = lag + 360
  end
  let lagv[k] = lag
  let early[k] = ve
  let late[k] = vl
  let okv[k] = vo gt half
  let tdec[k] = max(td - t50, 0)
  let k = k + 1
end

* Gain at the calibration drive, from the early reading as above and from
* the late one: the slope of a line through the samples within 22.5 degrees
* of either null, with the rising null folded onto the falling one. The
* second pass centres the window on the null that the first found.
let gains = vector(2)
let nulls = vector(2)
let which = 0
while which < 2
  let centre = 0
  let pass = 0
  while pass < 2
    let sn = 0
    let sx = 0
    let sy = 0
    let sxx = 0
    let sxy = 0
    let k = 0
    while k < nsamp
      let x = lagv[k] - centre
      let y = early[k]*(1 - which) + late[k]*which
      if x > 90
        let x = x - 180
        let y = -y
      end
      if x < -90
        let x = x + 180
        let y = -y
      end
      if abs(x) < 22.5
        let sn = sn + 1
        let sx = sx + x
        let sy = sy + y
        let sxx = sxx + x*x
        let sxy = sxy + x*y
      end
      let k = k + 1
    end
    let slope = (sn*sxy - sx*sy)/(sn*sxx - sx*sx)
    let icept = (sy - slope*sx)/sn
    let centre = centre - icept/slope
    let pass = pass + 1
  end
  let gains[which] = slope*180/pi
  let nulls[which] = centre
  let which = which + 1
end
let cal_drive_gain_v_per_rad = gains[0]
let cal_drive_gain_late_v_per_rad = gains[1]
let cal_null_deg = nulls[0]

* Duty and its sinusoidal prediction
let vcal = (cal_hi - cal_lo)/2
let count = 0
let late_max = 0
let k = 0
while k < nsamp
  let count = count + okv[k]
  let late_max = max(late_max, abs(late[k]))
  let k = k + 1
end
let cal_duty = count/nsamp
let ratio = vcal/cal_drive_gain_v_per_rad
let cal_duty_predicted = 1
if ratio < 1
  let cal_duty_predicted = 2*atan(ratio/sqrt(1 - ratio*ratio))/pi
end

* DECISIONS
* The held value still grows by up to a fifth over the hold, so ssok is
* judged only where the early and the late reading lie on the same side of
* a threshold, each by more than 5 mV. There ssok must agree with them, and
* the decision time is the last change of the comparator's output within
* the hold, or the edge itself when it did not change. A sample whose held
* value crosses a threshold during the hold is decided by when it crosses.
let errors = 0
let worst = 0
let k = 0
while k < nsamp
  let ve = early[k]
  let vl = late[k]
  let in_early = (ve lt cal_hi - 5m) and (ve gt cal_lo + 5m)
  let out_early = (ve gt cal_hi + 5m) or (ve lt cal_lo - 5m)
  let in_late = (vl lt cal_hi - 5m) and (vl gt cal_lo + 5m)
  let out_late = (vl gt cal_hi + 5m) or (vl lt cal_lo - 5m)
  if in_early and in_late
    let errors = errors + (okv[k] eq 0)
    let worst = max(worst, tdec[k])
  end
  if out_early and out_late
    let errors = errors + (okv[k] eq 1)
    let worst = max(worst, tdec[k])
  end
  let k = k + 1
end
let cal_decision_ns = worst*1e9
let cal_held_peak_mv = late_max*1e3
let usable = $cal_ok and (cal_duty gt 0) and (cal_duty lt 1)
if usable
  let cal_gain_v_per_rad = vcal/sin(pi*cal_duty/2)
  let cal_gain_error_pct = 100*(cal_gain_v_per_rad/cal_drive_gain_v_per_rad - 1)
  echo "cal_drive_gain_v_per_rad = $&cal_drive_gain_v_per_rad"
  echo "cal_drive_gain_late_v_per_rad = $&cal_drive_gain_late_v_per_rad"
  echo "cal_null_deg = $&cal_null_deg"
  echo "cal_held_peak_mv = $&cal_held_peak_mv"
  echo "cal_duty = $&cal_duty"
  echo "cal_duty_predicted = $&cal_duty_predicted"
  echo "cal_gain_v_per_rad = $&cal_gain_v_per_rad"
  echo "cal_gain_error_pct = $&cal_gain_error_pct"
  echo "cal_decision_errors = $&errors"
  echo "cal_decision_ns = $&cal_decision_ns"
else
  echo "sampler bench: no calibration duty, the threshold was not found or ssok never changed"
end

.endc

.end
