stab bench: common-mode loop and differential offset servo loop gains
.param inac=0 tonea=0 toneb=1 tonec=1 codea=63 codeb=63 tcode=1 vamp=0 ftone=10Meg fastmode=0 vprobe=0 iprobe=0 sprobe=0
.include benches/include/sources.spice
.include benches/include/code.spice

.include build/pga.spice

Vpds pds 0 0
Rpd pds pd 100
Vfasts fasts 0 {fastmode * vdig}
Rfast fasts fast 100

xdut avdd dvdd 0 inp inn outp outn senp senn iref pd fast g0 g1 g2 g3 g4 g5 vtopb vtopg pga_amp

* common-mode loop probe between the pass device (vtopb) and the loads' top (vtopg), which pga joins
Vcmprobe vtopb vtopg dc 0 ac {vprobe}
Icmprobe 0 vtopb dc 0 ac {iprobe}

* servo loop probes, in antiphase between the followers and the servo's sense inputs
Vsrvp senp outp dc 0 ac {0.5 * sprobe}
Vsrvn senn outn dc 0 ac {-0.5 * sprobe}

.control
set wr_singlescale
set wr_vecnames
option method=gear

* common-mode loop at code 0: voltage injection, then current injection
alterparam codea=0
alterparam codeb=0
alterparam vprobe=1
alterparam iprobe=0
reset
ac dec 20 10k 10G
alterparam vprobe=0
alterparam iprobe=1
reset
ac dec 20 10k 10G
let vforward_re = real(ac1.v(vtopg))
let vforward_im = imag(ac1.v(vtopg))
let vreturn_re = real(ac1.v(vtopb))
let vreturn_im = imag(ac1.v(vtopb))
let iforward_re = real(i(vcmprobe))
let iforward_im = imag(i(vcmprobe))
wrdata stab_cm_c0.dat vforward_re vforward_im vreturn_re vreturn_im iforward_re iforward_im

* common-mode loop at code 63: voltage injection, then current injection
alterparam codea=63
alterparam codeb=63
alterparam vprobe=1
alterparam iprobe=0
reset
ac dec 20 10k 10G
alterparam vprobe=0
alterparam iprobe=1
reset
ac dec 20 10k 10G
let vforward_re = real(ac3.v(vtopg))
let vforward_im = imag(ac3.v(vtopg))
let vreturn_re = real(ac3.v(vtopb))
let vreturn_im = imag(ac3.v(vtopb))
let iforward_re = real(i(vcmprobe))
let iforward_im = imag(i(vcmprobe))
wrdata stab_cm_c63.dat vforward_re vforward_im vreturn_re vreturn_im iforward_re iforward_im

* servo loop at code 63, normal then fast
alterparam codea=63
alterparam codeb=63
alterparam iprobe=0
alterparam sprobe=1
reset
ac dec 20 1 10G
let vout_re = real(v(outp) - v(outn))
let vout_im = imag(v(outp) - v(outn))
let vsense_re = real(v(senp) - v(senn))
let vsense_im = imag(v(senp) - v(senn))
wrdata stab_servo_normal.dat vout_re vout_im vsense_re vsense_im

alterparam fastmode=1
reset
ac dec 20 1 10G
let vout_re = real(v(outp) - v(outn))
let vout_im = imag(v(outp) - v(outn))
let vsense_re = real(v(senp) - v(senn))
let vsense_im = imag(v(senp) - v(senn))
wrdata stab_servo_fast.dat vout_re vout_im vsense_re vsense_im
.endc
.end
