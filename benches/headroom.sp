headroom bench: collector-emitter voltages at all 64 codes and in power-down, pass device headroom
.param inac=0 tonea=0 toneb=1 tonec=1 vamp=0 ftone=10Meg
.include benches/include/sources.spice
.include build/pga.spice

* code 0 holds from the operating point until 1 us, and every further code for 500 ns
* pd stays low in the transient and is raised only for the power-down operating point
.param hold = 500n first = 1u edge = 0.2n
Vpds pds 0 0
Rpd pds pd 100
Vfasts fasts 0 0
Rfast fasts fast 100

* bits as square waves, so that the code counts up by one at every step
Vg0 g0s 0 pulse(0 {vdig} {first} {edge} {edge} {hold - edge} {2 * hold})
Vg1 g1s 0 pulse(0 {vdig} {first + hold} {edge} {edge} {2 * hold - edge} {4 * hold})
Vg2 g2s 0 pulse(0 {vdig} {first + 3 * hold} {edge} {edge} {4 * hold - edge} {8 * hold})
Vg3 g3s 0 pulse(0 {vdig} {first + 7 * hold} {edge} {edge} {8 * hold - edge} {16 * hold})
Vg4 g4s 0 pulse(0 {vdig} {first + 15 * hold} {edge} {edge} {16 * hold - edge} {32 * hold})
Vg5 g5s 0 pulse(0 {vdig} {first + 31 * hold} {edge} {edge} {32 * hold - edge} {64 * hold})
Rg0 g0s g0 100
Rg1 g1s g1 100
Rg2 g2s g2 100
Rg3 g3s g3 100
Rg4 g4s g4 100
Rg5 g5s g5 100

xdut avdd dvdd 0 inp inn outp outn outp outn iref pd fast g0 g1 g2 g3 g4 g5 vtop vtop feed feed pga_amp

* 1 Tohm on every node for a defined power-down state, because without it a mismatch draw at a
* crossing can find no operating point
.option rshunt=1e12

.control
set wr_singlescale
set wr_vecnames
option method=gear
save v(xdut.cp) v(xdut.cn) v(xdut.tail) v(feed) v(outp) v(outn) v(vtop) v(avdd) v(dvdd)

* the codes are stepped in a transient because a DC sweep needs gmin stepping from zero at
* almost every code. Bit edges of 20 ns stopped it with timestep too small, so edges are 0.2 ns.
tran 500n 32.5u 0 100n
set steps = $curplot

* the grid of the hold puts the end of code k at index k + 2
linearize
set grid = $curplot

* a release from power-down inside the transient stopped it with timestep too small at slow_hot
alter vpds dc = {$steps}.v(dvdd)[0]
op
set down = $curplot

setplot new
let code = vector(65)
let vce_pairp = vector(65)
let vce_pairn = vector(65)
let vce_followp = vector(65)
let vce_follown = vector(65)
let vds_pass = vector(65)
let k = 0
while k < 64
  let vce_pairp[k] = {$grid}.v(xdut.cp)[k + 2] - {$grid}.v(xdut.tail)[k + 2]
  let vce_pairn[k] = {$grid}.v(xdut.cn)[k + 2] - {$grid}.v(xdut.tail)[k + 2]
  let vce_followp[k] = {$grid}.v(feed)[k + 2] - {$grid}.v(outp)[k + 2]
  let vce_follown[k] = {$grid}.v(feed)[k + 2] - {$grid}.v(outn)[k + 2]
  let vds_pass[k] = {$grid}.v(avdd)[k + 2] - {$grid}.v(vtop)[k + 2]
  let k = k + 1
end

* code 64 is power-down, where the pass device's headroom does not matter, so it reads as 1 V
let vce_pairp[64] = {$down}.v(xdut.cp) - {$down}.v(xdut.tail)
let vce_pairn[64] = {$down}.v(xdut.cn) - {$down}.v(xdut.tail)
let vce_followp[64] = {$down}.v(feed) - {$down}.v(outp)
let vce_follown[64] = {$down}.v(feed) - {$down}.v(outn)
let vds_pass[64] = 1

* no record from a transient that stopped short or a failed operating point, so that the post fails
let reached = {$steps}.time[length({$steps}.time) - 1]
let downpoints = length({$down}.v(xdut.cp))
if reached > 32.499u
  if downpoints eq 1
    wrdata headroom.dat vce_pairp vce_pairn vce_followp vce_follown vds_pass
  else
    echo headroom: no power-down operating point
  end
else
  echo headroom: the transient stopped short
end
.endc
.end
