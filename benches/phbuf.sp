phbuf bench: one phase buffer at 3.2 GHz, gate input on out, lane sampler pair on aux
.include benches/lane_load.spice

* SUPPLIES
vcc vcc 0 {vcc}
vbuf vcc vccbuf 0
ibias vcc ib 50u

* RING PHASE THROUGH A RING LOAD IMPEDANCE
vsp sp 0 dc 2.325 ac 0.5 sin(2.325 0.18 3.2g 0 0 0)
vsn sn 0 dc 2.325 ac 0.5 sin(2.325 0.18 3.2g 0 0 180)
xrsp sp inp0 0 rppd w=1u l=2.05u
xrsn sn inn0 0 rppd w=1u l=2.05u
vip inp0 inp 0
vin inn0 inn 0

* BUFFER
xdut vccbuf 0 ib inp inn outp outn auxp auxn phbuf

* LOADS
vquiet quiet 0 2.33
ibgate vcc ibg 50u
xgate vcc 0 ibg vcc outp outn quiet quiet quiet quiet quiet quiet o0p o0n o1p o1n o2p o2n o3p o3n gate
xlane vcc 0 auxp auxn lane_load

.control
set num_threads=1
op


ac lin 1 3.2g 3.2g
let cin_ff = 1e15*imag(i(vip)/v(inp))/(2*pi*3.2e9)
print cin_ff

tran 1p 6n 0
let din = v(inp)-v(inn)
let dout = v(outp)-v(outn)
let daux = v(auxp)-v(auxn)
meas tran tin when din=0 rise=1 td=3n
meas tran tout when dout=0 rise=1 td=$&tin
meas tran taux when daux=0 rise=1 td=$&tin
meas tran outhi max v(outp) from=3n to=6n
meas tran outlo min v(outp) from=3n to=6n
meas tran auxhi max v(auxp) from=3n to=6n
meas tran auxlo min v(auxp) from=3n to=6n
meas tran inhi max v(inp) from=3n to=6n
meas tran inlo min v(inp) from=3n to=6n
meas tran iavg avg i(vbuf) from=3n to=6n
meas tran supply avg v(vcc) from=3n to=6n
let delay_out_ps = (tout - tin)*1e12
let delay_aux_ps = (taux - tin)*1e12
let out_swing_v = outhi - outlo
let aux_swing_v = auxhi - auxlo
let in_swing_v = inhi - inlo
let current_ma = (iavg + 50u)*1e3
let power_mw = current_ma*supply
print delay_out_ps delay_aux_ps out_swing_v aux_swing_v in_swing_v current_ma power_mw
.endc
.end
