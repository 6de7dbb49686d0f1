wake bench: settling from 1 us after each of two power-down releases to the next entry, code 63, sequencer running
.param inac=0 tonea=0 toneb=1 tonec=1 codea=63 codeb=63 tcode=1 vamp=0 ftone=10Meg
.include benches/include/sources.spice
.include benches/include/code.spice
.include build/pga.spice
.include build/pga_seq.spice

* pd comes from a register on clk: a release just after the edge at 100 ns from the power-down
* operating point, a real entry at 1.5 us, and a second release just after the edge at 3 us
Vpds pds 0 pwl(0 {vdig} 100.3n {vdig} 100.5n 0 1.5003u 0 1.5005u {vdig} 3.0003u {vdig} 3.0005u 0)
Rpd pds pd 100

* 50 MHz clock in two bursts, each from two cycles before a release until one edge after its count,
* because the gated sequencer does not use the clock in between; one breakpoint at the start of each edge
.include benches/include/clock_burst.spice
Bclk clks 0 v = {vdig} * (clkburst(time, 60n, 36) + clkburst(time, 2.96u, 36))
Rclk clks clk 100
Vbrka brka 0 pulse(0 1 60n 10n 10n 10n 40n 18)
Vbrkb brkb 0 pulse(0 1 2.96u 10n 10n 10n 40n 18)
Rbrka brka 0 1k
Rbrkb brkb 0 1k

xdut avdd dvdd 0 inp inn outp outn iref clk pd g0 g1 g2 g3 g4 g5 pga

* 1 Tohm on every node for a defined power-down state, because without it a mismatch draw at a
* crossing can find no operating point
.option rshunt=1e12

.control
set wr_singlescale
set wr_vecnames
option method=gear
* trtol 3 in place of the 1 that the sequencer's bridges set, because at 7 three of 80 draws stalled
* in an npn13G2 as the tail returned
set xtrtol=3
save v(pd) v(sp) v(sn) v(inp) v(inn) v(outp) v(outn) v(avdd) v(xdut.xamp.xservo.dummy1)
+ v(xdut.xamp.xservo.dummy2) v(xdut.xamp.cp) v(xdut.xamp.cn) v(xdut.xamp.tail) v(xdut.feed)
+ v(xdut.xamp.xservo.srcp) v(xdut.xamp.xservo.srcn) v(xdut.xamp.xservo.tail)
* 12 us past the second switch-back covers four normal-mode time constants down to a 53 kHz corner,
* and steps of 50 ns at most follow that decay
tran 2n 16u 0 50n
let pd = v(pd)
let vdiff = v(outp) - v(outn)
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
wrdata wake.dat pd vdiff normal normalb avdd steer vce_pairp vce_pairn vce_followp vce_follown vbc_pairp vbc_pairn
+ iin_p iin_n
.endc
.end
