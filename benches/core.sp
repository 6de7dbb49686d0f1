core bench: bandwidth and pass device headroom at code 63 with the drawn core among its neighbours in pga_amp
.param inac=1 tonea=0 toneb=1 tonec=1 codea=63 codeb=63 tcode=1 vamp=0 ftone=10Meg fastmode=0
.include benches/include/sources.spice
.include benches/include/code.spice
.include build/pga.spice

* the neighbours are not cells of this configuration
.include cells/pga_ls.spice
.include cells/pga_bias.spice
.include cells/pga_dac.spice
.include cells/pga_servo.spice

.include benches/include/amp.spice

.control
set wr_singlescale
set wr_vecnames
option method=gear

* operating point for the pass device's headroom, between the core's pins and across its fingers
op
set filetype=ascii
write core_op.raw

ac dec 40 1Meg 10G
let gain = mag(v(outp) - v(outn))
wrdata core_c63.dat gain
.endc
.end
