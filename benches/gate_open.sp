gate_open bench: four phases through phase buffers, gate open, then one stop and start
.include benches/lane_load.spice

* SUPPLIES
vcc vcc 0 {vcc}
vgate vcc vccgate 0
ibgate vcc ibg 50u

* RING PHASES AT 3.2 GHZ THROUGH RING LOAD IMPEDANCE
* Each phase starts from balance, so that no pair warms unevenly at the operating point.
vs0p s0p 0 sin(2.325 0.18 3.2g 0.0p 0 0)
xrs0p s0p r0p 0 rppd w=1u l=2.05u
vs0n s0n 0 sin(2.325 0.18 3.2g 0.0p 0 180)
xrs0n s0n r0n 0 rppd w=1u l=2.05u
vs1p s1p 0 sin(2.325 0.18 3.2g 39.0625p 0 0)
xrs1p s1p r1p 0 rppd w=1u l=2.05u
vs1n s1n 0 sin(2.325 0.18 3.2g 39.0625p 0 180)
xrs1n s1n r1n 0 rppd w=1u l=2.05u
vs2p s2p 0 sin(2.325 0.18 3.2g 78.125p 0 0)
xrs2p s2p r2p 0 rppd w=1u l=2.05u
vs2n s2n 0 sin(2.325 0.18 3.2g 78.125p 0 180)
xrs2n s2n r2n 0 rppd w=1u l=2.05u
vs3p s3p 0 sin(2.325 0.18 3.2g 117.1875p 0 0)
xrs3p s3p r3p 0 rppd w=1u l=2.05u
vs3n s3n 0 sin(2.325 0.18 3.2g 117.1875p 0 180)
xrs3n s3n r3n 0 rppd w=1u l=2.05u

* PHASE BUFFERS
ibb0 vcc ibb0 50u
xbuf0 vcc 0 ibb0 r0p r0n i0p i0n a0p a0n phbuf
xaux0 vcc 0 a0p a0n lane_load
ibb1 vcc ibb1 50u
xbuf1 vcc 0 ibb1 r1p r1n i1p i1n a1p a1n phbuf
xaux1 vcc 0 a1p a1n lane_load
ibb2 vcc ibb2 50u
xbuf2 vcc 0 ibb2 r2p r2n i2p i2n a2p a2n phbuf
xaux2 vcc 0 a2p a2n lane_load
ibb3 vcc ibb3 50u
xbuf3 vcc 0 ibb3 r3p r3n i3p i3n a3p a3n phbuf
xaux3 vcc 0 a3p a3n lane_load

* ENABLE FROM A 2.5 V DRIVER
ven enx 0 pulse({vcc} 0 5.1037n 50p 50p 3.1n 100n)
xren enx en 0 rppd w=1u l=7.5u

* GATE AND SPINE INPUT LOADS
xdut vccgate 0 ibg en i0p i0n i1p i1n i2p i2n i3p i3n o0p o0n o1p o1n o2p o2n o3p o3n gate
xload0 vcc 0 o0p o0n lane_load
xload1 vcc 0 o1p o1n lane_load
xload2 vcc 0 o2p o2n lane_load
xload3 vcc 0 o3p o3n lane_load

.control
set num_threads=1
tran 0.5p 11n 0 0.5p

* OPEN GATE
let period = 312.5p
let di0 = v(i0p)-v(i0n)
let do0 = v(o0p)-v(o0n)
let di1 = v(i1p)-v(i1n)
let do1 = v(o1p)-v(o1n)
let di2 = v(i2p)-v(i2n)
let do2 = v(o2p)-v(o2n)
let di3 = v(i3p)-v(i3n)
let do3 = v(o3p)-v(o3n)
meas tran tin when di0=0 rise=1 td=3n
meas tran tr0 when do0=0 rise=1 td=$&tin
meas tran tr1 when do1=0 rise=1 td=$&tr0
meas tran tr2 when do2=0 rise=1 td=$&tr0
meas tran tr3 when do3=0 rise=1 td=$&tr0
meas tran tf0 when do0=0 fall=1 td=$&tr0
meas tran tf1 when do1=0 fall=1 td=$&tr0
meas tran tf2 when do2=0 fall=1 td=$&tr0
meas tran tf3 when do3=0 fall=1 td=$&tr0
meas tran tnext when do0=0 rise=2 td=$&tin
let edges = vector(9)
let edges[0] = tr0
let edges[1] = tr1
let edges[2] = tr2
let edges[3] = tr3
let edges[4] = tf0
let edges[5] = tf1
let edges[6] = tf2
let edges[7] = tf3
let edges[8] = tnext
let spacing_err_ps = 0
let j = 0
while j lt 8
  let gap = abs(edges[j+1] - edges[j] - period/8)*1e12
  if gap gt spacing_err_ps
    let spacing_err_ps = gap
  end
  let j = j + 1
