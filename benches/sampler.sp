sampler bench: gain, offset, droop and window threshold on a 3.2 GHz phase 0

* SUPPLIES AND BIAS
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
vblk vcc vccblk 0
vblkd vdd vddblk 0
iib vcc ib 50u

* PHASE 0 AUX
* A 3.2 GHz sine of the ring's amplitude behind the 585 ohm aux loads.
* Its falling differential crossing sits at 156.25 ps in every period.
vsp sp 0 sin(2.325 0.16 3.2g 0 0 0)
vsn sn 0 sin(2.325 0.16 3.2g 0 0 180)
xrsp sp inp 0 rppd w=1u l=2.0u
xrsn sn inn 0 rppd w=1u l=2.0u

* CLOCK
* Each rising edge samples at a known lag of the ring, in degrees:
* -20 -10 0 10 20 for the gain, then 40 to 80 and -40 to -80 for the window.
vclk clkx 0 pwl(0 0 10.1486n 0 10.1986n 2.5 15.1486n 2.5 15.1986n 0 20.1399n 0
+ 20.1899n 2.5 25.1399n 2.5 25.1899n 0 30.1313n 0 30.1813n 2.5 35.1313n 2.5
+ 35.1813n 0 40.1226n 0 40.1726n 2.5 45.1226n 2.5 45.1726n 0 50.1139n 0
+ 50.1639n 2.5 55.1139n 2.5 55.1639n 0 60.0965n 0 60.1465n 2.5 65.0965n 2.5
+ 65.1465n 0 70.0878n 0 70.1378n 2.5 75.0878n 2.5 75.1378n 0 80.0835n 0
+ 80.1335n 2.5 85.0835n 2.5 85.1335n 0 90.0792n 0 90.1292n 2.5 95.0792n 2.5
+ 95.1292n 0 100.0748n 0 100.1248n 2.5 105.0748n 2.5 105.1248n 0 110.0705n 0
+ 110.1205n 2.5 115.0705n 2.5 115.1205n 0 120.0618n 0 120.1118n 2.5 125.0618n 2.5
+ 125.1118n 0 130.1660n 0 130.2160n 2.5 135.1660n 2.5 135.2160n 0 140.1747n 0
+ 140.2247n 2.5 145.1747n 2.5 145.2247n 0 150.1790n 0 150.2290n 2.5 155.1790n 2.5
+ 155.2290n 0 160.1833n 0 160.2333n 2.5 165.1833n 2.5 165.2333n 0 170.1877n 0
+ 170.2377n 2.5 175.1877n 2.5 175.2377n 0 180.1920n 0 180.2420n 2.5 185.1920n 2.5
+ 185.2420n 0 190.2007n 0 190.2507n 2.5 195.2007n 2.5 195.2507n 0)
rclk clkx clk 200

* SAMPLER
xdut vccblk vddblk 0 ib clk inp inn outp outn ssok sampler
cssok ssok 0 5f

* TRANSCONDUCTOR LOAD
iib2 vcc ib2 50u
vh hi 0 dc 2.5
vl lo 0 dc 0
vvt vt 0 dc 1.25
xtx vcc 0 ib2 hi hi lo outp outn hi lo vt sstx

* Trap integration stopped on a time step too small at the first clock
* edge, so this bench runs Gear.
.options method=gear reltol=1e-4

.control
set noaskquit
tran 2p 199n 0 4p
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
.endc

.end
