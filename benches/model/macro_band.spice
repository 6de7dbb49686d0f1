* noise at code 63, as in the noise bench
noise v(outp, outn) vinp lin 1 10Meg 10Meg 1
print all > macro_noise.txt

* code 63 over the servo's band, normal and fast mode
ac dec 20 1k 100Meg
let gain = mag(v(outp) - v(outn))
wrdata macro_c63.dat gain
alter vfasts dc = @VDIG@
ac dec 20 1k 100Meg
let gain = mag(v(outp) - v(outn))
wrdata macro_c63_fast.dat gain
alter vfasts dc = 0
