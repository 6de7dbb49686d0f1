noise bench: input-referred noise at 10 MHz, code 63, servo in normal mode
.param inac=1 tonea=0 toneb=1 tonec=1 codea=63 codeb=63 tcode=1 vamp=0 ftone=10Meg
.include benches/include/sources.spice
.include benches/include/code.spice
.include build/pga.spice
.include cells/pga_core.spice

Vpds pds 0 0
Rpd pds pd 100
Vfasts fasts 0 0
Rfast fasts fast 100

xdut avdd dvdd 0 inp inn outp outn outp outn iref pd fast g0 g1 g2 g3 g4 g5 pga_amp

* klu breaks .noise
.option sparse

.control
noise v(outp, outn) vinp lin 1 10Meg 10Meg 1
print all > noise_contributions.txt
.endc
.end
