offset bench: differential output at code 63, zero differential input, servo in normal mode
.param inac=0 tonea=0 toneb=1 tonec=1 codea=63 codeb=63 tcode=1 vamp=0 ftone=10Meg
.include benches/include/sources.spice
.include benches/include/code.spice
.include build/pga.spice
.include cells/pga_core.spice

Vpds pds 0 0
Rpd pds pd 100
Vfasts fasts 0 0
Rfast fasts fast 100

xdut avdd dvdd 0 inp inn outp outn outp outn iref pd fast g0 g1 g2 g3 g4 g5 pga_amp

.control
op
let vout_mv = 1e3 * (v(outp) - v(outn))
let steer = (v(xdut.xservo.srcp) - v(xdut.xservo.srcn)) / (v(xdut.xservo.srcp) + v(xdut.xservo.srcn) - 2 * v(xdut.xservo.tail))
echo "vout_mv = $&vout_mv"
echo "steer = $&steer"
.endc
.end
