.subckt fcp vcc vdd vss ib up dn en pre vpre vtune su sd

* BIAS AND TAIL
* One tail serves both directions and is steered three ways, so the idle
* current is paid once. With up and dn high together each gets half, which
* leaves the net charge unchanged.
xnref ib ib vss vss sg13_hv_nmos w=20u l=0.5u ng=2
xntail tail gt vss vss sg13_hv_nmos w=220u l=0.5u ng=22   ; 11 x ib, for 0.4 mA at ss and -40 C
xngt_on gt en_h ib vss sg13_hv_nmos w=2u l=0.45u
xngt_off gt en_hb vss vss sg13_hv_nmos w=1u l=0.45u

* STEERING
xqup pg up_on tail vss npn13G2 Nx=1
xqdn vtune dn_on tail vss npn13G2 Nx=1    ; 0.6 V forward on the collector at vtune 0.6 V costs little
xqidle vcc idle tail vss npn13G2 Nx=1

* UP MIRROR
* The mirror is slow, but it delivers the charge of a pulse whatever its
* width, because its gate comes back to the same rest voltage after every
* pulse.
xphd md vss vcc vcc sg13_hv_pmos w=60u l=0.45u ng=6       ; copy of the output header
xpmd pg pg md vcc sg13_hv_pmos w=120u l=0.5u ng=12
xpho mo en_hb vcc vcc sg13_hv_pmos w=60u l=0.45u ng=6     ; sized for vtune 1.9 V at slow
xpmo vtune pg mo vcc sg13_hv_pmos w=120u l=0.5u ng=12
xnko mo en_hb vss vss sg13_hv_nmos w=2u l=0.45u

* OUTPUT DISABLE
* The output is turned off at its source, so no switch sits on vtune and pg
* stays at rest in both states. With mo at vss the output sees at most
* 0.45 V of gate drive from vtune and leaks pA. The 2.5 V step of mo still
* kicks pg through the output's overlap, and the mirror would turn that into
* about 50 fC on vtune over the next 100 ns. A half-size dummy output and a
* MIM capacitor, both driven from mb, put the opposite charge on pg. The
* dummy alone tracks the corners but slows the mirror, and the capacitor
* alone left 7 fC at slow, so the work is split between them.
xpmb mb mo vcc vcc sg13_hv_pmos w=4u l=0.45u
xnmb mb mo vss vss sg13_hv_nmos w=2u l=0.45u
xpmx vss pg mb vcc sg13_hv_pmos w=60u l=0.5u ng=6
xccomp pg mb cap_cmim w=2.6u l=2.6u

* TRICKLE
* A 0.8 uA trickle keeps the mirror awake, so its gate settles in a few ns
* after a pulse. The sink takes the copied trickle off vtune again, widened
* by 9% for the mirror's channel-length error at vtune 1.25 V. It is steered
* by mo and mb so that it starts and stops with the mirror output.
xntr pg ib vss vss sg13_hv_nmos w=2u l=4u
xncan nc ib vss vss sg13_hv_nmos w=2.18u l=4u
xncan_on vtune mo nc vss sg13_hv_nmos w=0.5u l=0.45u
xncan_off vcc mb nc vss sg13_hv_nmos w=0.5u l=0.45u

* BASE DRIVE
* The drivers rise fast and fall slowly, so two bases are high for a moment
* at every change and the tail node does not dip. Each pass gate stands in
* for an inverter, so that the idle base, which is driven by a nor, sees the
* same delay as the on bases.
xupi upx up vdd vss sg13g2_inv_2
xupb up_on upx vdd vss fcp_drv
xuptn up vdd upt vss sg13_lv_nmos w=1.48u l=0.13u
xuptp up vss upt vdd sg13_lv_pmos w=2.24u l=0.13u

xdni dnx dn vdd vss sg13g2_inv_2
xdnb dn_on dnx vdd vss fcp_drv
xdntn dn vdd dnt vss sg13_lv_nmos w=1.48u l=0.13u
xdntp dn vss dnt vdd sg13_lv_pmos w=2.24u l=0.13u

xidb idle dnt upt vdd vss fcp_nor

* ENABLE AND PRESET
xeni enb en vdd vss sg13g2_inv_1
xlsen en enb en_h en_hb vcc vss fcp_lvl
xpri preb pre vdd vss sg13g2_inv_1
xlspre pre preb pre_h pre_hb vcc vss fcp_lvl
xnpre vtune pre_h vpre vss sg13_hv_nmos w=12u l=0.45u ng=2
xppre vtune pre_hb vpre vcc sg13_hv_pmos w=24u l=0.45u ng=4

* SWEEP SOURCES
* Two small sources move vtune during the loop-gain calibration, while the
* pump is disabled and the preset is open. They are copied from ib through
* long devices that hold their current over vtune, and the sink is copied
* from the same pmos diode as the source so that the two match.
* The reference is a stack of six fingers like those of the ib diode. A
* single narrow device gave a ratio that moved by 35% over the corners, and
* the top of the stack takes the drain voltage, so the ratio stays near 1/12.
xnsref1 swp ib sr1 vss sg13_hv_nmos w=10u l=0.5u
xnsref2 sr1 ib sr2 vss sg13_hv_nmos w=10u l=0.5u
xnsref3 sr2 ib sr3 vss sg13_hv_nmos w=10u l=0.5u
xnsref4 sr3 ib sr4 vss sg13_hv_nmos w=10u l=0.5u
xnsref5 sr4 ib sr5 vss sg13_hv_nmos w=10u l=0.5u
xnsref6 sr5 ib vss vss sg13_hv_nmos w=10u l=0.5u
xpsref swp swp vcc vcc sg13_hv_pmos w=16u l=2u ng=4
xpscopy swn swp vcc vcc sg13_hv_pmos w=16u l=2u ng=4
xnsdio swn swn vss vss sg13_hv_nmos w=8u l=4u ng=4
xpsrc srcd swp vcc vcc sg13_hv_pmos w=36u l=2u ng=9        ; 9/4 of the diode, 8.5 uA
xpsup vtune su_hb srcd vcc sg13_hv_pmos w=2u l=0.45u
xnsnk snkd swn vss vss sg13_hv_nmos w=18u l=4u ng=9        ; 9/4 of the diode, 8.5 uA
xnsdn vtune sd_h snkd vss sg13_hv_nmos w=1u l=0.45u

xsui sub su vdd vss sg13g2_inv_1
xlssu su sub su_h su_hb vcc vss fcp_lvl
xsdi sdb sd vdd vss sg13g2_inv_1
xlssd sd sdb sd_h sd_hb vcc vss fcp_lvl

* WIRE LOADS
xw_tail tail vss cparasitic c=8f
xw_pg pg vss cparasitic c=5f
xw_mo mo vss cparasitic c=3f
xw_mb mb vss cparasitic c=2f
xw_vtune vtune vss cparasitic c=10f
xw_up_on up_on vss cparasitic c=2f
xw_dn_on dn_on vss cparasitic c=2f
xw_idle idle vss cparasitic c=2f
xw_srcd srcd vss cparasitic c=2f
xw_snkd snkd vss cparasitic c=2f
xw_swp swp vss cparasitic c=2f
xw_swn swn vss cparasitic c=2f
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

* The series pmos are 5 um, so that the idle base rises like the other
* drivers' single 4 um pmos.
.subckt fcp_nor out a b vdd vss
xpa mid a vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2
xpb out b mid vdd sg13_lv_pmos w=5u l=0.13u ng=2
xna out a vss vss sg13_lv_nmos w=0.5u l=0.13u
xnb out b vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends
