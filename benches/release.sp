release bench: entries and releases at codes 0 and 63 after power-downs of 20 ns, 100 ns and 1.5 us, and a 10 ns pulse
.param inac=0 tonea=0 toneb=1 tonec=1 codea=0 codeb=63 tcode=5.07u vamp=0 ftone=10Meg
.include benches/include/sources.spice
.include benches/include/code.spice
.include build/pga.spice

* pd as the sequencer's register drives it, edges of 0.2 ns
* code 0: release from the power-down operating point, then power-downs of 20 ns, 100 ns and 1.5 us
* a 300 ns power-down in which the code changes to 63 at tcode
* code 63: power-downs of 20 ns, 100 ns and 1.5 us, then a 10 ns pulse after 800 ns of activity
Vpds pds 0 pwl(0 {vdig} 100n {vdig} 100.2n 0
+ 0.9u 0 0.9002u {vdig} 0.92u {vdig} 0.9202u 0
+ 1.72u 0 1.7202u {vdig} 1.82u {vdig} 1.8202u 0
+ 2.62u 0 2.6202u {vdig} 4.12u {vdig} 4.1202u 0
+ 4.92u 0 4.9202u {vdig} 5.22u {vdig} 5.2202u 0
+ 6.02u 0 6.0202u {vdig} 6.04u {vdig} 6.0402u 0
+ 6.84u 0 6.8402u {vdig} 6.94u {vdig} 6.9402u 0
+ 7.74u 0 7.7402u {vdig} 9.24u {vdig} 9.2402u 0
+ 10.04u 0 10.0402u {vdig} 10.05u {vdig} 10.0502u 0)
Rpd pds pd 100

* fast in place of the sequencer: high in power-down and for 32 cycles (640 ns) after each release
Vfasts fasts 0 pwl(0 {vdig} 740n {vdig} 740.2n 0
+ 0.9u 0 0.9002u {vdig} 1.56u {vdig} 1.5602u 0
+ 1.72u 0 1.7202u {vdig} 2.46u {vdig} 2.4602u 0
+ 2.62u 0 2.6202u {vdig} 4.76u {vdig} 4.7602u 0
+ 4.92u 0 4.9202u {vdig} 5.86u {vdig} 5.8602u 0
+ 6.02u 0 6.0202u {vdig} 6.68u {vdig} 6.6802u 0
+ 6.84u 0 6.8402u {vdig} 7.58u {vdig} 7.5802u 0
+ 7.74u 0 7.7402u {vdig} 9.88u {vdig} 9.8802u 0
+ 10.04u 0 10.0402u {vdig})
Rfast fasts fast 100

* the loads' current is read in a 0 V source between the pass device (vtop) and the loads' top (vload), which pga joins
xdut avdd dvdd 0 inp inn outp outn outp outn iref pd fast g0 g1 g2 g3 g4 g5 vtop vload feed feed pga_amp
Vload vtop vload 0

.control
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4 rshunt=1e12
save v(pd) v(sp) v(sn) v(inp) v(inn) v(xdut.cp) v(xdut.cn) i(vload)
tran 0.5n 10.45u 0 20n
let pd = v(pd)
let itail = i(vload)
let vbc_pairp = v(inn) - v(xdut.cp)
let vbc_pairn = v(inp) - v(xdut.cn)
* current into each input pin through the 50 ohm source resistors Rsp and Rsn
let iin_p = (v(sp) - v(inp)) / 50
let iin_n = (v(sn) - v(inn)) / 50
wrdata release.dat pd itail vbc_pairp vbc_pairn iin_p iin_n
.endc
.end
