stab bench: common-mode loop, follower feed loop and differential offset servo loop gains
.param inac=0 tonea=0 toneb=1 tonec=1 codea=63 codeb=63 tcode=1 vamp=0 ftone=10Meg fastmode=0 vprobe=0 iprobe=0 sprobe=0 fvprobe=0 fiprobe=0 rpull=1e12
.include benches/include/sources.spice
.include benches/include/code.spice

.include build/pga.spice

Vpds pds 0 0
Rpd pds pd 100
Vfasts fasts 0 {fastmode * vdig}
Rfast fasts fast 100

xdut avdd dvdd 0 inp inn outp outn senp senn iref pd fast g0 g1 g2 g3 g4 g5 vtopb vtopg feedd feedg pga_amp

* common-mode loop probe between the pass device (vtopb) and the loads' top (vtopg), which pga joins
Vcmprobe vtopb vtopg dc 0 ac {vprobe}
Icmprobe 0 vtopb dc 0 ac {iprobe}

* follower feed loop probe between the feed device's drain (feedd) and the followers' collectors (feedg), which pga joins
Vfeedprobe feedd feedg dc 0 ac {fvprobe}
Ifeedprobe 0 feedd dc 0 ac {fiprobe}

* output pull-ups, open except where they take over the sinks' current and cut both followers off
Rpullp avdd outp {rpull}
Rpulln avdd outn {rpull}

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

* follower feed loop at code 0 and code 63, then at code 63 with a static overdrive and with both followers cut off
alterparam fastmode=0
alterparam sprobe=0
foreach state 0 1 2 3
  if $state = 0
    set loop = c0
    alterparam codea=0
    alterparam codeb=0
  else
    set loop = c63
    alterparam codea=63
    alterparam codeb=63
  end
  if $state = 2
    set loop = od
  end
  if $state = 3
    set loop = cut
    alterparam rpull=2k
  end
  alterparam fvprobe=1
  alterparam fiprobe=0
  reset

  * a static 0.3 V differential input through the source pins outn low with its sink in triode
  if $state = 2
    alter vinp dc = 0.15
    alter vinn dc = -0.15
  end
  op
  let ifeed_ma = 1e3 * i(vfeedprobe)
  let vbep = v(xdut.cp) - v(outp)
  let vben = v(xdut.cn) - v(outn)
  let voutn = v(outn)
  echo "feed_{$loop}_ifeed_ma = $&ifeed_ma"
  echo "feed_{$loop}_vbep_v = $&vbep"
  echo "feed_{$loop}_vben_v = $&vben"
  echo "feed_{$loop}_voutn_v = $&voutn"

  ac dec 20 10k 10G
  let vforward_re = real(v(feedg))
  let vforward_im = imag(v(feedg))
  let vreturn_re = real(v(feedd))
  let vreturn_im = imag(v(feedd))
  set injected = $curplot

  alterparam fvprobe=0
  alterparam fiprobe=1
  reset
  if $state = 2
    alter vinp dc = 0.15
    alter vinn dc = -0.15
  end
  ac dec 20 10k 10G
  let iforward_re = real(i(vfeedprobe))
  let iforward_im = imag(i(vfeedprobe))
  let vforward_re = {$injected}.vforward_re
  let vforward_im = {$injected}.vforward_im
  let vreturn_re = {$injected}.vreturn_re
  let vreturn_im = {$injected}.vreturn_im
  wrdata stab_feed_{$loop}.dat vforward_re vforward_im vreturn_re vreturn_im iforward_re iforward_im
end
.endc
.end
