single-ended two-pole test loop with a known phase margin, broken by one probe with two injections
* forward gain -66.7 with poles at 1 kHz and 75 kHz, the second set by 10 kohm, 20 kohm and 318 pF,
* so that the loading of the break point counts in the answer
.param vprobe=1 iprobe=0
Gfirst a 0 in 0 1m
R1 a 0 10k
C1 a 0 15.9155n
Gsecond out 0 a 0 -1m
R2 out 0 10k
C2 out 0 318.31p
Rload in 0 20k
Vprobe out in dc 0 ac {vprobe}
Iprobe 0 out dc 0 ac {iprobe}
.control
set wr_singlescale
set wr_vecnames
ac dec 50 10 10Meg
let vforward_re = real(v(in))
let vforward_im = imag(v(in))
let vreturn_re = real(v(out))
let vreturn_im = imag(v(out))
alterparam vprobe=0
alterparam iprobe=1
reset
ac dec 50 10 10Meg
let iforward_re = real(i(vprobe))
let iforward_im = imag(i(vprobe))
let vforward_re = ac1.vforward_re
let vforward_im = ac1.vforward_im
let vreturn_re = ac1.vreturn_re
let vreturn_im = ac1.vreturn_im
wrdata double_injection_loop.dat vforward_re vforward_im vreturn_re vreturn_im iforward_re iforward_im
.endc
.end
