.subckt gate vcc vss ib en i0p i0n i1p i1n i2p i2n i3p i3n o0p o0n o1p o1n o2p o2n o3p o3n

* BIAS
xqbias ib ib ebias vss npn13G2 Nx=1
xrbias ebias vss vss rppd w=0.5u l=5.68u       ; 3 k, 0.15 V of degeneration
xrlowa vcc vlow vss rppd w=0.5u l=148u        ; vlow at about 0.6 vcc
xrlowb vlow vss vss rppd w=0.5u l=241u
xclow vlow vss cap_cmim w=10u l=10u

* ENABLE INPUT
* The enable is divided towards vcc so that the master's data pair never pulls its
* emitters low enough to saturate the clock pair underneath.
xrena en enp vss rppd w=0.5u l=78u            ; enp 2.0 V low, vcc high
xrenb vcc enp vss rppd w=0.5u l=19.3u
xrrefa vcc enn vss rppd w=0.5u l=39u          ; enn at 0.9 vcc
xrrefb enn vss vss rppd w=0.5u l=350u
xcwen en vss cparasitic c=5f

* CLOCK COUPLING
* The clocks are AC coupled down to vlow, because the latch and gate clock pairs sit
* one level below data at vcc. Phases 1 to 3 carry 4.5 fF in place of the master's clock
* pair on phase 0.
xcc0p i0p ck0p cap_cmim w=6.32u l=6.32u   ; 60 fF
xrb0p ck0p vlow vss rppd w=0.5u l=15.4u    ; 8 k, settles in 0.6 ns
xcw0p ck0p vss cparasitic c=5f         ; bottom plate and wire
xcc0n i0n ck0n cap_cmim w=6.32u l=6.32u
xrb0n ck0n vlow vss rppd w=0.5u l=15.4u
xcw0n ck0n vss cparasitic c=5f
xcc1p i1p ck1p cap_cmim w=6.32u l=6.32u
xrb1p ck1p vlow vss rppd w=0.5u l=15.4u
xcw1p ck1p vss cparasitic c=5f
xcd1p ck1p vss cparasitic c=4.5f
xcc1n i1n ck1n cap_cmim w=6.32u l=6.32u
xrb1n ck1n vlow vss rppd w=0.5u l=15.4u
xcw1n ck1n vss cparasitic c=5f
xcd1n ck1n vss cparasitic c=4.5f
xcc2p i2p ck2p cap_cmim w=6.32u l=6.32u
xrb2p ck2p vlow vss rppd w=0.5u l=15.4u
xcw2p ck2p vss cparasitic c=5f
xcd2p ck2p vss cparasitic c=4.5f
xcc2n i2n ck2n cap_cmim w=6.32u l=6.32u
xrb2n ck2n vlow vss rppd w=0.5u l=15.4u
xcw2n ck2n vss cparasitic c=5f
xcd2n ck2n vss cparasitic c=4.5f
xcc3p i3p ck3p cap_cmim w=6.32u l=6.32u
xrb3p ck3p vlow vss rppd w=0.5u l=15.4u
xcw3p ck3p vss cparasitic c=5f
xcd3p ck3p vss cparasitic c=4.5f
xcc3n i3n ck3n cap_cmim w=6.32u l=6.32u
xrb3n ck3n vlow vss rppd w=0.5u l=15.4u
xcw3n ck3n vss cparasitic c=5f
xcd3n ck3n vss cparasitic c=4.5f

* MASTER LATCH
* Transparent while phase 0 is high. An enable caught as it closes has half a period
* to resolve before phase 0 rises again.
xmc1 md ck0p mt vss npn13G2 Nx=1
xmc2 mh ck0n mt vss npn13G2 Nx=1
xmd1 mn enp md vss npn13G2 Nx=1
xmd2 mp enn md vss npn13G2 Nx=1
xmh1 mn mp mh vss npn13G2 Nx=1
xmh2 mp mn mh vss npn13G2 Nx=1
xrmt mt vss vss rppd w=0.5u l=16.9u       ; 80 uA from vlow less a Vbe
xrmp vcc mp vss rppd w=0.5u l=4.7u         ; 0.2 V swing
xrmn vcc mn vss rppd w=0.5u l=4.7u
xcwmp mp vss cparasitic c=3f
xcwmn mn vss cparasitic c=3f

