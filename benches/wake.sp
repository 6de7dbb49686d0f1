wake bench: settling 1 us after power-down release, code 63, sequencer running
.param inac=0 tonea=0 toneb=1 tonec=1 codea=63 codeb=63 tcode=1 vamp=0 ftone=10Meg nclk=45
.include benches/include/sources.spice
.include benches/include/code.spice
.include benches/include/clock.spice
.include build/pga.spice
.include build/pga_seq.spice

* pd comes from a register on clk, so it falls just after the edge at 100 ns
Vpds pds 0 pwl(0 {vdig} 100.3n {vdig} 100.5n 0)
Rpd pds pd 100

xdut avdd dvdd 0 inp inn outp outn iref clk pd g0 g1 g2 g3 g4 g5 pga

.control
set wr_singlescale
set wr_vecnames
option method=gear
save v(pd) v(outp) v(outn) v(avdd) v(xdut.xamp.fsh) v(xdut.xamp.cp) v(xdut.xamp.cn) v(xdut.xamp.tail)
+ v(xdut.xamp.feed) v(xdut.xamp.xservo.srcp) v(xdut.xamp.xservo.srcn) v(xdut.xamp.xservo.tail)
* 12 us past switch-back covers four normal-mode time constants down to a 53 kHz corner
tran 2n 13u 0 20n
let pd = v(pd)
let vdiff = v(outp) - v(outn)
let fsh = v(xdut.xamp.fsh)
let avdd = v(avdd)
let steer = (v(xdut.xamp.xservo.srcp) - v(xdut.xamp.xservo.srcn)) / (v(xdut.xamp.xservo.srcp) + v(xdut.xamp.xservo.srcn) - 2 * v(xdut.xamp.xservo.tail))
let vce_pairp = v(xdut.xamp.cp) - v(xdut.xamp.tail)
let vce_pairn = v(xdut.xamp.cn) - v(xdut.xamp.tail)
let vce_followp = v(xdut.xamp.feed) - v(outp)
let vce_follown = v(xdut.xamp.feed) - v(outn)
wrdata wake.dat pd vdiff fsh avdd steer vce_pairp vce_pairn vce_followp vce_follown
.endc
.end
