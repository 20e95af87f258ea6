spine_load bench: four phases at 3.2 GHz into the spine with sixteen loaded taps
.include benches/lane_load.spice

* SUPPLIES
vcc vcc 0 {vcc}
vspine vcc vccspine 0
ibspine vcc ib 50u

* PHASES WITH THE GATE OUTPUT IMPEDANCE
* Each phase starts from balance, so that no pair warms unevenly at the operating point.
vs0p s0p 0 sin(2.335 0.165 3.2g 0.0p 0 0)
xrs0p s0p i0p 0 rppd w=1u l=5.54u
vs0n s0n 0 sin(2.335 0.165 3.2g 0.0p 0 180)
xrs0n s0n i0n 0 rppd w=1u l=5.54u
vs1p s1p 0 sin(2.335 0.165 3.2g 39.0625p 0 0)
xrs1p s1p i1p 0 rppd w=1u l=5.54u
vs1n s1n 0 sin(2.335 0.165 3.2g 39.0625p 0 180)
xrs1n s1n i1n 0 rppd w=1u l=5.54u
vs2p s2p 0 sin(2.335 0.165 3.2g 78.125p 0 0)
xrs2p s2p i2p 0 rppd w=1u l=5.54u
vs2n s2n 0 sin(2.335 0.165 3.2g 78.125p 0 180)
xrs2n s2n i2n 0 rppd w=1u l=5.54u
vs3p s3p 0 sin(2.335 0.165 3.2g 117.1875p 0 0)
xrs3p s3p i3p 0 rppd w=1u l=5.54u
vs3n s3n 0 sin(2.335 0.165 3.2g 117.1875p 0 180)
xrs3n s3n i3n 0 rppd w=1u l=5.54u

* SPINE AND LANE SAMPLER LOADS
xdut vccspine 0 ib i0p i0n i1p i1n i2p i2n i3p i3n t0_0p t0_0n t0_1p t0_1n t0_2p t0_2n t0_3p t0_3n t1_0p t1_0n t1_1p t1_1n t1_2p t1_2n t1_3p t1_3n t2_0p t2_0n t2_1p t2_1n t2_2p t2_2n t2_3p t2_3n t3_0p t3_0n t3_1p t3_1n t3_2p t3_2n t3_3p t3_3n spine
xload00 vcc 0 t0_0p t0_0n lane_load
xload01 vcc 0 t0_1p t0_1n lane_load
xload02 vcc 0 t0_2p t0_2n lane_load
xload03 vcc 0 t0_3p t0_3n lane_load
xload10 vcc 0 t1_0p t1_0n lane_load
xload11 vcc 0 t1_1p t1_1n lane_load
xload12 vcc 0 t1_2p t1_2n lane_load
xload13 vcc 0 t1_3p t1_3n lane_load
xload20 vcc 0 t2_0p t2_0n lane_load
xload21 vcc 0 t2_1p t2_1n lane_load
xload22 vcc 0 t2_2p t2_2n lane_load
xload23 vcc 0 t2_3p t2_3n lane_load
xload30 vcc 0 t3_0p t3_0n lane_load
xload31 vcc 0 t3_1p t3_1n lane_load
xload32 vcc 0 t3_2p t3_2n lane_load
xload33 vcc 0 t3_3p t3_3n lane_load

.control
set num_threads=1
tran 0.5p 5n 0 0.5p
let period = 312.5p

* INPUT EDGE AND FARTHEST TAP
let di0 = v(i0p)-v(i0n)
meas tran tin when di0=0 rise=1 td=3n

* SPACING AT EACH TAP
let spacing_err_ps = 0
let tap_swing_v = 1
let d00 = v(t0_0p)-v(t0_0n)
let d01 = v(t0_1p)-v(t0_1n)
let d02 = v(t0_2p)-v(t0_2n)
let d03 = v(t0_3p)-v(t0_3n)
meas tran r00 when d00=0 rise=1 td=$&tin
meas tran r01 when d01=0 rise=1 td=$&r00
meas tran r02 when d02=0 rise=1 td=$&r00
meas tran r03 when d03=0 rise=1 td=$&r00
meas tran f00 when d00=0 fall=1 td=$&r00
meas tran f01 when d01=0 fall=1 td=$&r00
meas tran f02 when d02=0 fall=1 td=$&r00
meas tran f03 when d03=0 fall=1 td=$&r00
meas tran n00 when d00=0 rise=1 td=$&f00
let edges = vector(9)
let edges[0] = r00
let edges[4] = f00
let edges[1] = r01
let edges[5] = f01
let edges[2] = r02
let edges[6] = f02
let edges[3] = r03
let edges[7] = f03
let edges[8] = n00
let j = 0
while j lt 8
  let gap = abs(edges[j+1] - edges[j] - period/8)*1e12
  if gap gt spacing_err_ps
    let spacing_err_ps = gap
  end
  let j = j + 1
