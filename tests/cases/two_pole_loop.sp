differential two-pole test loop with a known phase margin
* forward gain 100, poles at 1 kHz and 50 kHz, inverting, broken by two antiphase series probes
Gfirst ap an senp senn 0.5m
R1p ap 0 10k
R1n an 0 10k
C1p ap 0 15.9155n
C1n an 0 15.9155n
Gsecond outp outn an ap 0.5m
R2p outp 0 10k
R2n outn 0 10k
C2p outp 0 318.31p
C2n outn 0 318.31p
Vprobep senp outp dc 0 ac 0.5
Vproben senn outn dc 0 ac -0.5
.control
set wr_singlescale
set wr_vecnames
ac dec 50 10 10Meg
let vout_re = real(v(outp) - v(outn))
let vout_im = imag(v(outp) - v(outn))
let vsense_re = real(v(senp) - v(senn))
let vsense_im = imag(v(senp) - v(senn))
wrdata two_pole_loop.dat vout_re vout_im vsense_re vsense_im
.endc
.end
