core bench: bandwidth at code 63 with the drawn core among its neighbours
.param inac=1 tonea=0 toneb=1 tonec=1 codea=63 codeb=63 tcode=1 vamp=0 ftone=10Meg
.include benches/include/sources.spice
.include benches/include/code.spice
.include cells/pga_ls.spice
.include cells/pga_bias.spice
.include cells/pga_dac.spice
.include cells/pga_servo.spice

* active, normal mode
Vpds pds 0 0
Rpd pds pd 100
Vfasts fasts 0 0
Rfast fasts fast 100

* the core's neighbours as pga_amp places them; vtop and vload joined as pga does
xls_pd pd pdh pdhb avdd dvdd 0 pga_ls
xls_fast fast fsh fshb avdd dvdd 0 pga_ls
xls_g0 g0 gh0 ghb0 avdd dvdd 0 pga_ls
xls_g1 g1 gh1 ghb1 avdd dvdd 0 pga_ls
xls_g2 g2 gh2 ghb2 avdd dvdd 0 pga_ls
xls_g3 g3 gh3 ghb3 avdd dvdd 0 pga_ls
xls_g4 g4 gh4 ghb4 avdd dvdd 0 pga_ls
xls_g5 g5 gh5 ghb5 avdd dvdd 0 pga_ls
xbias iref pdh pdhb nb_dac nb_buf nb_srv pb_srv avdd 0 pga_bias
xdac tail gh0 gh1 gh2 gh3 gh4 gh5 ghb0 ghb1 ghb2 ghb3 ghb4 ghb5 nb_dac avdd 0 pga_dac
xcore inp inn outp outn cp cn vtop tail nb_buf pdh pdhb vtop avdd 0 pga_core
xservo outp outn cp cn fsh fshb pdh pdhb nb_srv pb_srv avdd 0 pga_servo

.control
set wr_singlescale
set wr_vecnames
option method=gear
ac dec 40 1Meg 10G
let gain = mag(v(outp) - v(outn))
wrdata core_c63.dat gain
.endc
.end
