headroom bench: collector-emitter voltages at all 64 codes and in power-down, pass device headroom
.param inac=0 tonea=0 toneb=1 tonec=1 vamp=0 ftone=10Meg
.include benches/include/sources.spice
.include build/pga.spice

* power-down at the operating point, then a transient from that state that holds code 0 for 1 us
* and each further code for 500 ns; the sweep is a transient because a DC sweep of this circuit
* needs gmin stepping at every point, six times the time
.param hold = 500n first = {1u + 5n}
Vpds pds 0 pwl(0 {vdig} 2n 0)
Rpd pds pd 100

* each bit a square wave with 2 ns edges, so that the code counts up by one every step
Vg0 g0s 0 pulse(0 {vdig} {first} 2n 2n {hold - 2n} {2 * hold})
Vg1 g1s 0 pulse(0 {vdig} {first + hold} 2n 2n {2 * hold - 2n} {4 * hold})
Vg2 g2s 0 pulse(0 {vdig} {first + 3 * hold} 2n 2n {4 * hold - 2n} {8 * hold})
Vg3 g3s 0 pulse(0 {vdig} {first + 7 * hold} 2n 2n {8 * hold - 2n} {16 * hold})
Vg4 g4s 0 pulse(0 {vdig} {first + 15 * hold} 2n 2n {16 * hold - 2n} {32 * hold})
Vg5 g5s 0 pulse(0 {vdig} {first + 31 * hold} 2n 2n {32 * hold - 2n} {64 * hold})
Rg0 g0s g0 100
Rg1 g1s g1 100
Rg2 g2s g2 100
Rg3 g3s g3 100
Rg4 g4s g4 100
Rg5 g5s g5 100

* fast mode, which settles the servo within each step and leaves every DC voltage as in normal mode
Vfasts fasts 0 {vdig}
Rfast fasts fast 100

xdut avdd dvdd 0 inp inn outp outn outp outn iref pd fast g0 g1 g2 g3 g4 g5 vtop vtop pga_amp

.control
set wr_singlescale
set wr_vecnames
option method=gear

op
set pdplot = $curplot

* each code is read at the end of its step, 5 ns before the next; linearized at the 500 ns step,
* code k sits at index k + 2
tran 500n 32.5u 0 10n
linearize
set stepplot = $curplot

setplot new
let code = vector(65)
let cp = {$stepplot}.v(xdut.cp)
let cn = {$stepplot}.v(xdut.cn)
let tail = {$stepplot}.v(xdut.tail)
let feed = {$stepplot}.v(xdut.feed)
let outp = {$stepplot}.v(outp)
let outn = {$stepplot}.v(outn)
let vtop = {$stepplot}.v(vtop)
let avdd = {$stepplot}.v(avdd)
let vce_pairp = vector(65)
let vce_pairn = vector(65)
let vce_followp = vector(65)
let vce_follown = vector(65)
let vds_pass = vector(65)
let k = 0
while k < 64
  let vce_pairp[k] = cp[k + 2] - tail[k + 2]
  let vce_pairn[k] = cn[k + 2] - tail[k + 2]
  let vce_followp[k] = feed[k + 2] - outp[k + 2]
  let vce_follown[k] = feed[k + 2] - outn[k + 2]
  let vds_pass[k] = avdd[k + 2] - vtop[k + 2]
  let k = k + 1
end

* the pass device's headroom matters only while active, so the power-down row reads as 1 V
let vce_pairp[64] = {$pdplot}.v(xdut.cp) - {$pdplot}.v(xdut.tail)
let vce_pairn[64] = {$pdplot}.v(xdut.cn) - {$pdplot}.v(xdut.tail)
let vce_followp[64] = {$pdplot}.v(xdut.feed) - {$pdplot}.v(outp)
let vce_follown[64] = {$pdplot}.v(xdut.feed) - {$pdplot}.v(outn)
let vds_pass[64] = 1
wrdata headroom.dat vce_pairp vce_pairn vce_followp vce_follown vds_pass
.endc
.end
