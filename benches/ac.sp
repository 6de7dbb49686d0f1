ac bench: gain, corners and dc rejection at codes 0 and 63
.param inac=1 tonea=0 toneb=1 tonec=1 codea=63 codeb=63 tcode=1 vamp=0 ftone=10Meg fastmode=0
.include benches/include/sources.spice
.include benches/include/code.spice
.include build/pga.spice

.include benches/include/amp.spice

.control
set wr_singlescale
set wr_vecnames
option method=gear

ac dec 20 1 10G
let gain = mag(v(outp) - v(outn))
wrdata ac_c63.dat gain

alterparam codea=0
alterparam codeb=0
reset
ac dec 20 1 10G
let gain = mag(v(outp) - v(outn))
wrdata ac_c0.dat gain

alterparam codea=63
alterparam codeb=63
alterparam fastmode=1
reset
ac dec 20 1 10G
let gain = mag(v(outp) - v(outn))
wrdata ac_c63_fast.dat gain
.endc
.end
