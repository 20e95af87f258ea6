.subckt lvlst vdd vcc vss in out outb

* INPUT INVERTER
xinp inb in vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xinn inb in vss vss sg13_lv_nmos w=0.3u l=0.13u

* LATCH
* Only quasi-static controls pass here, so the pull-ups are long and weak and a pull-down
* with 1.14 V of gate drive still flips the latch at the slow corner.
xn1 outb in vss vss sg13_hv_nmos w=2u l=0.45u
xn2 out inb vss vss sg13_hv_nmos w=2u l=0.45u
xp1 outb out vcc vcc sg13_hv_pmos w=0.3u l=1u
xp2 out outb vcc vcc sg13_hv_pmos w=0.3u l=1u

* WIRE LOADS
xcw_out out vss cparasitic c=3f
xcw_outb outb vss cparasitic c=3f
.ends lvlst
