.subckt spine vcc vss ib i0p i0n i1p i1n i2p i2n i3p i3n t0_0p t0_0n t0_1p t0_1n t0_2p t0_2n t0_3p t0_3n t1_0p t1_0n t1_1p t1_1n t1_2p t1_2n t1_3p t1_3n t2_0p t2_0n t2_1p t2_1n t2_2p t2_2n t2_3p t2_3n t3_0p t3_0n t3_1p t3_1n t3_2p t3_2n t3_3p t3_3n

* BIAS
* The spine tails are resistors from a high emitter node, so the reference is only sunk.
xqbias ib ib ebias vss npn13G2 Nx=1
xrbias ebias vss vss rppd w=0.5u l=11.5u

* LINE DRIVER 0
* One driver per phase feeds both halves of the spine, 2 x 75 fF of line and four taps.
xd0a d0n i0p d0t vss npn13G2 Nx=1
xd0b d0n i0p d0t vss npn13G2 Nx=1
xd0c d0p i0n d0t vss npn13G2 Nx=1
xd0d d0p i0n d0t vss npn13G2 Nx=1
xrd0t d0t vss vss rppd w=4u l=11.4u          ; 2 mA from about 1.52 V
xrd0p vcc d0p vss rppd w=8u l=4.35u          ; 150 ohm, 0.3 V swing, wide for matching
xrd0n vcc d0n vss rppd w=8u l=4.35u
xcw0ip i0p vss cparasitic c=5f
xcw0in i0n vss cparasitic c=5f

* LINE DRIVER 1
xd1a d1n i1p d1t vss npn13G2 Nx=1
xd1b d1n i1p d1t vss npn13G2 Nx=1
xd1c d1p i1n d1t vss npn13G2 Nx=1
xd1d d1p i1n d1t vss npn13G2 Nx=1
xrd1t d1t vss vss rppd w=4u l=11.4u
xrd1p vcc d1p vss rppd w=8u l=4.35u
xrd1n vcc d1n vss rppd w=8u l=4.35u
xcw1ip i1p vss cparasitic c=5f
xcw1in i1n vss cparasitic c=5f

* LINE DRIVER 2
xd2a d2n i2p d2t vss npn13G2 Nx=1
xd2b d2n i2p d2t vss npn13G2 Nx=1
xd2c d2p i2n d2t vss npn13G2 Nx=1
xd2d d2p i2n d2t vss npn13G2 Nx=1
xrd2t d2t vss vss rppd w=4u l=11.4u
xrd2p vcc d2p vss rppd w=8u l=4.35u
xrd2n vcc d2n vss rppd w=8u l=4.35u
xcw2ip i2p vss cparasitic c=5f
xcw2in i2n vss cparasitic c=5f

* LINE DRIVER 3
xd3a d3n i3p d3t vss npn13G2 Nx=1
xd3b d3n i3p d3t vss npn13G2 Nx=1
xd3c d3p i3n d3t vss npn13G2 Nx=1
xd3d d3p i3n d3t vss npn13G2 Nx=1
xrd3t d3t vss vss rppd w=4u l=11.4u
xrd3p vcc d3p vss rppd w=8u l=4.35u
xrd3n vcc d3n vss rppd w=8u l=4.35u
xcw3ip i3p vss cparasitic c=5f
xcw3in i3n vss cparasitic c=5f

