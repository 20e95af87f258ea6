lvlup bench
vdd vdd 0 {vdd}
vcc vcc 0 {vcc}

* 100 MHz reference through 50 ohm with 50 ps edges
vin src 0 dc 0 pulse(0 {vdd} 2n 50p 50p 4.95n 10n)
rin src inr 50
vcin inr in 0

xdut vdd vcc 0 in out outb lvlup
xcw_outb outb 0 cparasitic c=5f

* SAMPLER LOAD
* out drives a sampler's clock pin (about 68 fF at tt), with the sampler's
* inputs held at the isolation buffer's common mode. The loads have their own
* supplies, so the currents below are the level shifter's alone.
vccs vccs 0 {vcc}
vdds vdds 0 {vdd}
iib vccs ib 50u
vinp inp 0 {vcc-0.175}
vinn inn 0 {vcc-0.175}
xsampler vccs vdds 0 ib out inp inn outp outn ssok sampler
cssok ssok 0 5f

* REPLICA PATH
* A second shifter, fed from the same source through its own 50 ohm, drives
* the reference replica as rclk does in the core, so the skew between the two
* clocks is seen here.
vccr vccr 0 {vcc}
vddr vddr 0 {vdd}
rrep src inrep 50
xrep vddr vccr 0 inrep rclk rclkb lvlup
xrefrep vccr 0 rclk refcp refcn ibo refrep
xcw_rclkb rclkb 0 cparasitic c=5f
xcw_ibo ibo 0 cparasitic c=5f

* STATIC CURRENT
* An unloaded copy gives the static current, which the sampler's own leakage
* into out would otherwise blur.
vddq vddq 0 {vdd}
vccq vccq 0 {vcc}
rq src inq 50
xidle vddq vccq 0 inq outq outqb lvlup
xcw_outq outq 0 cparasitic c=5f
xcw_outqb outqb 0 cparasitic c=5f

.control
set num_threads=1
option method=trap

* OPERATING POINT
* The operating point with in high fails in the sampler's boost circuit, so
* the static figures are read late in each half period of the transient.
op
let vdd_v = v(vdd)
let vcc_v = v(vcc)
let half_vdd = vdd_v/2
let half_vcc = vcc_v/2
set half_vdd = "$&half_vdd"
set half_vcc = "$&half_vcc"

* EDGES AT 100 MHZ
* Edges are taken in the third period, so the latch starts from its settled
* state. A measure that misses keeps the -1 set here, and no figure that
* depends on it is printed.
tran 2p 42n
let v10 = 0.1*op1.vcc_v
let v90 = 0.9*op1.vcc_v
let t_in_rise = -1
let t_in_fall = -1
let t_out_rise = -1
let t_out_fall = -1
let t_outb_fall = -1
let t_outb_rise = -1
let t_rclk_rise = -1
let t_rclk_fall = -1
let t_r10 = -1
let t_r90 = -1
let t_f90 = -1
let t_f10 = -1
meas tran t_in_rise when v(in)=$half_vdd rise=3
meas tran t_in_fall when v(in)=$half_vdd fall=3
meas tran t_out_rise when v(out)=$half_vcc rise=3
meas tran t_out_fall when v(out)=$half_vcc fall=3
meas tran t_outb_fall when v(outb)=$half_vcc fall=3
meas tran t_outb_rise when v(outb)=$half_vcc rise=3
meas tran t_rclk_rise when v(rclk)=$half_vcc rise=3
meas tran t_rclk_fall when v(rclk)=$half_vcc fall=3
meas tran t_r10 when v(out)=$&v10 rise=3
meas tran t_r90 when v(out)=$&v90 rise=3
meas tran t_f90 when v(out)=$&v90 fall=3
meas tran t_f10 when v(out)=$&v10 fall=3

* DELAY AND DUTY
if t_in_rise > 0 & t_in_fall > 0 & t_out_rise > t_in_rise & t_out_fall > t_in_fall
  let delay_rise_ps = (t_out_rise - t_in_rise)*1e12
  let delay_fall_ps = (t_out_fall - t_in_fall)*1e12
  * duty error is printed as a magnitude, and its sign as the skew of the falling edge
  let duty_skew_ps = delay_fall_ps - delay_rise_ps
  let duty_err_pct = 100*abs(duty_skew_ps)*1e-12/10n
  print delay_rise_ps delay_fall_ps duty_err_pct duty_skew_ps
else
  echo "lvlup: an edge of out was not found"
end
if t_outb_fall > t_in_rise & t_outb_rise > t_in_fall & t_in_rise > 0
  let delayb_fall_ps = (t_outb_fall - t_in_rise)*1e12
  let delayb_rise_ps = (t_outb_rise - t_in_fall)*1e12
  print delayb_rise_ps delayb_fall_ps
else
  echo "lvlup: an edge of outb was not found"
end

* skew of the replica's clock behind the sampler's
if t_rclk_rise > 0 & t_rclk_fall > 0 & t_out_rise > 0 & t_out_fall > 0
  let rep_skew_rise_ps = (t_rclk_rise - t_out_rise)*1e12
  let rep_skew_fall_ps = (t_rclk_fall - t_out_fall)*1e12
  print rep_skew_rise_ps rep_skew_fall_ps
else
  echo "lvlup: an edge of the replica clock was not found"
end

* EDGES OF OUT, 10 TO 90%
if t_r10 > 0 & t_r90 > t_r10 & t_f90 > 0 & t_f10 > t_f90
  let rise_ps = (t_r90 - t_r10)*1e12
  let fall_ps = (t_f10 - t_f90)*1e12
  print rise_ps fall_ps
else
  echo "lvlup: out did not swing from 10 to 90%"
end

* STATIC CURRENT AND LEVELS
* in has been low for 4 ns at 31 ns and high for 4 ns at 36 ns.
meas tran i_vdd_low avg i(vddq) from=31n to=31.9n
meas tran i_vcc_low avg i(vccq) from=31n to=31.9n
meas tran i_vdd_high avg i(vddq) from=36n to=36.9n
meas tran i_vcc_high avg i(vccq) from=36n to=36.9n
meas tran out_low_v find v(out) at=31.9n
meas tran out_high_v find v(out) at=36.9n
let iq_low_na = -(i_vdd_low + i_vcc_low)*1e9
let pq_low_nw = -(i_vdd_low*op1.vdd_v + i_vcc_low*op1.vcc_v)*1e9
let iq_high_na = -(i_vdd_high + i_vcc_high)*1e9
let pq_high_nw = -(i_vdd_high*op1.vdd_v + i_vcc_high*op1.vcc_v)*1e9
print iq_low_na pq_low_nw out_low_v iq_high_na pq_high_nw out_high_v

* input capacitance, from the charge drawn through the source on a rising edge
meas tran q_in integ i(vcin) from=21.9n to=24n
let cin_ff = q_in/op1.vdd_v*1e15
print cin_ff

* dynamic power over two periods
meas tran q_vdd integ i(vdd) from=20n to=40n
meas tran q_vcc integ i(vcc) from=20n to=40n
let pdyn_uw = -(q_vdd*op1.vdd_v + q_vcc*op1.vcc_v)/20n*1e6
print pdyn_uw
.endc
.end
