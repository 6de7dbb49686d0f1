noise spectrum bench: input-referred noise from 1 kHz to 1 GHz, code 63, servo in normal mode
.param inac=1 tonea=0 toneb=1 tonec=1 codea=63 codeb=63 tcode=1 vamp=0 ftone=10Meg fastmode=0
.include benches/include/sources.spice
.include benches/include/code.spice
.include build/pga.spice

.include benches/include/amp.spice

* klu breaks .noise
.option sparse

.control
set wr_singlescale
set wr_vecnames
noise v(outp, outn) vinp dec 10 1k 1G
setplot noise1
let input_nv = 1e9 * inoise_spectrum
let output_nv = 1e9 * onoise_spectrum
wrdata noise_spectrum.dat input_nv output_nv
* 10 MHz is the 41st point of the sweep
let en_10mhz_nv = input_nv[40]
echo "en_10mhz_nv = $&en_10mhz_nv"
.endc
.end
