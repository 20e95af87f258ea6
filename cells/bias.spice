.subckt bias vcc vss en vbg ib_ring ib_buf0 ib_buf1 ib_buf2 ib_buf3 ib_div ib_c2c0 ib_c2c1 ib_c2c2 ib_ss ib_tx ib_pul ib_cp ib_gate ib_spine

* BROKAW CORE
* q1 is four emitters at the centre of a 6 x 6 array and q2 the 32 around them, 4 uA an emitter of q1.
* Every emitter is its own instance because the kit draws the area of each one alone (10% sigma),
* and with one emitter for q1 the mismatch moved vbg by 1.6% sigma.
xq1a c1 core e1 vss npn13G2 Nx=1
xq1b c1 core e1 vss npn13G2 Nx=1
xq1c c1 core e1 vss npn13G2 Nx=1
xq1d c1 core e1 vss npn13G2 Nx=1
xq2_00 pref core e2 vss npn13G2 Nx=1
xq2_01 pref core e2 vss npn13G2 Nx=1
xq2_02 pref core e2 vss npn13G2 Nx=1
xq2_03 pref core e2 vss npn13G2 Nx=1
xq2_04 pref core e2 vss npn13G2 Nx=1
xq2_05 pref core e2 vss npn13G2 Nx=1
xq2_06 pref core e2 vss npn13G2 Nx=1
xq2_07 pref core e2 vss npn13G2 Nx=1
xq2_08 pref core e2 vss npn13G2 Nx=1
xq2_09 pref core e2 vss npn13G2 Nx=1
xq2_10 pref core e2 vss npn13G2 Nx=1
xq2_11 pref core e2 vss npn13G2 Nx=1
xq2_12 pref core e2 vss npn13G2 Nx=1
xq2_13 pref core e2 vss npn13G2 Nx=1
xq2_14 pref core e2 vss npn13G2 Nx=1
xq2_15 pref core e2 vss npn13G2 Nx=1
xq2_16 pref core e2 vss npn13G2 Nx=1
xq2_17 pref core e2 vss npn13G2 Nx=1
xq2_18 pref core e2 vss npn13G2 Nx=1
xq2_19 pref core e2 vss npn13G2 Nx=1
xq2_20 pref core e2 vss npn13G2 Nx=1
xq2_21 pref core e2 vss npn13G2 Nx=1
xq2_22 pref core e2 vss npn13G2 Nx=1
xq2_23 pref core e2 vss npn13G2 Nx=1
xq2_24 pref core e2 vss npn13G2 Nx=1
xq2_25 pref core e2 vss npn13G2 Nx=1
xq2_26 pref core e2 vss npn13G2 Nx=1
xq2_27 pref core e2 vss npn13G2 Nx=1
xq2_28 pref core e2 vss npn13G2 Nx=1
xq2_29 pref core e2 vss npn13G2 Nx=1
xq2_30 pref core e2 vss npn13G2 Nx=1
xq2_31 pref core e2 vss npn13G2 Nx=1
xr2 e2 e1 vss rppd w=1u l=13u          ; VT ln8 over 3.35k sets 16 uA a side
xr1 e1 vss vss rppd w=1u l=40.46u      ; ratio to r2 trimmed for the flattest core voltage over temperature

* core load, sized like the output mirrors so both collectors sit near 1.25 V
xm1 c1 c1 vcc vcc sg13_hv_pmos w=8u l=2u ng=4
xm2 pref c1 vcc vcc sg13_hv_pmos w=8u l=2u ng=4