* LINES 0
* Metal3/Metal4 pair, 0.15 ohm/um and 0.2 fF/um a side, in 62.5 um sections. The
* taps sit at section 2 (125 um) and section 6 (375 um) on each side, and every phase
* runs the same length to a tap. The resistors are plain R cards with the terms of
* the kit's Rparasitic (res_rpara and its temperature coefficient), because sign-off
* does not accept that subcircuit in a schematic.
xc0lp0 d0p vss cparasitic c=6.25f
r0lp1 d0p w0lp1 r={9.375*res_rpara} tc1=3.53e-3
xc0lp1 w0lp1 vss cparasitic c=12.5f
r0lp2 w0lp1 w0lp2 r={9.375*res_rpara} tc1=3.53e-3
xc0lp2 w0lp2 vss cparasitic c=12.5f
r0lp3 w0lp2 w0lp3 r={9.375*res_rpara} tc1=3.53e-3
xc0lp3 w0lp3 vss cparasitic c=12.5f
r0lp4 w0lp3 w0lp4 r={9.375*res_rpara} tc1=3.53e-3
xc0lp4 w0lp4 vss cparasitic c=12.5f
r0lp5 w0lp4 w0lp5 r={9.375*res_rpara} tc1=3.53e-3
xc0lp5 w0lp5 vss cparasitic c=12.5f
r0lp6 w0lp5 w0lp6 r={9.375*res_rpara} tc1=3.53e-3
xc0lp6 w0lp6 vss cparasitic c=6.25f
xc0ln0 d0n vss cparasitic c=6.25f
r0ln1 d0n w0ln1 r={9.375*res_rpara} tc1=3.53e-3
xc0ln1 w0ln1 vss cparasitic c=12.5f
r0ln2 w0ln1 w0ln2 r={9.375*res_rpara} tc1=3.53e-3
xc0ln2 w0ln2 vss cparasitic c=12.5f
r0ln3 w0ln2 w0ln3 r={9.375*res_rpara} tc1=3.53e-3
xc0ln3 w0ln3 vss cparasitic c=12.5f
r0ln4 w0ln3 w0ln4 r={9.375*res_rpara} tc1=3.53e-3
xc0ln4 w0ln4 vss cparasitic c=12.5f
r0ln5 w0ln4 w0ln5 r={9.375*res_rpara} tc1=3.53e-3
xc0ln5 w0ln5 vss cparasitic c=12.5f
r0ln6 w0ln5 w0ln6 r={9.375*res_rpara} tc1=3.53e-3
xc0ln6 w0ln6 vss cparasitic c=6.25f
xc0rp0 d0p vss cparasitic c=6.25f
r0rp1 d0p w0rp1 r={9.375*res_rpara} tc1=3.53e-3
xc0rp1 w0rp1 vss cparasitic c=12.5f
r0rp2 w0rp1 w0rp2 r={9.375*res_rpara} tc1=3.53e-3
xc0rp2 w0rp2 vss cparasitic c=12.5f
r0rp3 w0rp2 w0rp3 r={9.375*res_rpara} tc1=3.53e-3
xc0rp3 w0rp3 vss cparasitic c=12.5f
r0rp4 w0rp3 w0rp4 r={9.375*res_rpara} tc1=3.53e-3
xc0rp4 w0rp4 vss cparasitic c=12.5f
r0rp5 w0rp4 w0rp5 r={9.375*res_rpara} tc1=3.53e-3
xc0rp5 w0rp5 vss cparasitic c=12.5f
r0rp6 w0rp5 w0rp6 r={9.375*res_rpara} tc1=3.53e-3
xc0rp6 w0rp6 vss cparasitic c=6.25f
xc0rn0 d0n vss cparasitic c=6.25f
r0rn1 d0n w0rn1 r={9.375*res_rpara} tc1=3.53e-3
xc0rn1 w0rn1 vss cparasitic c=12.5f
r0rn2 w0rn1 w0rn2 r={9.375*res_rpara} tc1=3.53e-3
xc0rn2 w0rn2 vss cparasitic c=12.5f
r0rn3 w0rn2 w0rn3 r={9.375*res_rpara} tc1=3.53e-3
xc0rn3 w0rn3 vss cparasitic c=12.5f
r0rn4 w0rn3 w0rn4 r={9.375*res_rpara} tc1=3.53e-3
xc0rn4 w0rn4 vss cparasitic c=12.5f
r0rn5 w0rn4 w0rn5 r={9.375*res_rpara} tc1=3.53e-3
xc0rn5 w0rn5 vss cparasitic c=12.5f
r0rn6 w0rn5 w0rn6 r={9.375*res_rpara} tc1=3.53e-3
xc0rn6 w0rn6 vss cparasitic c=6.25f

* LINES 1
xc1lp0 d1p vss cparasitic c=6.25f
r1lp1 d1p w1lp1 r={9.375*res_rpara} tc1=3.53e-3
xc1lp1 w1lp1 vss cparasitic c=12.5f
r1lp2 w1lp1 w1lp2 r={9.375*res_rpara} tc1=3.53e-3
xc1lp2 w1lp2 vss cparasitic c=12.5f
r1lp3 w1lp2 w1lp3 r={9.375*res_rpara} tc1=3.53e-3
xc1lp3 w1lp3 vss cparasitic c=12.5f
r1lp4 w1lp3 w1lp4 r={9.375*res_rpara} tc1=3.53e-3
xc1lp4 w1lp4 vss cparasitic c=12.5f
r1lp5 w1lp4 w1lp5 r={9.375*res_rpara} tc1=3.53e-3
xc1lp5 w1lp5 vss cparasitic c=12.5f
r1lp6 w1lp5 w1lp6 r={9.375*res_rpara} tc1=3.53e-3
xc1lp6 w1lp6 vss cparasitic c=6.25f
xc1ln0 d1n vss cparasitic c=6.25f
r1ln1 d1n w1ln1 r={9.375*res_rpara} tc1=3.53e-3
xc1ln1 w1ln1 vss cparasitic c=12.5f
r1ln2 w1ln1 w1ln2 r={9.375*res_rpara} tc1=3.53e-3
xc1ln2 w1ln2 vss cparasitic c=12.5f
r1ln3 w1ln2 w1ln3 r={9.375*res_rpara} tc1=3.53e-3
xc1ln3 w1ln3 vss cparasitic c=12.5f
r1ln4 w1ln3 w1ln4 r={9.375*res_rpara} tc1=3.53e-3
xc1ln4 w1ln4 vss cparasitic c=12.5f
r1ln5 w1ln4 w1ln5 r={9.375*res_rpara} tc1=3.53e-3
xc1ln5 w1ln5 vss cparasitic c=12.5f
r1ln6 w1ln5 w1ln6 r={9.375*res_rpara} tc1=3.53e-3
xc1ln6 w1ln6 vss cparasitic c=6.25f
xc1rp0 d1p vss cparasitic c=6.25f
r1rp1 d1p w1rp1 r={9.375*res_rpara} tc1=3.53e-3
xc1rp1 w1rp1 vss cparasitic c=12.5f
r1rp2 w1rp1 w1rp2 r={9.375*res_rpara} tc1=3.53e-3
xc1rp2 w1rp2 vss cparasitic c=12.5f
r1rp3 w1rp2 w1rp3 r={9.375*res_rpara} tc1=3.53e-3
xc1rp3 w1rp3 vss cparasitic c=12.5f
r1rp4 w1rp3 w1rp4 r={9.375*res_rpara} tc1=3.53e-3
xc1rp4 w1rp4 vss cparasitic c=12.5f
r1rp5 w1rp4 w1rp5 r={9.375*res_rpara} tc1=3.53e-3
xc1rp5 w1rp5 vss cparasitic c=12.5f
r1rp6 w1rp5 w1rp6 r={9.375*res_rpara} tc1=3.53e-3
xc1rp6 w1rp6 vss cparasitic c=6.25f
xc1rn0 d1n vss cparasitic c=6.25f
r1rn1 d1n w1rn1 r={9.375*res_rpara} tc1=3.53e-3
xc1rn1 w1rn1 vss cparasitic c=12.5f
r1rn2 w1rn1 w1rn2 r={9.375*res_rpara} tc1=3.53e-3
xc1rn2 w1rn2 vss cparasitic c=12.5f
r1rn3 w1rn2 w1rn3 r={9.375*res_rpara} tc1=3.53e-3
xc1rn3 w1rn3 vss cparasitic c=12.5f
r1rn4 w1rn3 w1rn4 r={9.375*res_rpara} tc1=3.53e-3
xc1rn4 w1rn4 vss cparasitic c=12.5f
r1rn5 w1rn4 w1rn5 r={9.375*res_rpara} tc1=3.53e-3
xc1rn5 w1rn5 vss cparasitic c=12.5f
r1rn6 w1rn5 w1rn6 r={9.375*res_rpara} tc1=3.53e-3
xc1rn6 w1rn6 vss cparasitic c=6.25f

* LINES 2
xc2lp0 d2p vss cparasitic c=6.25f
r2lp1 d2p w2lp1 r={9.375*res_rpara} tc1=3.53e-3
xc2lp1 w2lp1 vss cparasitic c=12.5f
r2lp2 w2lp1 w2lp2 r={9.375*res_rpara} tc1=3.53e-3
xc2lp2 w2lp2 vss cparasitic c=12.5f
r2lp3 w2lp2 w2lp3 r={9.375*res_rpara} tc1=3.53e-3
xc2lp3 w2lp3 vss cparasitic c=12.5f
r2lp4 w2lp3 w2lp4 r={9.375*res_rpara} tc1=3.53e-3
xc2lp4 w2lp4 vss cparasitic c=12.5f
r2lp5 w2lp4 w2lp5 r={9.375*res_rpara} tc1=3.53e-3
xc2lp5 w2lp5 vss cparasitic c=12.5f
r2lp6 w2lp5 w2lp6 r={9.375*res_rpara} tc1=3.53e-3
xc2lp6 w2lp6 vss cparasitic c=6.25f
xc2ln0 d2n vss cparasitic c=6.25f
r2ln1 d2n w2ln1 r={9.375*res_rpara} tc1=3.53e-3
xc2ln1 w2ln1 vss cparasitic c=12.5f
r2ln2 w2ln1 w2ln2 r={9.375*res_rpara} tc1=3.53e-3
xc2ln2 w2ln2 vss cparasitic c=12.5f
r2ln3 w2ln2 w2ln3 r={9.375*res_rpara} tc1=3.53e-3
xc2ln3 w2ln3 vss cparasitic c=12.5f
r2ln4 w2ln3 w2ln4 r={9.375*res_rpara} tc1=3.53e-3
xc2ln4 w2ln4 vss cparasitic c=12.5f
r2ln5 w2ln4 w2ln5 r={9.375*res_rpara} tc1=3.53e-3
xc2ln5 w2ln5 vss cparasitic c=12.5f
r2ln6 w2ln5 w2ln6 r={9.375*res_rpara} tc1=3.53e-3
xc2ln6 w2ln6 vss cparasitic c=6.25f
xc2rp0 d2p vss cparasitic c=6.25f
r2rp1 d2p w2rp1 r={9.375*res_rpara} tc1=3.53e-3
xc2rp1 w2rp1 vss cparasitic c=12.5f
r2rp2 w2rp1 w2rp2 r={9.375*res_rpara} tc1=3.53e-3
xc2rp2 w2rp2 vss cparasitic c=12.5f
r2rp3 w2rp2 w2rp3 r={9.375*res_rpara} tc1=3.53e-3
xc2rp3 w2rp3 vss cparasitic c=12.5f
r2rp4 w2rp3 w2rp4 r={9.375*res_rpara} tc1=3.53e-3
xc2rp4 w2rp4 vss cparasitic c=12.5f
r2rp5 w2rp4 w2rp5 r={9.375*res_rpara} tc1=3.53e-3
xc2rp5 w2rp5 vss cparasitic c=12.5f
r2rp6 w2rp5 w2rp6 r={9.375*res_rpara} tc1=3.53e-3
xc2rp6 w2rp6 vss cparasitic c=6.25f
xc2rn0 d2n vss cparasitic c=6.25f
r2rn1 d2n w2rn1 r={9.375*res_rpara} tc1=3.53e-3
xc2rn1 w2rn1 vss cparasitic c=12.5f
r2rn2 w2rn1 w2rn2 r={9.375*res_rpara} tc1=3.53e-3
xc2rn2 w2rn2 vss cparasitic c=12.5f
r2rn3 w2rn2 w2rn3 r={9.375*res_rpara} tc1=3.53e-3
xc2rn3 w2rn3 vss cparasitic c=12.5f
r2rn4 w2rn3 w2rn4 r={9.375*res_rpara} tc1=3.53e-3
xc2rn4 w2rn4 vss cparasitic c=12.5f
r2rn5 w2rn4 w2rn5 r={9.375*res_rpara} tc1=3.53e-3
xc2rn5 w2rn5 vss cparasitic c=12.5f
r2rn6 w2rn5 w2rn6 r={9.375*res_rpara} tc1=3.53e-3
xc2rn6 w2rn6 vss cparasitic c=6.25f

* LINES 3
xc3lp0 d3p vss cparasitic c=6.25f
r3lp1 d3p w3lp1 r={9.375*res_rpara} tc1=3.53e-3
xc3lp1 w3lp1 vss cparasitic c=12.5f
r3lp2 w3lp1 w3lp2 r={9.375*res_rpara} tc1=3.53e-3
xc3lp2 w3lp2 vss cparasitic c=12.5f
r3lp3 w3lp2 w3lp3 r={9.375*res_rpara} tc1=3.53e-3
xc3lp3 w3lp3 vss cparasitic c=12.5f
r3lp4 w3lp3 w3lp4 r={9.375*res_rpara} tc1=3.53e-3
xc3lp4 w3lp4 vss cparasitic c=12.5f
r3lp5 w3lp4 w3lp5 r={9.375*res_rpara} tc1=3.53e-3
xc3lp5 w3lp5 vss cparasitic c=12.5f
r3lp6 w3lp5 w3lp6 r={9.375*res_rpara} tc1=3.53e-3
xc3lp6 w3lp6 vss cparasitic c=6.25f
xc3ln0 d3n vss cparasitic c=6.25f
r3ln1 d3n w3ln1 r={9.375*res_rpara} tc1=3.53e-3
xc3ln1 w3ln1 vss cparasitic c=12.5f
r3ln2 w3ln1 w3ln2 r={9.375*res_rpara} tc1=3.53e-3
xc3ln2 w3ln2 vss cparasitic c=12.5f
r3ln3 w3ln2 w3ln3 r={9.375*res_rpara} tc1=3.53e-3
xc3ln3 w3ln3 vss cparasitic c=12.5f
r3ln4 w3ln3 w3ln4 r={9.375*res_rpara} tc1=3.53e-3
xc3ln4 w3ln4 vss cparasitic c=12.5f
r3ln5 w3ln4 w3ln5 r={9.375*res_rpara} tc1=3.53e-3
xc3ln5 w3ln5 vss cparasitic c=12.5f
r3ln6 w3ln5 w3ln6 r={9.375*res_rpara} tc1=3.53e-3
xc3ln6 w3ln6 vss cparasitic c=6.25f
xc3rp0 d3p vss cparasitic c=6.25f
r3rp1 d3p w3rp1 r={9.375*res_rpara} tc1=3.53e-3
xc3rp1 w3rp1 vss cparasitic c=12.5f
r3rp2 w3rp1 w3rp2 r={9.375*res_rpara} tc1=3.53e-3
xc3rp2 w3rp2 vss cparasitic c=12.5f
r3rp3 w3rp2 w3rp3 r={9.375*res_rpara} tc1=3.53e-3
xc3rp3 w3rp3 vss cparasitic c=12.5f
r3rp4 w3rp3 w3rp4 r={9.375*res_rpara} tc1=3.53e-3
xc3rp4 w3rp4 vss cparasitic c=12.5f
r3rp5 w3rp4 w3rp5 r={9.375*res_rpara} tc1=3.53e-3
xc3rp5 w3rp5 vss cparasitic c=12.5f
r3rp6 w3rp5 w3rp6 r={9.375*res_rpara} tc1=3.53e-3
xc3rp6 w3rp6 vss cparasitic c=6.25f
xc3rn0 d3n vss cparasitic c=6.25f
r3rn1 d3n w3rn1 r={9.375*res_rpara} tc1=3.53e-3
xc3rn1 w3rn1 vss cparasitic c=12.5f
r3rn2 w3rn1 w3rn2 r={9.375*res_rpara} tc1=3.53e-3
xc3rn2 w3rn2 vss cparasitic c=12.5f
r3rn3 w3rn2 w3rn3 r={9.375*res_rpara} tc1=3.53e-3
xc3rn3 w3rn3 vss cparasitic c=12.5f
r3rn4 w3rn3 w3rn4 r={9.375*res_rpara} tc1=3.53e-3
xc3rn4 w3rn4 vss cparasitic c=12.5f
r3rn5 w3rn4 w3rn5 r={9.375*res_rpara} tc1=3.53e-3
xc3rn5 w3rn5 vss cparasitic c=12.5f
r3rn6 w3rn5 w3rn6 r={9.375*res_rpara} tc1=3.53e-3
xc3rn6 w3rn6 vss cparasitic c=6.25f

* TAP 0_0
* Two instances a side because the tap pair offset moves the edge at the lane.
xx00a t0_0n w0lp6 x00t vss npn13G2 Nx=1
xx00b t0_0n w0lp6 x00t vss npn13G2 Nx=1
xx00c t0_0p w0ln6 x00t vss npn13G2 Nx=1
xx00d t0_0p w0ln6 x00t vss npn13G2 Nx=1
xrx00t x00t vss vss rppd w=1u l=22.2u        ; 0.27 mA
xrx00p vcc t0_0p vss rppd w=2u l=8.2u         ; 1.1 k, 0.3 V swing, wide for matching
xrx00n vcc t0_0n vss rppd w=2u l=8.2u
xcwx00p t0_0p vss cparasitic c=5f
xcwx00n t0_0n vss cparasitic c=5f

* TAP 0_1
xx01a t0_1n w1lp6 x01t vss npn13G2 Nx=1
xx01b t0_1n w1lp6 x01t vss npn13G2 Nx=1
xx01c t0_1p w1ln6 x01t vss npn13G2 Nx=1
xx01d t0_1p w1ln6 x01t vss npn13G2 Nx=1
xrx01t x01t vss vss rppd w=1u l=22.2u
xrx01p vcc t0_1p vss rppd w=2u l=8.2u
xrx01n vcc t0_1n vss rppd w=2u l=8.2u
xcwx01p t0_1p vss cparasitic c=5f
xcwx01n t0_1n vss cparasitic c=5f

* TAP 0_2
xx02a t0_2n w2lp6 x02t vss npn13G2 Nx=1
xx02b t0_2n w2lp6 x02t vss npn13G2 Nx=1
xx02c t0_2p w2ln6 x02t vss npn13G2 Nx=1
xx02d t0_2p w2ln6 x02t vss npn13G2 Nx=1
xrx02t x02t vss vss rppd w=1u l=22.2u
xrx02p vcc t0_2p vss rppd w=2u l=8.2u
xrx02n vcc t0_2n vss rppd w=2u l=8.2u
xcwx02p t0_2p vss cparasitic c=5f
xcwx02n t0_2n vss cparasitic c=5f

* TAP 0_3
xx03a t0_3n w3lp6 x03t vss npn13G2 Nx=1
xx03b t0_3n w3lp6 x03t vss npn13G2 Nx=1
xx03c t0_3p w3ln6 x03t vss npn13G2 Nx=1
xx03d t0_3p w3ln6 x03t vss npn13G2 Nx=1
xrx03t x03t vss vss rppd w=1u l=22.2u
xrx03p vcc t0_3p vss rppd w=2u l=8.2u
xrx03n vcc t0_3n vss rppd w=2u l=8.2u
xcwx03p t0_3p vss cparasitic c=5f
xcwx03n t0_3n vss cparasitic c=5f

* TAP 1_0
xx10a t1_0n w0lp2 x10t vss npn13G2 Nx=1
xx10b t1_0n w0lp2 x10t vss npn13G2 Nx=1
xx10c t1_0p w0ln2 x10t vss npn13G2 Nx=1
xx10d t1_0p w0ln2 x10t vss npn13G2 Nx=1
xrx10t x10t vss vss rppd w=1u l=22.2u
xrx10p vcc t1_0p vss rppd w=2u l=8.2u
xrx10n vcc t1_0n vss rppd w=2u l=8.2u
xcwx10p t1_0p vss cparasitic c=5f
xcwx10n t1_0n vss cparasitic c=5f

* TAP 1_1
xx11a t1_1n w1lp2 x11t vss npn13G2 Nx=1
xx11b t1_1n w1lp2 x11t vss npn13G2 Nx=1
xx11c t1_1p w1ln2 x11t vss npn13G2 Nx=1
xx11d t1_1p w1ln2 x11t vss npn13G2 Nx=1
xrx11t x11t vss vss rppd w=1u l=22.2u
xrx11p vcc t1_1p vss rppd w=2u l=8.2u
xrx11n vcc t1_1n vss rppd w=2u l=8.2u
xcwx11p t1_1p vss cparasitic c=5f
xcwx11n t1_1n vss cparasitic c=5f

* TAP 1_2
xx12a t1_2n w2lp2 x12t vss npn13G2 Nx=1
xx12b t1_2n w2lp2 x12t vss npn13G2 Nx=1
xx12c t1_2p w2ln2 x12t vss npn13G2 Nx=1
xx12d t1_2p w2ln2 x12t vss npn13G2 Nx=1
xrx12t x12t vss vss rppd w=1u l=22.2u
xrx12p vcc t1_2p vss rppd w=2u l=8.2u
xrx12n vcc t1_2n vss rppd w=2u l=8.2u
xcwx12p t1_2p vss cparasitic c=5f
xcwx12n t1_2n vss cparasitic c=5f

* TAP 1_3
xx13a t1_3n w3lp2 x13t vss npn13G2 Nx=1
xx13b t1_3n w3lp2 x13t vss npn13G2 Nx=1
xx13c t1_3p w3ln2 x13t vss npn13G2 Nx=1
xx13d t1_3p w3ln2 x13t vss npn13G2 Nx=1
xrx13t x13t vss vss rppd w=1u l=22.2u
xrx13p vcc t1_3p vss rppd w=2u l=8.2u
xrx13n vcc t1_3n vss rppd w=2u l=8.2u
xcwx13p t1_3p vss cparasitic c=5f
xcwx13n t1_3n vss cparasitic c=5f

* TAP 2_0
xx20a t2_0n w0rp2 x20t vss npn13G2 Nx=1
xx20b t2_0n w0rp2 x20t vss npn13G2 Nx=1
xx20c t2_0p w0rn2 x20t vss npn13G2 Nx=1
xx20d t2_0p w0rn2 x20t vss npn13G2 Nx=1
xrx20t x20t vss vss rppd w=1u l=22.2u
xrx20p vcc t2_0p vss rppd w=2u l=8.2u
xrx20n vcc t2_0n vss rppd w=2u l=8.2u
xcwx20p t2_0p vss cparasitic c=5f
xcwx20n t2_0n vss cparasitic c=5f

* TAP 2_1
xx21a t2_1n w1rp2 x21t vss npn13G2 Nx=1
xx21b t2_1n w1rp2 x21t vss npn13G2 Nx=1
xx21c t2_1p w1rn2 x21t vss npn13G2 Nx=1
xx21d t2_1p w1rn2 x21t vss npn13G2 Nx=1
xrx21t x21t vss vss rppd w=1u l=22.2u
xrx21p vcc t2_1p vss rppd w=2u l=8.2u
xrx21n vcc t2_1n vss rppd w=2u l=8.2u
xcwx21p t2_1p vss cparasitic c=5f
xcwx21n t2_1n vss cparasitic c=5f

