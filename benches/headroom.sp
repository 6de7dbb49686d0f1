headroom bench: collector-emitter voltages at all 64 codes and in power-down, pass device headroom
.param inac=0 tonea=0 toneb=1 tonec=1 vamp=0 ftone=10Meg
.include benches/include/sources.spice
.include build/pga.spice

* the code is swept as one source, decoded into dvdd-level bits
Vcode code 0 0
Bg0 g0s 0 v = {vdig} * (floor(v(code) / 1 + 0.25) - 2 * floor(v(code) / 2 + 0.125))
Bg1 g1s 0 v = {vdig} * (floor(v(code) / 2 + 0.125) - 2 * floor(v(code) / 4 + 0.0625))
Bg2 g2s 0 v = {vdig} * (floor(v(code) / 4 + 0.0625) - 2 * floor(v(code) / 8 + 0.03125))
Bg3 g3s 0 v = {vdig} * (floor(v(code) / 8 + 0.03125) - 2 * floor(v(code) / 16 + 0.015625))
Bg4 g4s 0 v = {vdig} * (floor(v(code) / 16 + 0.015625) - 2 * floor(v(code) / 32 + 0.0078125))
Bg5 g5s 0 v = {vdig} * (floor(v(code) / 32 + 0.0078125) - 2 * floor(v(code) / 64 + 0.00390625))
Rg0 g0s g0 100
Rg1 g1s g1 100
Rg2 g2s g2 100
Rg3 g3s g3 100
Rg4 g4s g4 100
Rg5 g5s g5 100

* code 64 is power-down, whose bits all read 0, so that one sweep covers both with one power-down point
Bpdshare pdshare 0 v = u(v(code) - 63.5)
Bpd pds 0 v = {vdig} * v(pdshare)
Rpd pds pd 100
Vfasts fasts 0 0
Rfast fasts fast 100

xdut avdd dvdd 0 inp inn outp outn outp outn iref pd fast g0 g1 g2 g3 g4 g5 vtop vtop feed feed pga_amp

.control
set wr_singlescale
set wr_vecnames
option method=gear
dc Vcode 0 64 1
let code = v(code)
let vce_pairp = v(xdut.cp) - v(xdut.tail)
let vce_pairn = v(xdut.cn) - v(xdut.tail)
let vce_followp = v(feed) - v(outp)
let vce_follown = v(feed) - v(outn)
* the pass device's headroom matters only while active, so the power-down row reads as 1 V
let vds_pass = (v(avdd) - v(vtop)) * (1 - v(pdshare)) + v(pdshare)
wrdata headroom.dat code vce_pairp vce_pairn vce_followp vce_follown vds_pass
.endc
.end
