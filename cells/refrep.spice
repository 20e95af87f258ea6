.subckt refrep vcc vss clk outp outn ibo

* BIAS
* The bias block has no spare output, so resistors from vcc set the currents.
xrm vcc nm vss rppd w=0.5u l=62u                            ; 32 k, about 50 uA
xnm nm nm vss vss sg13_hv_nmos w=4u l=0.5u
xcnm nm vss cap_cmim w=10u l=10u                            ; holds the mirror gate against the tail's swing
xro vcc ibo vss rppd w=0.5u l=74u                           ; 38 k, about 50 uA into the cml2cmos diode

* SAMPLER CLOCK PATH
* A copy of one switch's gate discharge in the bootstrapped sampler: the nmos
* that grounds the gate on clk, the pmos that lets it ride in track, and the
* gate's own load, where the detector's input device stands in for the switch.
* The copy rests at vcc instead of riding 1.9 V above the input, which makes it
* cross a few ps early. The second side, the clock inverter and the bottom-
* plate switches load clk as in the sampler.
xngr rg clk vss vss sg13_hv_nmos w=2u l=0.45u
xptr rg clk vcc vcc sg13_hv_pmos w=1u l=0.4u
xpcr vcc rg vcc vcc sg13_hv_pmos w=0.5u l=0.4u
xnir vss rg vss vss sg13_hv_nmos w=1u l=0.45u
xwrg rg vss cparasitic c=2f
xngx rx clk vss vss sg13_hv_nmos w=2u l=0.45u
xptx rx clk vcc vcc sg13_hv_pmos w=1u l=0.4u
xnsx vss rx vss vss sg13_hv_nmos w=5u l=0.45u
xwrx rx vss cparasitic c=2f
xpck clkb clk vcc vcc sg13_hv_pmos w=2u l=0.45u
xnck clkb clk vss vss sg13_hv_nmos w=1u l=0.45u
xnkb vss clkb vss vss sg13_hv_nmos w=12u l=0.45u           ; track sinks, dummy inverter, level-down
xnqp vss clk vss vss sg13_hv_nmos w=1u l=0.45u
xnqn vss clk vss vss sg13_hv_nmos w=1u l=0.45u
xnlc vss clk vss vss sg13_hv_nmos w=1u l=0.45u
xwclk clk vss cparasitic c=5f
xwclkb clkb vss cparasitic c=3f

* TURN-OFF DETECTOR
* A thick-oxide pair takes the copied gate against vth and steers its tail
* between two loads with the swing of a div32 output gate. It stands in for
* that gate ahead of the cml2cmos, and outp rises as the switches open. The
* switches open near 1.4 V, but vth sits at 1.75 V, because below about 1.6 V
* the tail runs out of headroom and the swing collapses. The vth taps are the
* trim that matches the replica to the sampler.
xrth vcc vth vss rppd w=0.5u l=14.6u                        ; 7.5 k
xrtl vth vss vss rppd w=0.5u l=34u                          ; 17.5 k
xcth vth vss cap_cmim w=4u l=4u
xnda outp rg st vss sg13_hv_nmos w=4u l=0.45u
xndb outn vth st vss sg13_hv_nmos w=4u l=0.45u
xnst st nm vss vss sg13_hv_nmos w=16u l=0.5u                ; 4 x 50 uA
xrdp vcc outp vss rppd w=1u l=7.5u                          ; 2 k, 0.3 V at the 150 uA that the tail gives at 0.55 V
xrdn vcc outn vss rppd w=1u l=7.5u
xwdp outp vss cparasitic c=4f
xwdn outn vss cparasitic c=4f

.ends refrep
