p1db bench: output at 1 dB compression, 10 MHz, code 63
.param inac=0 tonea=0 toneb=1 tonec=1 codea=63 codeb=63 tcode=1 vamp=2m ftone=10Meg fastmode=0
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
let step = 0
* a small-signal reference at 2 mV, then eight steps per decade from 11.2 mV to 112 mV differential
* peak, past 3 dB of compression at every corner, with 1 dB above 20 mV everywhere
foreach amplitude 2m 11.2m 15m 20m 26.7m 35.6m 47.4m 63.2m 84.3m 112m
  alterparam vamp=$amplitude
  reset
  * 0.2 us to settle, then three tone periods
  tran 0.2n 0.5u 0 1n
  let vin = v(sp) - v(sn)
  let vout = v(outp) - v(outn)
  let vce_pairp = v(xdut.cp) - v(xdut.tail)
  let vce_pairn = v(xdut.cn) - v(xdut.tail)
  let vce_followp = v(feed) - v(outp)
  let vce_follown = v(feed) - v(outn)
  wrdata p1db_{$&step}.dat vin vout vce_pairp vce_pairn vce_followp vce_follown
  let step = step + 1
  destroy
end
.endc
.end