end
meas tran hi00 max v(t0_0p) from=3n to=5n
meas tran lo00 min v(t0_0p) from=3n to=5n
if hi00 - lo00 lt tap_swing_v
  let tap_swing_v = hi00 - lo00
end
meas tran hi01 max v(t0_1p) from=3n to=5n
meas tran lo01 min v(t0_1p) from=3n to=5n
if hi01 - lo01 lt tap_swing_v
  let tap_swing_v = hi01 - lo01
end
meas tran hi02 max v(t0_2p) from=3n to=5n
meas tran lo02 min v(t0_2p) from=3n to=5n
if hi02 - lo02 lt tap_swing_v
  let tap_swing_v = hi02 - lo02
end
meas tran hi03 max v(t0_3p) from=3n to=5n
meas tran lo03 min v(t0_3p) from=3n to=5n
if hi03 - lo03 lt tap_swing_v
  let tap_swing_v = hi03 - lo03
end
let d10 = v(t1_0p)-v(t1_0n)
let d11 = v(t1_1p)-v(t1_1n)
let d12 = v(t1_2p)-v(t1_2n)
let d13 = v(t1_3p)-v(t1_3n)
meas tran r10 when d10=0 rise=1 td=$&tin
meas tran r11 when d11=0 rise=1 td=$&r10
meas tran r12 when d12=0 rise=1 td=$&r10
meas tran r13 when d13=0 rise=1 td=$&r10
meas tran f10 when d10=0 fall=1 td=$&r10
meas tran f11 when d11=0 fall=1 td=$&r10
meas tran f12 when d12=0 fall=1 td=$&r10
meas tran f13 when d13=0 fall=1 td=$&r10
meas tran n10 when d10=0 rise=1 td=$&f10
let edges = vector(9)
let edges[0] = r10
let edges[4] = f10
let edges[1] = r11
let edges[5] = f11
let edges[2] = r12
let edges[6] = f12
let edges[3] = r13
let edges[7] = f13
let edges[8] = n10
let j = 0
while j lt 8
  let gap = abs(edges[j+1] - edges[j] - period/8)*1e12
  if gap gt spacing_err_ps
    let spacing_err_ps = gap
  end
  let j = j + 1
end
meas tran hi10 max v(t1_0p) from=3n to=5n
meas tran lo10 min v(t1_0p) from=3n to=5n
if hi10 - lo10 lt tap_swing_v
  let tap_swing_v = hi10 - lo10
end
meas tran hi11 max v(t1_1p) from=3n to=5n
meas tran lo11 min v(t1_1p) from=3n to=5n
if hi11 - lo11 lt tap_swing_v
  let tap_swing_v = hi11 - lo11
end
meas tran hi12 max v(t1_2p) from=3n to=5n
meas tran lo12 min v(t1_2p) from=3n to=5n
if hi12 - lo12 lt tap_swing_v
  let tap_swing_v = hi12 - lo12
end
meas tran hi13 max v(t1_3p) from=3n to=5n
meas tran lo13 min v(t1_3p) from=3n to=5n
if hi13 - lo13 lt tap_swing_v
  let tap_swing_v = hi13 - lo13
