overdrive bench: 300 mV 10 MHz burst of 1 us at code 63, normal mode, then recovery
.param inac=0 tonea=0.5u toneb=1.5u tonec=1 codea=63 codeb=63 tcode=1 vamp=300m ftone=10Meg fastmode=0
.include benches/include/sources.spice
.include benches/include/code.spice
.include build/pga.spice

.include benches/include/amp.spice

* 1 Tohm on every node for a defined power-down state, because without it a mismatch draw at a
* crossing can find no operating point
.option rshunt=1e12

.control
set wr_singlescale
set wr_vecnames
option method=gear
save v(sp) v(sn) v(outp) v(outn) v(xdut.cp) v(xdut.cn) v(xdut.tail) v(feed)
+ v(xdut.xservo.srcp) v(xdut.xservo.srcn) v(xdut.xservo.tail)
* 10.5 us after the burst covers four normal-mode time constants of 2.4 us before the settled window
* steps of 5 ns at most stopped with timestep too small in a pair npn13G2 at fast_cold
tran 1n 12u 0 2n
let vin = v(sp) - v(sn)
let vdiff = v(outp) - v(outn)
let steer = (v(xdut.xservo.srcp) - v(xdut.xservo.srcn)) / (v(xdut.xservo.srcp) + v(xdut.xservo.srcn) - 2 * v(xdut.xservo.tail))
let vce_pairp = v(xdut.cp) - v(xdut.tail)
let vce_pairn = v(xdut.cn) - v(xdut.tail)
let vce_followp = v(feed) - v(outp)
let vce_follown = v(feed) - v(outn)
wrdata overdrive.dat vin vdiff steer vce_pairp vce_pairn vce_followp vce_follown
.endc
.end
