pga_core block testbench
.include cells/pga_gain.spice
.include cells/pga_buf.spice
.include cells/pga_core.spice

.param code=63
.param release=100n
.csparam release={release}
.option method=gear reltol=1e-4

vavdd avdd 0 {vdd}
vavdd_probe avdd_probe 0 {vdd}
vvss vss 0 0

* power-down, released in the transient only
vpdh pdh 0 dc 0 pwl(0 {vdd} {release} {vdd} {release+1n} 0)
vpdhb pdhb 0 dc {vdd} pwl(0 0 {release} 0 {release+1n} {vdd})

* 100 ohm differential source
vsp sp 0 dc 1.15 ac 0.5
vsn sn 0 dc 1.15 ac 0.5 180
rsp sp inp 50
rsn sn inn 50

* nb_buf line in place of pga_bias
ibias avdd nb_buf dc 8u pwl(0 0 {release} 0 {release+1n} 8u)
vdiode nb_buf diode 0
xmdiode diode nb_buf vss vss sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmbias_off nb_buf pdh vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* tail in place of the DAC
* the tail copies the diode current (code+2) times, so it is exact at dc and wakes with the line
ftail tail vss vdiode {code+2}

xcore inp inn outp outn cp cn vtop tail nb_buf nb_buf fg feed feed pdhb vtop avdd vss pga_core
cloadp outp vss 1p
cloadn outn vss 1p

* two copies with the common-mode loop broken at vtop (tian probe)
* copy a takes the voltage injection and copy b the current injection, so one ac run gives both
vsq sq 0 1.15
rspa sq inpa 50
rsna sq inna 50
ibiasa avdd_probe nba dc 8u pwl(0 0 {release} 0 {release+1n} 8u)
vdiodea nba diodea 0
xmdiodea diodea nba vss vss sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmbias_offa nba pdh vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
ftaila taila vss vdiodea {code+2}
xgaina inpa inna cpa cna vtopa taila vss pga_gain
xbufa cpa cna outpa outna vdrva feeda feeda nba nba fga pdhb avdd_probe vss pga_buf
vprobea vtopa vdrva dc 0 ac 1
cloadpa outpa vss 1p
cloadna outna vss 1p

rspb sq inpb 50
rsnb sq innb 50
ibiasb avdd_probe nbb dc 8u pwl(0 0 {release} 0 {release+1n} 8u)
vdiodeb nbb diodeb 0
xmdiodeb diodeb nbb vss vss sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmbias_offb nbb pdh vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
ftailb tailb vss vdiodeb {code+2}
xgainb inpb innb cpb cnb vtopb tailb vss pga_gain
xbufb cpb cnb outpb outnb vdrvb feedb feedb nbb nbb fgb pdhb avdd_probe vss pga_buf
vprobeb vtopb vdrvb dc 0 ac 0
iprobeb 0 vtopb dc 0 ac 1
cloadpb outpb vss 1p
cloadnb outnb vss 1p

.save v(avdd) v(cp) v(cn) v(vtop) v(tail) v(outp) v(outn) v(nb_buf) i(vavdd)
.save v(vtopa) v(vtopb) i(vprobea) i(vprobeb)

.control
set num_threads=1

* code 63
op
let vcm_err = 1000*((v(cp)+v(cn))/2-(v(avdd)-0.52))
let vds_pass = v(avdd)-v(vtop)
let vce = max(max(v(cp),v(cn))-v(tail),v(vtop)-min(v(outp),v(outn)))
let idd = 1000*(-i(vavdd)-8u)
set vcm_err63 = $&vcm_err
set vds_pass63 = $&vds_pass
set vce63 = $&vce
set idd63 = $&idd

ac dec 40 1e4 1e11
let gain = db(v(outp)-v(outn))
meas ac gain10 find gain at=10e6
let gain_rel = gain-gain10
meas ac fbw when gain_rel=-3 fall=1
let loop = -1/(1-1/(2*(i(vprobea)*v(vtopb)-v(vtopa)*i(vprobeb))+v(vtopa)+i(vprobeb)))
let loop_mag = mag(loop)
let loop_phase = cph(loop)*180/pi
meas ac fcross when loop_mag=1 fall=1
meas ac phase_cross find loop_phase when loop_mag=1 fall=1
let bw = fbw/1e6
let pm = 180+phase_cross
let fc = fcross/1e6
set gain63 = $&gain10
set bw63 = $&bw
set pm63 = $&pm
set fc63 = $&fc

* release at code 63
tran 0.2n 700n
let vcm = (v(cp)+v(cn))/2
let vcm_dev = abs(vcm-vcm[length(vcm)-1])
meas tran tcm when vcm_dev=0.02 cross=last
let nb_dev = abs(v(nb_buf)/v(nb_buf)[length(vcm)-1]-1)
meas tran tnb when nb_dev=0.01 cross=last
let vce_follower = v(vtop)-min(v(outp),v(outn))
let vce_pair = max(v(cp),v(cn))-v(tail)
meas tran vce_follower_max max vce_follower
meas tran vce_pair_max max vce_pair
let settle = (tcm-release)*1e9
let bias = (tnb-release)*1e9
set settle63 = $&settle
set bias63 = $&bias
set vce_wake = $&vce_follower_max
set vce_pair_wake = $&vce_pair_max

* code 0
alterparam code=0
reset
op
let vcm_err = 1000*((v(cp)+v(cn))/2-(v(avdd)-0.52))
let vds_pass = v(avdd)-v(vtop)
let vce = max(max(v(cp),v(cn))-v(tail),v(vtop)-min(v(outp),v(outn)))
set vcm_err0 = $&vcm_err
set vds_pass0 = $&vds_pass
set vce0 = $&vce

ac dec 40 1e4 1e11
let gain = db(v(outp)-v(outn))
meas ac gain10 find gain at=10e6
let loop = -1/(1-1/(2*(i(vprobea)*v(vtopb)-v(vtopa)*i(vprobeb))+v(vtopa)+i(vprobeb)))
let loop_mag = mag(loop)
let loop_phase = cph(loop)*180/pi
meas ac fcross when loop_mag=1 fall=1
meas ac phase_cross find loop_phase when loop_mag=1 fall=1
let pm = 180+phase_cross
let fc = fcross/1e6
set gain0 = $&gain10
set pm0 = $&pm
set fc0 = $&fc

* figures
if abs($vcm_err0) > abs($vcm_err63)
  let vcm_err_mv = $vcm_err0
else
  let vcm_err_mv = $vcm_err63
end
let vds_pass_v = min($vds_pass0,$vds_pass63)
let vce_max_v = max(max($vce0,$vce63),max($vce_wake,$vce_pair_wake))
let cm_pm_deg = min($pm0,$pm63)
echo "gain_c0_db = $gain0"
echo "gain_c63_db = $gain63"
echo "bw_mhz = $bw63"
echo "vcm_err_mv = $&vcm_err_mv"
echo "vds_pass_v = $&vds_pass_v"
echo "vce_max_v = $&vce_max_v"
echo "cm_pm_deg = $&cm_pm_deg"
echo "cm_pm_c0_deg = $pm0"
echo "cm_pm_c63_deg = $pm63"
echo "cm_fc_c0_mhz = $fc0"
echo "cm_fc_c63_mhz = $fc63"
echo "cm_settle_ns = $settle63"
echo "vce_wake_max_v = $vce_wake"
echo "bias_settle_ns = $bias63"
echo "idd_c63_ma = $idd63"
.endc
.end
