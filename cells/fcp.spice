.subckt fcp vcc vdd vss ib up dn en pre vpre vtune

* BIAS AND TAILS
* Both tails stay on and are steered by npn pairs whose bases are driven
* straight from 1.2 V logic.
xnref ib ib vss vss sg13_hv_nmos w=20u l=0.5u ng=2
xntup su gt vss vss sg13_hv_nmos w=200u l=0.5u ng=20
xntdn sn gt vss vss sg13_hv_nmos w=200u l=0.5u ng=20

* TAIL ENABLE
xngt_on gt en_h ib vss sg13_hv_nmos w=2u l=0.45u
xngt_off gt en_hb vss vss sg13_hv_nmos w=1u l=0.45u

* UP
* The up tail is steered into a 1:1 pmos mirror. The mirror is slow, but it
* delivers the charge of a pulse whatever its width, because its gate comes
* back to the same rest voltage after every pulse.
xqup_on pg up_on su vss npn13G2 Nx=1
xqup_off vcc up_off su vss npn13G2 Nx=1
xpmd pg pg vcc vcc sg13_hv_pmos w=120u l=0.5u ng=12
xpmo pmo pg vcc vcc sg13_hv_pmos w=120u l=0.5u ng=12
xpoff pg en_h vcc vcc sg13_hv_pmos w=2u l=0.45u

* The mirror output alone leaks 1 nA at 125 C with en low, so a pass gate
* opens it from vtune.
xnmo pmo en_h vtune vss sg13_hv_nmos w=60u l=0.45u ng=12
xpmsw pmo en_hb vtune vcc sg13_hv_pmos w=60u l=0.45u ng=12

* A 0.8 uA trickle keeps the mirror awake, so its gate settles in a few ns
* instead of creeping back over many cycles. The sink on vtune takes the
* copied trickle off again, widened by 9% for the mirror's channel-length
* error at vtune 1.25 V.
xntr pg gt vss vss sg13_hv_nmos w=2u l=4u
xncan vtune gt vss vss sg13_hv_nmos w=2.18u l=4u

* DN
* At vtune 0.6 V the on device runs with 0.6 V forward on its collector
* junction, which costs little current at this density.
xqdn_on vtune dn_on sn vss npn13G2 Nx=1
xqdn_off vcc dn_off sn vss npn13G2 Nx=1

* BASE DRIVE
* The drivers rise fast and fall slowly, so both bases of a pair are high
* for a moment at every change. A dip of the tail node would otherwise be
* refilled from vtune as extra charge. Each pass gate stands in for the
* inverter on the other side of its pair.
xupi upx up vdd vss sg13g2_inv_2
xupb0 up_on upx vdd vss fcp_drv
xuptn up vdd upt vss sg13_lv_nmos w=1.48u l=0.13u
xuptp up vss upt vdd sg13_lv_pmos w=2.24u l=0.13u
xupb1 up_off upt vdd vss fcp_drv

xdni dnx dn vdd vss sg13g2_inv_2
xdnb0 dn_on dnx vdd vss fcp_drv
xdntn dn vdd dnt vss sg13_lv_nmos w=1.48u l=0.13u
xdntp dn vss dnt vdd sg13_lv_pmos w=2.24u l=0.13u
xdnb1 dn_off dnt vdd vss fcp_drv

* ENABLE AND PRESET
xeni enb en vdd vss sg13g2_inv_1
xlsen en enb en_h en_hb vcc vss fcp_lvl
xpri preb pre vdd vss sg13g2_inv_1
xlspre pre preb pre_h pre_hb vcc vss fcp_lvl
xnpre vtune pre_h vpre vss sg13_hv_nmos w=12u l=0.45u ng=2
xppre vtune pre_hb vpre vcc sg13_hv_pmos w=24u l=0.45u ng=4

* WIRE LOADS
xw_su su vss cparasitic c=5f
xw_sn sn vss cparasitic c=5f
xw_pg pg vss cparasitic c=5f
xw_vtune vtune vss cparasitic c=10f
xw_up_on up_on vss cparasitic c=2f
xw_up_off up_off vss cparasitic c=2f
xw_dn_on dn_on vss cparasitic c=2f
xw_dn_off dn_off vss cparasitic c=2f
.ends

.subckt fcp_lvl in inb out outb vcc vss
xn1 outb in vss vss sg13_hv_nmos w=3u l=0.45u
xn2 out inb vss vss sg13_hv_nmos w=3u l=0.45u
xp1 outb out vcc vcc sg13_hv_pmos w=0.6u l=0.45u
xp2 out outb vcc vcc sg13_hv_pmos w=0.6u l=0.45u
.ends

.subckt fcp_drv out in vdd vss
xp out in vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xn out in vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends
