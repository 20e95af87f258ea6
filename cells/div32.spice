.subckt div32 vcc vss ib wide inp inn i1p i1n i2p i2n i3p i3n d4p d4n d16p d16n d32p d32n wp wn

* BIAS
* Tails are npn13G2 at 50 uA an emitter over 5 k / Nx, so each tail is a whole
* multiple of ib and tracks it over temperature.
xqb ib ib eb vss npn13G2 Nx=1
xrb eb vss vss rppd w=1u l=19.2u

* RING PHASE FOLLOWERS
* Every phase gets the same follower, so the four isolation buffers are loaded alike.
xf0 vcc vss inp inn k0p k0n div32_follower cur=60u
xf1 vcc vss i1p i1n k1p k1n div32_follower cur=60u
xf2 vcc vss i2p i2n k2p k2n div32_follower cur=60u
xf3 vcc vss i3p i3n k3p k3n div32_follower cur=60u

* RIPPLE DIVIDER
* Stage k keeps its master in m{k} and its output in q{k} (d4 and d16 for k = 2
* and 4). With bit k high when q{k}p is high, the count falls by one on every
* phase-0 rising edge, and q5 rises on the step from 0 to 31.
xs1m vcc vss q1n q1p k0n k0p m1p m1n ib div32_latch nx=3  $ 150 uA still divides at 5 GHz
xs1s vcc vss m1p m1n k0p k0n q1p q1n ib div32_latch nx=3
xe1 vcc vss q1p q1n e1p e1n div32_follower cur=50u

xs2m vcc vss d4n d4p e1n e1p m2p m2n ib div32_latch nx=2  $ d4 also drives the pulser pair
xs2s vcc vss m2p m2n e1p e1n d4p d4n ib div32_latch nx=2
xe2 vcc vss d4p d4n e2p e2n div32_follower cur=50u

xs3m vcc vss q3n q3p e2n e2p m3p m3n ib div32_latch nx=1
xs3s vcc vss m3p m3n e2p e2n q3p q3n ib div32_latch nx=1
xe3 vcc vss q3p q3n e3p e3n div32_follower cur=40u

xs4m vcc vss d16n d16p e3n e3p m4p m4n ib div32_latch nx=1
xs4s vcc vss m4p m4n e3p e3n d16p d16n ib div32_latch nx=1
xe4 vcc vss d16p d16n e4p e4n div32_follower cur=40u

xs5m vcc vss q5n q5p e4n e4p m5p m5n ib div32_latch nx=1
xs5s vcc vss m5p m5n e4p e4n q5p q5n ib div32_latch nx=1

* RESYNC
* q5 settles five clock-to-q delays after its ring edge, nearly two ring periods
* at 4.2 GHz. It is sampled first on the next d4 rising edge, then on the q1
* rising edge after that, so r1 changes a fixed two delays after a known ring edge.
xr0m vcc vss q5p q5n e2n e2p rmp rmn ib div32_latch nx=1
xr0s vcc vss rmp rmn e2p e2n r0p r0n ib div32_latch nx=1
xr1m vcc vss r0p r0n e1n e1p smp smn ib div32_latch nx=2  $ r1 must settle before c1 opens at 4.2 GHz
xr1s vcc vss smp smn e1p e1n r1p r1n ib div32_latch nx=2

* RING-PHASE RETIMING CHAIN
* In eighths of a ring period after the q1 edge that starts the ripple, r1 moves
* at about 50 and the chain latches open at (phase k rising is k, falling k+4):
*   c1 53 (n1), c2 56 (p0), d32 59 (p3), c4 62 (n2), c5 65 (p1), a1 57 (p1)
* The lock window runs from c1 to c5, six eighths either side of d32. The
* acquisition window runs from a1 to c4, two eighths before d32 and three
* after, because the cml2cmos takes about 0.1 period off the end of so short a
* pulse and the pump swallows a few tens of ps at either edge. d32 sits one
* eighth ahead of the phase-0 falling edge at 60, which pays for the latch's
* clock-to-q. The replica on the pfd's ref side repays the output gate and
* cml2cmos.
xc1 vcc vss r1p r1n k1n k1p c1p c1n ib div32_latch nx=4  $ lock window start
xc2 vcc vss c1p c1n k0p k0n c2p c2n ib div32_latch nx=2
xc3 vcc vss c2p c2n k3p k3n c3p c3n ib div32_latch nx=4  $ d32 edge
xc4 vcc vss c3p c3n k2n k2p c4p c4n ib div32_latch nx=4  $ acquisition window end
xc5 vcc vss c4p c4n k1p k1n c5p c5n ib div32_latch nx=4  $ lock window end
xa1 vcc vss c1p c1n k1p k1n a1p a1n ib div32_latch nx=4  $ acquisition window start

* WINDOW SELECT
* One tail serves both window gates, and wide steers it through a thick-oxide
* switch into the emitters of one of them, so the shared bias never sees the
* change. The switches only carry a static current, so they are narrow.
xpwi wideb wide vcc vcc sg13_hv_pmos w=1u l=0.45u
xnwi wideb wide vss vss sg13_hv_nmos w=0.5u l=0.45u
xnsl elock wide ew vss sg13_hv_nmos w=4u l=0.45u
xnsa eacq wideb ew vss sg13_hv_nmos w=4u l=0.45u
xqwt ew ib ewt vss npn13G2 Nx=4
xrwt ewt vss vss rppd w=1u l=4.59u

* OUTPUT GATES
* w = open and not close, a NOR of the open latch's n side and the close
* latch's p side against a mid-swing reference, so both window edges pass the
* same single-level switch. wp - wn is positive inside the window, and that
* sign blocks the pump. d32 leaves through a copy of that gate with one input
* off, and an idle input stage on d32 matches the second one on wp and wn.
xgw vss c1n c5p wp wn vref elock div32_nor
xga vss a1n c4p wp wn vref eacq div32_nor
xrwp vcc wp vss rppd w=1u l=5.56u
xrwn vcc wn vss rppd w=1u l=5.56u
xwwp wp vss cparasitic c=4f
xwwn wn vss cparasitic c=4f
xgd vcc vss c3n vlow d32p d32n vref ib div32_gate
xgx vss c3n vlow d32p d32n vref eidle div32_nor
xnsx eidle vss vss vss sg13_hv_nmos w=4u l=0.45u  $ as the open window switch
xqr vlow ib er vss npn13G2 Nx=1
xrr er vss vss rppd w=1u l=19.2u
xrrh vcc vref vss rppd w=1u l=11.4u  $ 3 k at 50 uA, half the output swing
xrrl vref vlow vss rppd w=1u l=11.4u  $ a low input level for the unused gate input
xcr vref vss cap_cmim w=4u l=4u
.ends

.subckt div32_latch vcc vss dp dn cp cn qp qn bias nx=1
* 0.3 V swing at nx * 50 uA
xrp vcc qp vss rppd w=1u l={(6000/nx-70)/257*1u}
xrn vcc qn vss rppd w=1u l={(6000/nx-70)/257*1u}
xqt1 qn dp et vss npn13G2 Nx=1
xqt2 qp dn et vss npn13G2 Nx=1
xqh1 qn qp eh vss npn13G2 Nx=1
xqh2 qp qn eh vss npn13G2 Nx=1
xqc1 et cp ec vss npn13G2 Nx=1
xqc2 eh cn ec vss npn13G2 Nx=1
xqs ec bias es vss npn13G2 Nx={nx}
xrs es vss vss rppd w=1u l={(5000/nx-70)/257*1u}
xwp qp vss cparasitic c=3f
xwn qn vss cparasitic c=3f
.ends

.subckt div32_gate vcc vss a b op on vref bias
* op = a nor b at 200 uA, 0.3 V swing
xsw vss a b op on vref e div32_nor
xqt e bias et vss npn13G2 Nx=4
xrt et vss vss rppd w=1u l=4.59u
xrp vcc op vss rppd w=1u l=5.56u
xrn vcc on vss rppd w=1u l=5.56u
xwp op vss cparasitic c=4f
xwn on vss cparasitic c=4f
.ends

.subckt div32_nor vss a b op on vref e
xqa op a e vss npn13G2 Nx=1
xqb op b e vss npn13G2 Nx=1
xqr on vref e vss npn13G2 Nx=1
.ends

.subckt div32_follower vcc vss ip in op on cur=100u
* Shifts a clock down one Vbe to drive the lower pair of a latch.
xqp vcc ip op vss npn13G2 Nx=1
xqn vcc in on vss npn13G2 Nx=1
xrp op vss vss rppd w=0.5u l={(1.5/cur-140)*0.5/257*1u}
xrn on vss vss rppd w=0.5u l={(1.5/cur-140)*0.5/257*1u}
xwp op vss cparasitic c=5f
xwn on vss cparasitic c=5f
.ends