* TAP 2_2
xx22a t2_2n w2rp2 x22t vss npn13G2 Nx=1
xx22b t2_2n w2rp2 x22t vss npn13G2 Nx=1
xx22c t2_2p w2rn2 x22t vss npn13G2 Nx=1
xx22d t2_2p w2rn2 x22t vss npn13G2 Nx=1
xrx22t x22t vss vss rppd w=1u l=22.2u
xrx22p vcc t2_2p vss rppd w=2u l=8.2u
xrx22n vcc t2_2n vss rppd w=2u l=8.2u
xcwx22p t2_2p vss cparasitic c=5f
xcwx22n t2_2n vss cparasitic c=5f

* TAP 2_3
xx23a t2_3n w3rp2 x23t vss npn13G2 Nx=1
xx23b t2_3n w3rp2 x23t vss npn13G2 Nx=1
xx23c t2_3p w3rn2 x23t vss npn13G2 Nx=1
xx23d t2_3p w3rn2 x23t vss npn13G2 Nx=1
xrx23t x23t vss vss rppd w=1u l=22.2u
xrx23p vcc t2_3p vss rppd w=2u l=8.2u
xrx23n vcc t2_3n vss rppd w=2u l=8.2u
xcwx23p t2_3p vss cparasitic c=5f
xcwx23n t2_3n vss cparasitic c=5f

* TAP 3_0
xx30a t3_0n w0rp6 x30t vss npn13G2 Nx=1
xx30b t3_0n w0rp6 x30t vss npn13G2 Nx=1
xx30c t3_0p w0rn6 x30t vss npn13G2 Nx=1
xx30d t3_0p w0rn6 x30t vss npn13G2 Nx=1
xrx30t x30t vss vss rppd w=1u l=22.2u
xrx30p vcc t3_0p vss rppd w=2u l=8.2u
xrx30n vcc t3_0n vss rppd w=2u l=8.2u
xcwx30p t3_0p vss cparasitic c=5f
xcwx30n t3_0n vss cparasitic c=5f

* TAP 3_1
xx31a t3_1n w1rp6 x31t vss npn13G2 Nx=1
xx31b t3_1n w1rp6 x31t vss npn13G2 Nx=1
xx31c t3_1p w1rn6 x31t vss npn13G2 Nx=1
xx31d t3_1p w1rn6 x31t vss npn13G2 Nx=1
xrx31t x31t vss vss rppd w=1u l=22.2u
xrx31p vcc t3_1p vss rppd w=2u l=8.2u
xrx31n vcc t3_1n vss rppd w=2u l=8.2u
xcwx31p t3_1p vss cparasitic c=5f
xcwx31n t3_1n vss cparasitic c=5f

* TAP 3_2
xx32a t3_2n w2rp6 x32t vss npn13G2 Nx=1
xx32b t3_2n w2rp6 x32t vss npn13G2 Nx=1
xx32c t3_2p w2rn6 x32t vss npn13G2 Nx=1
xx32d t3_2p w2rn6 x32t vss npn13G2 Nx=1
xrx32t x32t vss vss rppd w=1u l=22.2u
xrx32p vcc t3_2p vss rppd w=2u l=8.2u
xrx32n vcc t3_2n vss rppd w=2u l=8.2u
xcwx32p t3_2p vss cparasitic c=5f
xcwx32n t3_2n vss cparasitic c=5f

* TAP 3_3
xx33a t3_3n w3rp6 x33t vss npn13G2 Nx=1
xx33b t3_3n w3rp6 x33t vss npn13G2 Nx=1
xx33c t3_3p w3rn6 x33t vss npn13G2 Nx=1
xx33d t3_3p w3rn6 x33t vss npn13G2 Nx=1
xrx33t x33t vss vss rppd w=1u l=22.2u
xrx33p vcc t3_3p vss rppd w=2u l=8.2u
xrx33n vcc t3_3n vss rppd w=2u l=8.2u
xcwx33p t3_3p vss cparasitic c=5f
xcwx33n t3_3n vss cparasitic c=5f

.ends spine
