.subckt phbuf vcc vss ib inp inn outp outn auxp auxn

* BIAS
xqbias ib ib ebias vss npn13G2 Nx=1
xrbias ebias vss vss rppd w=0.5u l=11.5u    ; 6 k, 0.3 V of degeneration at 50 uA

* OUTPUT PAIR
* Two instances a side because this pair's offset moves the phase edge.
xqo1 outn inp tailo vss npn13G2 Nx=1
xqo2 outn inp tailo vss npn13G2 Nx=1
xqo3 outp inn tailo vss npn13G2 Nx=1
xqo4 outp inn tailo vss npn13G2 Nx=1
xqto tailo ib eto vss npn13G2 Nx=8           ; 11:1 mirror, Nx keeps the densities close
xreto eto vss vss rppd w=1u l=1.78u          ; 0.55 mA
xrlop vcc outp vss rppd w=3u l=7.13u         ; 640 ohm, 0.35 V swing, wide for matching
xrlon vcc outn vss rppd w=3u l=7.13u

* ISOLATION PAIR
xqa1 auxn inp taila vss npn13G2 Nx=1
xqa2 auxp inn taila vss npn13G2 Nx=1
xqta taila ib eta vss npn13G2 Nx=8
xreta eta vss vss rppd w=1u l=1.6u           ; 0.6 mA
xrlap vcc auxp vss rppd w=1u l=2.0u          ; 585 ohm
xrlan vcc auxn vss rppd w=1u l=2.0u

* WIRES
xcwip inp vss cparasitic c=2f
xcwin inn vss cparasitic c=2f
xcwop outp vss cparasitic c=5f
xcwon outn vss cparasitic c=5f
xcwap auxp vss cparasitic c=5f
xcwan auxn vss cparasitic c=5f

.ends phbuf
