noise bench: input-referred noise at 10 MHz, code 63, servo in normal mode
.param inac=1 tonea=0 toneb=1 tonec=1 codea=63 codeb=63 tcode=1 vamp=0 ftone=10Meg fastmode=0
.include benches/include/sources.spice
.include benches/include/code.spice
.include build/pga.spice

.include benches/include/amp.spice

* klu breaks .noise
.option sparse

.control
noise v(outp, outn) vinp lin 1 10Meg 10Meg 1
print all > noise_contributions.txt
.endc
.end
