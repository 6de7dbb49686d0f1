model block: offset servo with its collectors held, transconductance and output admittance in both modes, collector noise
.include @HEADER@
.include @NETLIST@
* klu breaks .noise
.option sparse

vavdd avdd 0 {vdd}
vnbsrv nb_srv 0 @NB_SRV@
vpbsrv pb_srv 0 @PB_SRV@
vpdh pdh 0 0
vpdhb pdhb 0 {vdd}

* level-shifted mode, normal first
vfsh fsh 0 0
vfshb fshb 0 {vdd}

* sense inputs at the output common mode, collectors at the collector common mode
vscm scm 0 @OUTPUT@
vsenp senp scm dc 0 ac 0.5
vsenn senn scm dc 0 ac 0.5 180
vcp cp 0 dc @COLLECTOR@ ac 0
vcn cn 0 dc @COLLECTOR@ ac 0 180
xservo senp senn cp cn fsh fshb pdh pdhb nb_srv pb_srv avdd 0 pga_servo

* collector currents as voltages for .noise, 1 V per A
hcp np 0 vcp 1
hcn nn 0 vcn 1

.control
set wr_singlescale
set wr_vecnames

* transconductance from the differential sense voltage to the current drawn from cp less that from cn
ac dec @POINTS@ 1 1G
let pull_re = real(i(vcn) - i(vcp))
let pull_im = imag(i(vcn) - i(vcp))
wrdata servo_normal.dat pull_re pull_im

* collector admittance at dc and 10 MHz
alter @vsenp[acmag] = 0
alter @vsenn[acmag] = 0
alter @vcp[acmag] = 0.5
alter @vcn[acmag] = 0.5
ac lin 3 1 10Meg
let admittance_re = real(i(vcn) - i(vcp))
let admittance_im = imag(i(vcn) - i(vcp))
wrdata servo_admittance.dat admittance_re admittance_im

* collector current noise at 10 MHz
alter @vcp[acmag] = 0
alter @vcn[acmag] = 0
alter @vsenp[acmag] = 1
noise v(np, nn) vsenp lin 1 10Meg 10Meg 1
print all > servo_noise.txt

* fast mode
alter @vsenp[acmag] = 0.5
alter @vsenn[acmag] = 0.5
alter vfsh dc = @VDD@
alter vfshb dc = 0
ac dec @POINTS@ 1 1G
let pull_re = real(i(vcn) - i(vcp))
let pull_im = imag(i(vcn) - i(vcp))
wrdata servo_fast.dat pull_re pull_im
.endc
.end
