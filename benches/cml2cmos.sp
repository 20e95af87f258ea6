cml2cmos block bench

vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
vmcc vcc vccd 0
vmdd vdd vddd 0
ibias vcc ib dc 50u

* CML SOURCE
* 200 MHz, 0.3 V swing below vcc with 25 ps edges, behind a CML load of 1.5 k.
.param freq=200e6 swing=0.3 redge=25p
vsp sp 0 pulse({vcc-swing} {vcc} 1n {redge} {redge} {0.5/freq-redge} {1/freq})
vsn sn 0 pulse({vcc} {vcc-swing} 1n {redge} {redge} {0.5/freq-redge} {1/freq})
rsp sp inp 1.5k
rsn sn inn 1.5k
cip inp 0 5f
cin inn 0 5f

xdut vccd vddd 0 ib inp inn out cml2cmos

* LOAD
* One pfd input and its wire.
xln outb out 0 0 sg13_lv_nmos w=0.74u l=0.13u
xlp outb out vdd vdd sg13_lv_pmos w=1.12u l=0.13u
cl out 0 5f

.control
set num_threads=1
option method=trap
tran 2p 26n 0
let vid = v(inp)-v(inn)
let vhalf = mean(v(vdd))/2
let vsupply = mean(v(vcc))
let vlogic = mean(v(vdd))
meas tran tin_r when vid=0 rise=4
meas tran tin_f when vid=0 fall=4
meas tran tin_r2 when vid=0 rise=5
meas tran tout_r when v(out)=$&vhalf rise=4
meas tran tout_f when v(out)=$&vhalf fall=4
meas tran tout_r2 when v(out)=$&vhalf rise=5
meas tran icc avg i(vmcc) from=$&tin_r to=$&tin_r2
meas tran idd avg i(vmdd) from=$&tin_r to=$&tin_r2
let delay_rise_ps = (tout_r-tin_r)*1e12
let delay_fall_ps = (tout_f-tin_f)*1e12
let delay_ps = (delay_rise_ps+delay_fall_ps)/2
let duty_pct = 100*(tout_f-tout_r)/(tout_r2-tout_r)
let icc_ua = icc*1e6
let idd_ua = idd*1e6
let power_mw = (icc*vsupply+idd*vlogic)*1e3
print delay_rise_ps delay_fall_ps delay_ps duty_pct icc_ua idd_ua power_mw
.endc
.end
