sstx bench: gm per code, clamp, leakage and charge per pulse into the loop filter

* SUPPLIES AND BIAS
vcc vcc 0 {vcc}
vblk vcc vccblk 0
iib vcc ib 50u

* INPUT
* The sampler's output followers have about 3 k of output resistance.
vcm cm 0 dc 1.74
vdif dif 0 dc 0
bip sp 0 v=v(cm)+v(dif)/2
bin sn 0 v=v(cm)-v(dif)/2
xrsp sp inp 0 rppd w=0.5u l=5.8u
xrsn sn inn 0 rppd w=0.5u l=5.8u

* CONTROLS
* Codes and enable are 2.5 V levels, set from bench sources between runs.
vg0 g0 0 dc 0
vg1 g1 0 dc 1
vg2 g2 0 dc 0
vg3 g3 0 dc 0
ven en 0 dc 1
vpul pul 0 dc 1
bg0 g0x 0 v=v(vcc)*v(g0)
bg1 g1x 0 v=v(vcc)*v(g1)
bg2 g2x 0 v=v(vcc)*v(g2)
bg3 g3x 0 v=v(vcc)*v(g3)
ben enx 0 v=v(vcc)*v(en)
bpul pulx 0 v=v(vcc)*v(pul)
rg0 g0x gb0 1k
rg1 g1x gb1 1k
rg2 g2x gb2 1k
rg3 g3x gb3 1k
ren enx enb 1k
rpul pulx pulse 200

* TRANSCONDUCTOR
* Held at a fixed vtune for the current runs.
xdut vccblk 0 ib gb0 gb1 gb2 gb3 inp inn enb pulse vt sstx
vvt vt 0 dc 1.25

* RPPD PROBE
* R1's own geometry, read at the corner to give gm times R1.
xrprobe rp 0 0 rppd w=0.5u l=7.7u
vrp rp 0 dc 1

* PULSED RUN INTO THE LOOP FILTER
vcc2 vcc2 0 {vcc}
iib2 vcc2 ib2 50u
vdif2 dif2 0 dc 0.05
bip2 sp2 0 v=v(cm)+v(dif2)/2
bin2 sn2 0 v=v(cm)-v(dif2)/2
xrsp2 sp2 inp2 0 rppd w=0.5u l=5.8u
xrsn2 sn2 inn2 0 rppd w=0.5u l=5.8u
vtrain train 0 pulse(0 2.5 5n 50p 50p 1.2n 10n)
rtrain train pulse2 200
vh2 hi2 0 dc 2.5
vl2 lo2 0 dc 0
xpul vcc2 0 ib2 hi2 hi2 lo2 lo2 inp2 inn2 hi2 pulse2 vto sstx
vimeas vto vtf 0
xr1 vtf lfm 0 rppd w=0.5u l=7.7u                            ; R1 4 k
xc1 lfm 0 cap_cmim w=154.9u l=154.9u                        ; C1 36 pF
xc2 vtf 0 cap_cmim w=34.64u l=34.64u                        ; C2 1.8 pF
.ic v(vtf)=1.25 v(lfm)=1.25

.options method=trap reltol=1e-4

.control
set num_threads=1
set noaskquit

* GM PER CODE
* Each op makes a new plot, so values carried between codes are strings.
let code = 0
set step_min = 1e3
set step_max = -1e3
set gm_last = 0
while code < 16
  let b0 = code % 2
  let b1 = floor(code/2) % 2
  let b2 = floor(code/4) % 2
  let b3 = floor(code/8)
  alter vg0 dc=b0
  alter vg1 dc=b1
  alter vg2 dc=b2
  alter vg3 dc=b3
  alter vdif dc=0.02
  op
  let x = i(vvt)
  set ipos = "$&x"
  alter vdif dc=-0.02
  op
  let gm = ($ipos - i(vvt))/0.04*1e6
  set c = "$&code"
  echo "gm_code{$c}_us = $&gm"
  if code > 0
    let step = (gm/$gm_last - 1)*100
    if step < $step_min
      set step_min = "$&step"
    end
    if step > $step_max
      set step_max = "$&step"
    end
  end
  set gm_last = "$&gm"
  let code = code + 1
end
echo "gm_step_min_pct = $step_min"
echo "gm_step_max_pct = $step_max"

