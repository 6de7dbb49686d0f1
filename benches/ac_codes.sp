ac codes bench: gain against frequency at codes 0, 16, 32, 48 and 63, servo in normal mode
.param inac=1 tonea=0 toneb=1 tonec=1 codea=63 codeb=63 tcode=1 vamp=0 ftone=10Meg fastmode=0
.include benches/include/sources.spice
.include benches/include/code.spice
.include build/pga.spice

.include benches/include/amp.spice

.control
set wr_singlescale
set wr_vecnames
option method=gear
foreach code 0 16 32 48 63
  alterparam codea=$code
  alterparam codeb=$code
  reset
  ac dec 20 1k 10G
  let gain_db = db(v(outp) - v(outn))
  wrdata ac_code_{$code}.dat gain_db
  * 10 MHz is the 81st point of the sweep
  let gain_10mhz_db = gain_db[80]
  echo "gain_c{$code}_db = $&gain_10mhz_db"
end
.endc
.end
