power bench: active power from every supply at code 63, settled, normal mode
.param inac=0 tonea=0 toneb=1 tonec=1 codea=63 codeb=63 tcode=1 vamp=0 ftone=10Meg nclk=60
.include benches/include/sources.spice
.include benches/include/code.spice
.include benches/include/clock.spice
.include build/pga.spice
.include build/pga_seq.spice

* release on the clock edge at 100 ns
Vpds pds 0 pwl(0 {vdig} 100.3n {vdig} 100.5n 0)
Rpd pds pd 100

xdut avdd dvdd 0 inp inn outp outn iref clk pd g0 g1 g2 g3 g4 g5 pga

* 1 Tohm on every node for a defined power-down state, because without it a mismatch draw at a
* crossing can find no operating point
.option rshunt=1e12

.control
set wr_singlescale
set wr_vecnames
option method=gear
tran 0.5n 3u 0 5n
let pavdd = -v(avdd) * i(vavdd)
let pdvdd = -v(dvdd) * i(vdvdd)
wrdata power.dat pavdd pdvdd
.endc
.end