* SWITCH ON-RESISTANCE
* The g0 switch against the g0 segment, each read against the g1 segment.
alter vg0 dc=0
alter vg1 dc=0
alter vg2 dc=0
alter vg3 dc=0
alter vdif dc=0.02
op
let x = (v(xdut.a3) - v(xdut.a4))/(v(xdut.a2) - v(xdut.a3))
set segment_ratio = "$&x"
alter vg0 dc=1
op
let x = 100*(v(xdut.a3) - v(xdut.a4))/(v(xdut.a2) - v(xdut.a3))/$segment_ratio
echo "switch_ron_pct = $&x"

* CLAMP AND OFFSET AT CODE 3
alter vg0 dc=1
alter vg1 dc=1
alter vg2 dc=0
alter vg3 dc=0
alter vdif dc=0.6
op
let x = i(vvt)*1e6
echo "clamp_ua_pos = $&x"
alter vdif dc=-0.6
op
let x = i(vvt)*1e6
echo "clamp_ua_neg = $&x"
alter vdif dc=0
op
let x = i(vvt)*1e9
echo "offset_na = $&x"
let x = i(vblk)*1e6 + 50
echo "current_ua = $&x"
let x = x*v(vcc)*1e-3
echo "power_mw = $&x"
echo "dump_v = $&v(xdut.dump)"

* CLAMP AT THE VTUNE ENDS, TOP CODE
alter vg2 dc=1
alter vg3 dc=1
alter vdif dc=0.6
alter vvt dc=0.6
op
let x = i(vvt)*1e6
echo "clamp_ua_pos_0v6 = $&x"
alter vvt dc=1.9
op
let x = i(vvt)*1e6
echo "clamp_ua_pos_1v9 = $&x"
alter vdif dc=-0.6
op
let x = i(vvt)*1e6
echo "clamp_ua_neg_1v9 = $&x"
alter vvt dc=0.6
op
let x = i(vvt)*1e6
echo "clamp_ua_neg_0v6 = $&x"

* LEAKAGE OUTSIDE THE PULSE
alter vpul dc=0
set leaks = ""
foreach d 0.6 -0.6
  alter vdif dc=$d
  foreach vt 0.6 1.25 1.9
    alter vvt dc=$vt
    op
    let x = abs(i(vvt))*1e9
    set leaks = "$leaks $&x"
  end
end
let worst = 0
foreach l $leaks
  if $l > worst
    let worst = $l
  end
end
echo "leak_na = $&worst"

* DISABLED, PULSE HIGH
alter vpul dc=1
alter ven dc=0
alter vvt dc=1.25
op
let x = abs(i(vvt))*1e9
echo "leak_na_disabled = $&x"

* GM TIMES R1 AT CODE 3
* ib is made a bandgap voltage over rppd, as the bias block delivers it.
let r1 = 1/abs(i(vrp))
set r1_ohm = "$&r1"
let ibias = 1.2/(6*$r1_ohm)
alter iib dc=$&ibias
alter vpul dc=1
alter ven dc=1
alter vvt dc=1.25
alter vg0 dc=1
alter vg1 dc=1
alter vg2 dc=0
alter vg3 dc=0
alter vdif dc=0.02
op
let x = i(vvt)
set ipos = "$&x"
alter vdif dc=-0.02
op
let gm = ($ipos - i(vvt))/0.04
let gmr1 = gm*$r1_ohm
let r1_kohm = $r1_ohm/1000
let gm_us = gm*1e6
echo "r1_kohm = $&r1_kohm"
echo "gm_us_code3_rbias = $&gm_us"
echo "gm_r1_code3 = $&gmr1"
alter iib dc=50u

* CHARGE PER PULSE, CODE 3
tran 5p 46n
meas tran q1 integ i(vimeas) from=14n to=24n
meas tran q2 integ i(vimeas) from=34n to=44n
meas tran pw trig v(pulse2) val=1.25 rise=2 targ v(pulse2) val=1.25 fall=2
let q_fc = q2*1e15
let pw_ns = pw*1e9
set q50 = "$&q2"
set pwid = "$&pw"
echo "pulse_ns_applied = $&pw_ns"
echo "charge_fc_50mv = $&q_fc"

alter vdif2 dc=0
tran 5p 46n
meas tran q0 integ i(vimeas) from=34n to=44n
let q_fc = q0*1e15
echo "charge_fc_0mv = $&q_fc"
let gm_pulse = ($q50 - q0)/($pwid*0.05)*1e6
echo "gm_us_pulsed = $&gm_pulse"
.endc

.end
