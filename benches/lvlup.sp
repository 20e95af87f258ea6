lvlup bench
vdd vdd 0 {vdd}
vcc vcc 0 {vcc}

* 100 MHz reference through 50 ohm with 50 ps edges
vin src 0 dc 0 pulse(0 {vdd} 2n 50p 50p 4.95n 10n)
rin src in 50

xdut vdd vcc 0 in out outb lvlup
cout out 0 30f
coutb outb 0 10f

.control
set num_threads=1
option method=trap

* STATIC CURRENT
op
let vdd_v = v(vdd)
let vcc_v = v(vcc)
let half_vdd = vdd_v/2
let half_vcc = vcc_v/2
set half_vdd = "$&half_vdd"
set half_vcc = "$&half_vcc"
let iq_low_na = (-i(vdd) - i(vcc))*1e9
let pq_low_nw = (-i(vdd)*vdd_v - i(vcc)*vcc_v)*1e9
let out_low_v = v(out)
print iq_low_na pq_low_nw out_low_v
alter vin dc = $&vdd_v
op
let iq_high_na = (-i(vdd) - i(vcc))*1e9
let pq_high_nw = (-i(vdd)*op1.vdd_v - i(vcc)*op1.vcc_v)*1e9
let out_high_v = v(out)
print iq_high_na pq_high_nw out_high_v
alter vin dc = 0

* DELAY AND DUTY AT 100 MHZ
* Edges are taken in the third period, so the latch starts from its settled state.
tran 2p 42n
meas tran t_in_rise when v(in)=$half_vdd rise=3
meas tran t_in_fall when v(in)=$half_vdd fall=3
meas tran t_out_rise when v(out)=$half_vcc rise=3
meas tran t_out_fall when v(out)=$half_vcc fall=3
meas tran t_outb_fall when v(outb)=$half_vcc fall=3
meas tran t_outb_rise when v(outb)=$half_vcc rise=3
let delay_rise_ps = (t_out_rise - t_in_rise)*1e12
let delay_fall_ps = (t_out_fall - t_in_fall)*1e12
let delayb_fall_ps = (t_outb_fall - t_in_rise)*1e12
let delayb_rise_ps = (t_outb_rise - t_in_fall)*1e12
* duty error is printed as a magnitude, and its sign as the skew of the falling edge
let duty_skew_ps = delay_fall_ps - delay_rise_ps
let duty_err_pct = 100*abs(duty_skew_ps)*1e-12/10n
print delay_rise_ps delay_fall_ps delayb_rise_ps delayb_fall_ps duty_err_pct duty_skew_ps

* slew of out, 20 to 80%
let v20 = 0.2*op1.vcc_v
let v80 = 0.8*op1.vcc_v
meas tran t_r20 when v(out)=$&v20 rise=3
meas tran t_r80 when v(out)=$&v80 rise=3
meas tran t_f80 when v(out)=$&v80 fall=3
meas tran t_f20 when v(out)=$&v20 fall=3
let out_rise_ps = (t_r80 - t_r20)*1e12
let out_fall_ps = (t_f20 - t_f80)*1e12
print out_rise_ps out_fall_ps

* input capacitance, from the charge drawn through the source on a rising edge
meas tran q_in integ i(vin) from=21.9n to=24n
let cin_ff = -q_in/op1.vdd_v*1e15
print cin_ff

* dynamic power over two periods
meas tran q_vdd integ i(vdd) from=20n to=40n
meas tran q_vcc integ i(vcc) from=20n to=40n
let pdyn_uw = -(q_vdd*op1.vdd_v + q_vcc*op1.vcc_v)/20n*1e6
print pdyn_uw
.endc
.end
