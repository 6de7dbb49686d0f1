model block: gain core at several tail currents, small-signal gain, collector load and noise
.include @HEADER@
.include @NETLIST@
* klu breaks .noise
.option sparse

vavdd avdd 0 {vdd}
vnbbuf nb_buf 0 @NB_BUF@
vpdhb pdhb 0 {vdd}

* 100 ohm differential source at the input common mode, noiseless as in the macro's testbenches
vicm icm 0 1.15
vinp sp icm dc 0 ac 0.5
vinn sn icm dc 0 ac 0.5 180
rsp sp inp 50 noisy=0
rsn sn inn 50 noisy=0

* tail from a current source in place of the DAC, and a differential collector injection for the load
itail tail 0 @TAIL_HIGH@
iinjp 0 cp dc 0 ac 0
iinjn 0 cn dc 0 ac 0 180

* vload joins vtop, as in pga
xcore inp inn outp outn cp cn vtop tail nb_buf nb_buf fg feed feed pdhb vtop avdd 0 pga_core
cadcp outp 0 1p
cadcn outn 0 1p

.control
set wr_singlescale
set wr_vecnames

* operating point against tail current
dc itail @DC_SWEEP@
let vtail = v(tail)
let vcollector = (v(cp) + v(cn)) / 2
let vload = v(vtop)
let voutput = (v(outp) + v(outn)) / 2
let ibase = -(i(vinp) + i(vinn)) / 2
wrdata core_dc.dat vtail vcollector vload voutput ibase

* input-driven gain at 10 MHz for each tail current
@GAIN_STEPS@

* collector load at the highest and lowest tail current
alter @vinp[acmag] = 0
alter @vinn[acmag] = 0
alter @iinjp[acmag] = 0.5
alter @iinjn[acmag] = 0.5
@LOAD_STEPS@

* noise referred to vinp alone, as in the macro's noise bench
alter @iinjp[acmag] = 0
alter @iinjn[acmag] = 0
alter @vinp[acmag] = 1
alter itail dc = @TAIL_NOISE@
noise v(outp, outn) vinp lin 1 10Meg 10Meg 1
print all > core_noise.txt
.endc
.end
