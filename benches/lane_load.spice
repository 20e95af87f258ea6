.subckt lane_load vcc vss inp inn

* SAMPLER INPUT PAIR
xq1 vcc inp tail vss npn13G2 Nx=1
xq2 vcc inn tail vss npn13G2 Nx=1
xrtail tail vss vss rppd w=0.5u l=14u        ; about 0.2 mA

* SAMPLER WIRING AND SWITCH CAPACITANCE
xcp inp vss cparasitic c=16f
xcn inn vss cparasitic c=16f

.ends lane_load
