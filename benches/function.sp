function bench: two releases, codes 63 then 0, each counted by the sequencer and followed by a 10 MHz tone
.param inac=0 tonea=0.9u toneb=3.1u tonec=4.3u codea=63 codeb=0 tcode=3.3u vamp=8m ftone=10Meg
.include benches/include/sources.spice
.include benches/include/code.spice
.include build/pga.spice
.include build/pga_seq.spice

* releases just after the clock edges at 100 ns and 3.5 us, power-down from 3.1 us, code change at 3.3 us,
* and the tone only once each count is done, as the radar's chirp starts after wake-up
Vpds pds 0 pwl(0 {vdig} 100.3n {vdig} 100.5n 0 3.1003u 0 3.1005u {vdig} 3.5003u {vdig} 3.5005u 0)
Rpd pds pd 100

* 50 MHz clock from two cycles before the first release to the end, 322 cycles, as in the radar.
* A deck can't tell typ from the other corners, so every corner runs it clocked throughout.
.include benches/include/clock_burst.spice
Bclk clks 0 v = {vdig} * clkburst(time, 60n, 322)
Rclk clks clk 100
Vbrk brk 0 pulse(0 1 60n 10n 10n 10n 40n 161)
Rbrk brk 0 1k

xdut avdd dvdd 0 inp inn outp outn iref clk pd g0 g1 g2 g3 g4 g5 pga

* 1 Tohm on every node for a defined power-down state, because without it a mismatch draw at a
* crossing can find no operating point
.option rshunt=1e12

.control
set wr_singlescale
set wr_vecnames
option method=gear
* trtol back to the analog default of 7, which the sequencer's bridges would lower to 1
set xtrtol=7
save v(pd) v(sp) v(sn) v(inp) v(inn) v(outp) v(outn) v(avdd) v(xdut.xamp.fsh) v(xdut.xamp.xservo.dummy1)
+ v(xdut.xamp.xservo.dummy2) v(xdut.xamp.cp) v(xdut.xamp.cn) v(xdut.xamp.tail) v(xdut.feed)
+ v(xdut.xamp.xservo.srcp) v(xdut.xamp.xservo.srcn) v(xdut.xamp.xservo.tail)
tran 0.5n 6.5u 0 2n
let pd = v(pd)
let vin = v(sp) - v(sn)
let vdiff = v(outp) - v(outn)
let vcm = (v(xdut.xamp.cp) + v(xdut.xamp.cn)) / 2
let fsh = v(xdut.xamp.fsh)
* the servo's own inverters of fsh and fshb, high and low in normal mode
let normal = v(xdut.xamp.xservo.dummy1)
let normalb = v(xdut.xamp.xservo.dummy2)
let avdd = v(avdd)
let steer = (v(xdut.xamp.xservo.srcp) - v(xdut.xamp.xservo.srcn)) / (v(xdut.xamp.xservo.srcp) + v(xdut.xamp.xservo.srcn) - 2 * v(xdut.xamp.xservo.tail))
let vce_pairp = v(xdut.xamp.cp) - v(xdut.xamp.tail)
let vce_pairn = v(xdut.xamp.cn) - v(xdut.xamp.tail)
let vce_followp = v(xdut.feed) - v(outp)
let vce_follown = v(xdut.feed) - v(outn)
let vbc_pairp = v(inn) - v(xdut.xamp.cp)
let vbc_pairn = v(inp) - v(xdut.xamp.cn)
* current into each input pin through the 50 ohm source resistors Rsp and Rsn
let iin_p = (v(sp) - v(inp)) / 50
let iin_n = (v(sn) - v(inn)) / 50
wrdata function.dat pd vin vdiff vcm fsh normal normalb avdd steer vce_pairp vce_pairn vce_followp vce_follown
+ vbc_pairp vbc_pairn iin_p iin_n
.endc
.end