end
let d20 = v(t2_0p)-v(t2_0n)
let d21 = v(t2_1p)-v(t2_1n)
let d22 = v(t2_2p)-v(t2_2n)
let d23 = v(t2_3p)-v(t2_3n)
meas tran r20 when d20=0 rise=1 td=$&tin
meas tran r21 when d21=0 rise=1 td=$&r20
meas tran r22 when d22=0 rise=1 td=$&r20
meas tran r23 when d23=0 rise=1 td=$&r20
meas tran f20 when d20=0 fall=1 td=$&r20
meas tran f21 when d21=0 fall=1 td=$&r20
meas tran f22 when d22=0 fall=1 td=$&r20
meas tran f23 when d23=0 fall=1 td=$&r20
meas tran n20 when d20=0 rise=1 td=$&f20
let edges = vector(9)
let edges[0] = r20
let edges[4] = f20
let edges[1] = r21
let edges[5] = f21
let edges[2] = r22
let edges[6] = f22
let edges[3] = r23
let edges[7] = f23
let edges[8] = n20
let j = 0
while j lt 8
  let gap = abs(edges[j+1] - edges[j] - period/8)*1e12
  if gap gt spacing_err_ps
    let spacing_err_ps = gap
  end
  let j = j + 1
end
meas tran hi20 max v(t2_0p) from=3n to=5n
meas tran lo20 min v(t2_0p) from=3n to=5n
if hi20 - lo20 lt tap_swing_v
  let tap_swing_v = hi20 - lo20
end
meas tran hi21 max v(t2_1p) from=3n to=5n
meas tran lo21 min v(t2_1p) from=3n to=5n
if hi21 - lo21 lt tap_swing_v
  let tap_swing_v = hi21 - lo21
end
meas tran hi22 max v(t2_2p) from=3n to=5n
meas tran lo22 min v(t2_2p) from=3n to=5n
if hi22 - lo22 lt tap_swing_v
  let tap_swing_v = hi22 - lo22
end
meas tran hi23 max v(t2_3p) from=3n to=5n
meas tran lo23 min v(t2_3p) from=3n to=5n
if hi23 - lo23 lt tap_swing_v
  let tap_swing_v = hi23 - lo23
end
let d30 = v(t3_0p)-v(t3_0n)
let d31 = v(t3_1p)-v(t3_1n)
let d32 = v(t3_2p)-v(t3_2n)
let d33 = v(t3_3p)-v(t3_3n)
meas tran r30 when d30=0 rise=1 td=$&tin
meas tran r31 when d31=0 rise=1 td=$&r30
meas tran r32 when d32=0 rise=1 td=$&r30
meas tran r33 when d33=0 rise=1 td=$&r30
meas tran f30 when d30=0 fall=1 td=$&r30
meas tran f31 when d31=0 fall=1 td=$&r30
meas tran f32 when d32=0 fall=1 td=$&r30
meas tran f33 when d33=0 fall=1 td=$&r30
meas tran n30 when d30=0 rise=1 td=$&f30
let edges = vector(9)
let edges[0] = r30
let edges[4] = f30
let edges[1] = r31
let edges[5] = f31
let edges[2] = r32
let edges[6] = f32
let edges[3] = r33
let edges[7] = f33
let edges[8] = n30
let j = 0
while j lt 8
  let gap = abs(edges[j+1] - edges[j] - period/8)*1e12
  if gap gt spacing_err_ps
    let spacing_err_ps = gap
  end
  let j = j + 1
end
meas tran hi30 max v(t3_0p) from=3n to=5n
meas tran lo30 min v(t3_0p) from=3n to=5n
if hi30 - lo30 lt tap_swing_v
  let tap_swing_v = hi30 - lo30
end
meas tran hi31 max v(t3_1p) from=3n to=5n
meas tran lo31 min v(t3_1p) from=3n to=5n
if hi31 - lo31 lt tap_swing_v
  let tap_swing_v = hi31 - lo31
end
meas tran hi32 max v(t3_2p) from=3n to=5n
meas tran lo32 min v(t3_2p) from=3n to=5n
if hi32 - lo32 lt tap_swing_v
  let tap_swing_v = hi32 - lo32
end
meas tran hi33 max v(t3_3p) from=3n to=5n
meas tran lo33 min v(t3_3p) from=3n to=5n
if hi33 - lo33 lt tap_swing_v
  let tap_swing_v = hi33 - lo33
end

let delay_far_ps = (r00 - tin)*1e12
let delay_near_ps = (r10 - tin)*1e12
meas tran iavg avg i(vspine) from=3n to=5n
let current_ma = (iavg + 50u)*1e3
meas tran supply avg v(vcc) from=3n to=5n
let power_mw = current_ma*supply
print spacing_err_ps tap_swing_v delay_far_ps delay_near_ps current_ma power_mw
.endc
.end