* ENABLE LATCH 0
* Each enable latch is open while its own phase is low. Latches 1 to 3 take their
* data from latch 0 rather than in a chain, so that three latch delays never have
* to fit before phase 3 rises.
xl0c1 l0d ck0n l0t vss npn13G2 Nx=1
xl0c2 l0h ck0p l0t vss npn13G2 Nx=1
xl0d1 e0n mp l0d vss npn13G2 Nx=1
xl0d2 e0p mn l0d vss npn13G2 Nx=1
xl0h1 e0n e0p l0h vss npn13G2 Nx=1
xl0h2 e0p e0n l0h vss npn13G2 Nx=1
xrl0t l0t vss vss rppd w=0.5u l=11.0u       ; 120 uA, drives four latches
xrl0p vcc e0p vss rppd w=0.5u l=3.1u         ; 0.2 V swing
xrl0n vcc e0n vss rppd w=0.5u l=3.1u
xcwl0p e0p vss cparasitic c=3f
xcwl0n e0n vss cparasitic c=3f

* ENABLE LATCH 1
xl1c1 l1d ck1n l1t vss npn13G2 Nx=1
xl1c2 l1h ck1p l1t vss npn13G2 Nx=1
xl1d1 e1n e0p l1d vss npn13G2 Nx=1
xl1d2 e1p e0n l1d vss npn13G2 Nx=1
xl1h1 e1n e1p l1h vss npn13G2 Nx=1
xl1h2 e1p e1n l1h vss npn13G2 Nx=1
xrl1t l1t vss vss rppd w=0.5u l=14.8u       ; 90 uA
xrl1p vcc e1p vss rppd w=0.5u l=4.13u         ; 0.2 V swing
xrl1n vcc e1n vss rppd w=0.5u l=4.13u
xcwl1p e1p vss cparasitic c=3f
xcwl1n e1n vss cparasitic c=3f

* ENABLE LATCH 2
xl2c1 l2d ck2n l2t vss npn13G2 Nx=1
xl2c2 l2h ck2p l2t vss npn13G2 Nx=1
xl2d1 e2n e0p l2d vss npn13G2 Nx=1
xl2d2 e2p e0n l2d vss npn13G2 Nx=1
xl2h1 e2n e2p l2h vss npn13G2 Nx=1
xl2h2 e2p e2n l2h vss npn13G2 Nx=1
xrl2t l2t vss vss rppd w=0.5u l=14.8u
xrl2p vcc e2p vss rppd w=0.5u l=4.13u
xrl2n vcc e2n vss rppd w=0.5u l=4.13u
xcwl2p e2p vss cparasitic c=3f
xcwl2n e2n vss cparasitic c=3f

* ENABLE LATCH 3
xl3c1 l3d ck3n l3t vss npn13G2 Nx=1
xl3c2 l3h ck3p l3t vss npn13G2 Nx=1
xl3d1 e3n e0p l3d vss npn13G2 Nx=1
xl3d2 e3p e0n l3d vss npn13G2 Nx=1
xl3h1 e3n e3p l3h vss npn13G2 Nx=1
xl3h2 e3p e3n l3h vss npn13G2 Nx=1
xrl3t l3t vss vss rppd w=0.5u l=14.8u
xrl3p vcc e3p vss rppd w=0.5u l=4.13u
xrl3n vcc e3n vss rppd w=0.5u l=4.13u
xcwl3p e3p vss cparasitic c=3f
xcwl3n e3n vss cparasitic c=3f

