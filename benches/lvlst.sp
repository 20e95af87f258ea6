lvlst bench
vdd vdd 0 {vdd}
vcc vcc 0 {vcc}

* 1 MHz control edge through 1 kohm with 1 ns edges
vin src 0 dc 0 pulse(0 {vdd} 20n 1n 1n 480n 1u)
rin src in 1k

xdut vdd vcc 0 in out outb lvlst
cout out 0 20f
coutb outb 0 20f

.control
set num_threads=1
option method=trap

* STATIC LEVELS
op
let vcc_v = v(vcc)
let vdd_v = v(vdd)
let out_low_v = v(out)
let outb_high_v = v(outb)
let iq_low_na = (-i(vdd) - i(vcc))*1e9
print out_low_v outb_high_v iq_low_na
alter vin dc = $&vdd_v
op
let out_high_v = v(out)
let outb_low_v = v(outb)
let iq_high_na = (-i(vdd) - i(vcc))*1e9
print out_high_v outb_low_v iq_high_na
alter vin dc = 0

* DELAY
tran 10p 1.1u
let half_vdd = op1.vdd_v/2
let half_vcc = op1.vcc_v/2
meas tran t_in_rise when v(in)=$&half_vdd rise=1
meas tran t_in_fall when v(in)=$&half_vdd fall=1
meas tran t_out_rise when v(out)=$&half_vcc rise=1
meas tran t_out_fall when v(out)=$&half_vcc fall=1
let delay_rise_ns = (t_out_rise - t_in_rise)*1e9
let delay_fall_ns = (t_out_fall - t_in_fall)*1e9
print delay_rise_ns delay_fall_ns
.endc
.end
