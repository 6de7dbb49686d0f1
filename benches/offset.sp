offset bench: differential output at code 63, zero differential input, servo in normal mode
.param inac=0 tonea=0 toneb=1 tonec=1 codea=63 codeb=63 tcode=1 vamp=0 ftone=10Meg fastmode=0
.include benches/include/sources.spice
.include benches/include/code.spice
.include build/pga.spice

.include benches/include/amp.spice

* a 1 Tohm shunt on every node, because one fast_cold draw of 300 found no operating point without it
* (npn13G2 self-heating limit NaN); it moved the first five typ samples by about 0.5 uV
.option rshunt=1e12

.control
op
let vout_mv = 1e3 * (v(outp) - v(outn))
let steer = (v(xdut.xservo.srcp) - v(xdut.xservo.srcn)) / (v(xdut.xservo.srcp) + v(xdut.xservo.srcn) - 2 * v(xdut.xservo.tail))
echo "vout_mv = $&vout_mv"
echo "steer = $&steer"
.endc
.end