end
let delay_ps = (tr0 - tin)*1e12
meas tran ohi max v(o0p) from=3n to=5n
meas tran olo min v(o0p) from=3n to=5n
let swing_v = ohi - olo
meas tran iavg avg i(vgate) from=3n to=5n
let current_ma = (iavg + 50u)*1e3
meas tran supply avg v(vcc) from=3n to=5n
let power_mw = current_ma*supply
print delay_ps swing_v spacing_err_ps current_ma power_mw

* STOP AND START
* Every crossing of every output is listed, so a runt shows as a short interval.
linearize do0 do1 do2 do3
let first = 4000
let min_pulse_pct = 100
let s = do0 gt 0
let nn = length(s)
let e = s[first,nn-1] - s[first-1,nn-2]
let nc = mean(abs(e))*(nn-first)
let times = vector(nc)
let j = 1
while j le nc
  meas tran tc when do0=0 cross=$&j td=2n
  let times[j-1] = tc
  let j = j + 1
end
let j = 1
let stops0 = 0
while j lt nc
  let width = 100*(times[j] - times[j-1])/312.5p
  if width lt min_pulse_pct
    let min_pulse_pct = width
  end
  if width gt 150
    let stop0 = times[j-1]
    let start0 = times[j]
    let stops0 = stops0 + 1
  end
  let j = j + 1
end
let s = do1 gt 0
let nn = length(s)
let e = s[first,nn-1] - s[first-1,nn-2]
let nc = mean(abs(e))*(nn-first)
let times = vector(nc)
let j = 1
while j le nc
  meas tran tc when do1=0 cross=$&j td=2n
  let times[j-1] = tc
  let j = j + 1
end
let j = 1
let stops1 = 0
while j lt nc
  let width = 100*(times[j] - times[j-1])/312.5p
  if width lt min_pulse_pct
    let min_pulse_pct = width
  end
  if width gt 150
    let stop1 = times[j-1]
    let start1 = times[j]
    let stops1 = stops1 + 1
  end
  let j = j + 1
end
let s = do2 gt 0
let nn = length(s)
let e = s[first,nn-1] - s[first-1,nn-2]
let nc = mean(abs(e))*(nn-first)
let times = vector(nc)
let j = 1
while j le nc
  meas tran tc when do2=0 cross=$&j td=2n
  let times[j-1] = tc
  let j = j + 1
end
let j = 1
let stops2 = 0
while j lt nc
  let width = 100*(times[j] - times[j-1])/312.5p
  if width lt min_pulse_pct
    let min_pulse_pct = width
  end
  if width gt 150
    let stop2 = times[j-1]
    let start2 = times[j]
    let stops2 = stops2 + 1
  end
  let j = j + 1
end
let s = do3 gt 0
let nn = length(s)
let e = s[first,nn-1] - s[first-1,nn-2]
let nc = mean(abs(e))*(nn-first)
let times = vector(nc)
let j = 1
while j le nc
  meas tran tc when do3=0 cross=$&j td=2n
  let times[j-1] = tc
  let j = j + 1
end
let j = 1
let stops3 = 0
while j lt nc
  let width = 100*(times[j] - times[j-1])/312.5p
  if width lt min_pulse_pct
    let min_pulse_pct = width
  end
  if width gt 150
    let stop3 = times[j-1]
    let start3 = times[j]
    let stops3 = stops3 + 1
  end
  let j = j + 1
end
let stop_lag1_ps = (stop1 - stop0)*1e12
let start_lag1_ps = (start1 - start0)*1e12
let stop_lag2_ps = (stop2 - stop0)*1e12
let start_lag2_ps = (start2 - start0)*1e12
let stop_lag3_ps = (stop3 - stop0)*1e12
let start_lag3_ps = (start3 - start0)*1e12
let stop_count = stops0 + stops1 + stops2 + stops3
print min_pulse_pct stop_count stop_lag1_ps stop_lag2_ps stop_lag3_ps start_lag1_ps start_lag2_ps start_lag3_ps
.endc
.end
