.subckt lf vtune vss
xr1 vtune z vss rppd w=2u l=30.5u          ; 4.0 kohm, zero with C1 near 1.1 MHz
xc1 z vss cap_cmim w=155u l=155u           ; 36 pF
xc2 vtune vss cap_cmim w=34.6u l=34.6u     ; 1.8 pF, C1/20, pole near 23 MHz against the reference ripple
.ends lf
