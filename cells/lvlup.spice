.subckt lvlup vdd vcc vss in out outb

* INPUT INVERTER
* Skewed high, because its rising edge starts the slower (falling) path through the latch.
xinp inb in vdd vdd sg13_lv_pmos w=10u l=0.13u
xinn inb in vss vss sg13_lv_nmos w=1.5u l=0.13u

* LATCH
* Each pull-up stack has a series pmos gated by the 1.2 V input of its own side. A high input
* leaves that pmos with only 1.3 V of drive, which starves the contention while the thick-oxide
* pull-down, with 1.2 V of gate drive, flips the node.
xn1 xb in vss vss sg13_hv_nmos w=10u l=0.45u
xn2 x inb vss vss sg13_hv_nmos w=10u l=0.45u
xs1 s1 in vcc vcc sg13_hv_pmos w=2u l=0.4u
xs2 s2 inb vcc vcc sg13_hv_pmos w=2u l=0.4u
xp1 xb x s1 vcc sg13_hv_pmos w=1u l=0.4u
xp2 x xb s2 vcc sg13_hv_pmos w=1u l=0.4u

* OUTPUT STAGES
* The pull-down is driven straight from the 1.2 V side, and the pull-up takes the latch node in
* series with the same input-gated pmos, so that both edges of out skip the slow rise of the latch.
xoa oa inb vcc vcc sg13_hv_pmos w=10u l=0.4u
xop out xb oa vcc sg13_hv_pmos w=10u l=0.4u
xon out inb vss vss sg13_hv_nmos w=16u l=0.45u           ; wins against xoa at 1.3 V of drive
xoba oba in vcc vcc sg13_hv_pmos w=3u l=0.4u
xobp outb x oba vcc sg13_hv_pmos w=3u l=0.4u
xobn outb in vss vss sg13_hv_nmos w=3u l=0.45u

* WIRE LOADS
xcw_inb inb vss cparasitic c=3f
xcw_x x vss cparasitic c=2f
xcw_xb xb vss cparasitic c=2f
xcw_oa oa vss cparasitic c=1f
xcw_oba oba vss cparasitic c=1f

.ends lvlup
