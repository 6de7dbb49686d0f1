model bench: the whole macro's gain at 10 MHz over a set of codes, and on one of its decks noise and the servo's band at code 63
.include @HEADER@
.include @NETLIST@
.param inac=1 tonea=0 toneb=1 tonec=1 codea=63 codeb=63 tcode=1 vamp=0 ftone=10Meg fastmode=0
.include @ROOT@/benches/include/sources.spice
.include @ROOT@/build/pga.spice
.include @ROOT@/benches/include/amp.spice
* klu breaks .noise
.option sparse

* static gain code at dvdd levels, changed by alter so that the circuit is not reloaded
Vg0 g0s 0 {vdig}
Vg1 g1s 0 {vdig}
Vg2 g2s 0 {vdig}
Vg3 g3s 0 {vdig}
Vg4 g4s 0 {vdig}
Vg5 g5s 0 {vdig}
Rg0 g0s g0 100
Rg1 g1s g1 100
Rg2 g2s g2 100
Rg3 g3s g3 100
Rg4 g4s g4 100
Rg5 g5s g5 100

.control
set wr_singlescale
set wr_vecnames
option method=gear

@BAND@
* gain at 10 MHz at every code
@CODE_STEPS@
.endc
.end