* GATE 0
* Clock below, enable above. The low half runs through a cascode driven from the
* same enable node as the high half, so both halves see the same base impedance
* and kickback, and a dummy held off from vlow balances the collector loads.
* When the enable is low the cascode still wins against the dummy by 0.8 V.
* Two instances a side in the clock pair because its offset moves the edge.
xg0c1 g0x ck0p g0t vss npn13G2 Nx=1
xg0c2 g0x ck0p g0t vss npn13G2 Nx=1
xg0c3 g0y ck0n g0t vss npn13G2 Nx=1
xg0c4 g0y ck0n g0t vss npn13G2 Nx=1
xg0e1 o0n e0p g0x vss npn13G2 Nx=1
xg0e2 o0p e0n g0x vss npn13G2 Nx=1
xg0s o0p e0p g0y vss npn13G2 Nx=1
xg0d o0n vlow g0y vss npn13G2 Nx=1
xg0t g0t ib g0e vss npn13G2 Nx=4          ; 4.4:1 mirror
xrg0e g0e vss vss rppd w=1u l=2.33u          ; 0.22 mA
xrg0p vcc o0p vss rppd w=2u l=8.3u          ; 1.1 k, 0.24 V swing, kept low for bandwidth
xrg0n vcc o0n vss rppd w=2u l=8.3u
xcw0op o0p vss cparasitic c=5f
xcw0on o0n vss cparasitic c=5f

* GATE 1
xg1c1 g1x ck1p g1t vss npn13G2 Nx=1
xg1c2 g1x ck1p g1t vss npn13G2 Nx=1
xg1c3 g1y ck1n g1t vss npn13G2 Nx=1
xg1c4 g1y ck1n g1t vss npn13G2 Nx=1
xg1e1 o1n e1p g1x vss npn13G2 Nx=1
xg1e2 o1p e1n g1x vss npn13G2 Nx=1
xg1s o1p e1p g1y vss npn13G2 Nx=1
xg1d o1n vlow g1y vss npn13G2 Nx=1
xg1t g1t ib g1e vss npn13G2 Nx=4
xrg1e g1e vss vss rppd w=1u l=2.33u
xrg1p vcc o1p vss rppd w=2u l=8.3u
xrg1n vcc o1n vss rppd w=2u l=8.3u
xcw1op o1p vss cparasitic c=5f
xcw1on o1n vss cparasitic c=5f

* GATE 2
xg2c1 g2x ck2p g2t vss npn13G2 Nx=1
xg2c2 g2x ck2p g2t vss npn13G2 Nx=1
xg2c3 g2y ck2n g2t vss npn13G2 Nx=1
xg2c4 g2y ck2n g2t vss npn13G2 Nx=1
xg2e1 o2n e2p g2x vss npn13G2 Nx=1
xg2e2 o2p e2n g2x vss npn13G2 Nx=1
xg2s o2p e2p g2y vss npn13G2 Nx=1
xg2d o2n vlow g2y vss npn13G2 Nx=1
xg2t g2t ib g2e vss npn13G2 Nx=4
xrg2e g2e vss vss rppd w=1u l=2.33u
xrg2p vcc o2p vss rppd w=2u l=8.3u
xrg2n vcc o2n vss rppd w=2u l=8.3u
xcw2op o2p vss cparasitic c=5f
xcw2on o2n vss cparasitic c=5f

* GATE 3
xg3c1 g3x ck3p g3t vss npn13G2 Nx=1
xg3c2 g3x ck3p g3t vss npn13G2 Nx=1
xg3c3 g3y ck3n g3t vss npn13G2 Nx=1
xg3c4 g3y ck3n g3t vss npn13G2 Nx=1
xg3e1 o3n e3p g3x vss npn13G2 Nx=1
xg3e2 o3p e3n g3x vss npn13G2 Nx=1
xg3s o3p e3p g3y vss npn13G2 Nx=1
xg3d o3n vlow g3y vss npn13G2 Nx=1
xg3t g3t ib g3e vss npn13G2 Nx=4
xrg3e g3e vss vss rppd w=1u l=2.33u
xrg3p vcc o3p vss rppd w=2u l=8.3u
xrg3n vcc o3n vss rppd w=2u l=8.3u
xcw3op o3p vss cparasitic c=5f
xcw3on o3n vss cparasitic c=5f

.ends gate