* REFERENCE CURRENT
* The collector of q2 drives the mirror gates directly, so the 15 output gates
* are the dominant pole of the core loop and no separate compensation is needed.
* The SiGe core is flat near 1.04 V (the model's ea is 1.056 eV), so a tap lifts vbg to 1.2 V.
* The core runs at 16 uA a side and the tap at 40 uA, which puts the loop's crossover at 8 to 12 MHz
* over the corners, so the outputs settle soon after power-up. xrref is kept near 25 kohm, so the
* pole at core (the bases of the array) stays well above the crossover.
xmref top pref vcc vcc sg13_hv_pmos w=16u l=2u ng=4  ; 40 uA, 4/5 of an output
xrtop top core vss rppd w=1u l=15.35u
xrref core vss vss rppd w=1u l=101.1u                ; core voltage over this sets every output

* OUTPUT MIRRORS
* 20u/2u at 2.5 uA/um keeps vsg near 1.25 V and the current within 0.5% from 0.4 to 1.5 V out
xmo_ring ib_ring pref vcc vcc sg13_hv_pmos w=20u l=2u ng=5
xmo_buf0 ib_buf0 pref vcc vcc sg13_hv_pmos w=20u l=2u ng=5
xmo_buf1 ib_buf1 pref vcc vcc sg13_hv_pmos w=20u l=2u ng=5
xmo_buf2 ib_buf2 pref vcc vcc sg13_hv_pmos w=20u l=2u ng=5
xmo_buf3 ib_buf3 pref vcc vcc sg13_hv_pmos w=20u l=2u ng=5
xmo_div ib_div pref vcc vcc sg13_hv_pmos w=20u l=2u ng=5
xmo_c2c0 ib_c2c0 pref vcc vcc sg13_hv_pmos w=20u l=2u ng=5
xmo_c2c1 ib_c2c1 pref vcc vcc sg13_hv_pmos w=20u l=2u ng=5
xmo_c2c2 ib_c2c2 pref vcc vcc sg13_hv_pmos w=20u l=2u ng=5
xmo_ss ib_ss pref vcc vcc sg13_hv_pmos w=20u l=2u ng=5
xmo_tx ib_tx pref vcc vcc sg13_hv_pmos w=20u l=2u ng=5
xmo_pul ib_pul pref vcc vcc sg13_hv_pmos w=20u l=2u ng=5
xmo_cp ib_cp pref vcc vcc sg13_hv_pmos w=20u l=2u ng=5
xmo_gate ib_gate pref vcc vcc sg13_hv_pmos w=20u l=2u ng=5
xmo_spine ib_spine pref vcc vcc sg13_hv_pmos w=20u l=2u ng=5

* VBG BUFFER
* Single-stage follower, stable for any load, and it slews a 40 pF preset at 20 uA either way.
xqa ca top tail vss npn13G2 Nx=1
xqb vbg vbg tail vss npn13G2 Nx=1
xrtail tail vss vss rppd w=1u l=84u        ; 20.5 uA with the emitters near 0.45 V
xma ca ca vcc vcc sg13_hv_pmos w=4u l=2u
xmb vbg ca vcc vcc sg13_hv_pmos w=4u l=2u

* START-UP
* ys is high until core passes about 0.6 V, and xms1 then stops pulling the mirror gates down.
xms2 ys enb vcc vcc sg13_hv_pmos w=0.5u l=20u        ; 1.2 uA, the only standing start-up current
xms3 ys core vss vss sg13_hv_nmos w=1u l=0.5u
xms1 pref ys vss vss sg13_hv_nmos w=0.5u l=4u        ; weak, so the outputs do not surge at start-up

* POWER-UP KICK
* The supply ramp couples yk up, and yk falls as core nears its final level. Nothing holds yk up
* at DC, so the operating point and a restart after en see only the start-up above.
* While yk is high, a kick pulls the mirror gates down until one output copy carries about half
* its current, and a replica diode over xrhold then holds pref near its final level for the core.
xcyk vcc yk cap_cmim w=12u l=12u                            ; couples yk up with the supply ramp
xmyk_leak yk vcc vss vss sg13_hv_nmos w=0.5u l=20u          ; weak, so that yk outlasts the kick
xmyk_core yk core vss vss sg13_hv_nmos w=2u l=1u
xmyk_en yk enb vss vss sg13_hv_nmos w=0.5u l=0.5u
xmyn_p yk_n yk vcc vcc sg13_hv_pmos w=0.5u l=0.5u
xmyn_n yk_n yk vss vss sg13_hv_nmos w=0.5u l=0.5u
xmyd_p yk_d yk_n vcc vcc sg13_hv_pmos w=1u l=0.5u
xmyd_n yk_d yk_n vss vss sg13_hv_nmos w=0.5u l=0.5u

* kick
xmsense sense pref vcc vcc sg13_hv_pmos w=20u l=2u ng=5     ; one output copy
xcsense sense vss cap_cmim w=4u l=4u                        ; keeps sense low through the supply ramp
xmsink sense yk vss vss sg13_hv_nmos w=1u l=8u              ; sense trips near half the output current
xmkick_p kick sense yk vcc sg13_hv_pmos w=1u l=0.5u
xmkick_n kick sense vss vss sg13_hv_nmos w=1u l=0.5u
xmkick pref kick vss vss sg13_hv_nmos w=4u l=0.5u           ; about 0.6 mA into 2.5 pF of mirror gates

* hold
* The replica has its own gate node, so that nothing but the pass device couples into pref when
* the hold lets go. The pass device sits in its own well because its source is only near 1.1 V.
* xrhold sets the held current. It is chosen for the shortest settling at slow, and the outputs
* are then 11% to 64% above final over the corners when the hold lets go.
xmhold replica replica vcc vcc sg13_hv_pmos w=80u l=2u ng=20      ; four output copies
xmpass pref yk_n replica replica sg13_hv_pmos w=20u l=0.5u
xrhold replica hold_r vss rppd w=2u l=34u                         ; 4.4 kohm, about 250 uA through the replica
xmhold_off hold_r yk_d vss vss sg13_hv_nmos w=10u l=0.5u          ; opens after xmpass

* Lift replica to vcc as soon as the hold has let go. Left floating, it creeps up for microseconds
* and the well of xmpass feeds that creep into pref as a slow tail. At DC it carries no current.
xmlift replica yk_d vcc vcc sg13_hv_pmos w=2u l=0.5u

* ENABLE
xmi_p enb en vcc vcc sg13_hv_pmos w=0.5u l=0.5u
xmi_n enb en vss vss sg13_hv_nmos w=0.5u l=0.5u
xmoff pref en vcc vcc sg13_hv_pmos w=1u l=0.5u
xmys ys enb vss vss sg13_hv_nmos w=0.5u l=0.5u
xmvbg vbg enb vss vss sg13_hv_nmos w=0.5u l=0.5u

* park the kick nodes, which float with en low and stall the operating point at slow and -40 C
xmpark_sense sense en vcc vcc sg13_hv_pmos w=0.5u l=0.5u
xmpark_replica replica en vcc vcc sg13_hv_pmos w=0.5u l=0.5u

* WIRE LOADS
xcw_pref pref vss cparasitic c=20f
xcw_core core vss cparasitic c=5f
xcw_top top vss cparasitic c=3f
xcw_c1 c1 vss cparasitic c=3f
xcw_vbg vbg vss cparasitic c=10f
xcw_ys ys vss cparasitic c=2f
xcw_enb enb vss cparasitic c=2f
xcw_yk yk vss cparasitic c=2f
xcw_yk_n yk_n vss cparasitic c=2f
xcw_yk_d yk_d vss cparasitic c=2f
xcw_sense sense vss cparasitic c=3f
xcw_kick kick vss cparasitic c=2f
xcw_replica replica vss cparasitic c=5f
xcw_hold_r hold_r vss cparasitic c=2f

.ends bias
