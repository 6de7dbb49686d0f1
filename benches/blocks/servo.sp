pga_servo block testbench
.include cells/pga_gain.spice
.include cells/pga_buf.spice
.include cells/pga_core.spice
.include cells/pga_servo.spice
.include cells/pga_ls.spice

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vdig}

* mode pins at dvdd levels, starting in power-down
vpd pd_drive 0 pwl(0 {vdig} 50n {vdig} 50.3n 0)
vfast fast_drive 0 pwl(0 {vdig} 690n {vdig} 690.3n 0)
rpd pd_drive pd_in 200
rfast fast_drive fast_in 200
xlspd pd_in pdh pdhb avdd dvdd 0 pga_ls
xlsfast fast_in fsh fshb avdd dvdd 0 pga_ls

* bias lines and the code 63 tail from fixture currents, held at their off rails in power-down and ramped after release
inbuf avdd nb_buf pwl(0 0 60n 0 160n 8u)
XDnbuf nb_buf nb_buf 0 0 sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XOnbuf nb_buf pdh 0 0 sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
inb avdd nb_srv pwl(0 0 60n 0 160n 8u)
XDnb nb_srv nb_srv 0 0 sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
ipb pb_srv 0 pwl(0 0 60n 0 160n 8u)
XDpb pb_srv pb_srv avdd avdd sg13_hv_pmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XOnb nb_srv pdh 0 0 sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XOpb pb_srv pdhb avdd avdd sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* closed loop with a 40 uA differential imbalance at the collectors
vsp sp 0 dc 1.15 ac 0.5
vsn sn 0 dc 1.15 ac -0.5
rsp sp inp 50
rsn sn inn 50
itail tail 0 pwl(0 0 60n 0 160n 520u)
xcore inp inn outp outn cp cn vtop tail nb_buf nb_buf fg feed feed pdhb vtop avdd 0 pga_core
cloadp outp 0 1p
cloadn outn 0 1p
iimbp cp 0 20u
iimbn cn 0 -20u
vsenp senp outp 0
vsenn senn outn 0
vsupply avdd avdd_servo 0
xservo senp senn cp cn fsh fshb pdh pdhb nb_srv pb_srv avdd_servo 0 pga_servo

* loop broken by two antiphase probes between the followers and the sense inputs
vsq sq 0 1.15
rspl sq linp 50
rsnl sq linn 50
itaill ltail 0 pwl(0 0 60n 0 160n 520u)
xcorel linp linn loutp loutn lcp lcn lvtop ltail nb_buf nb_buf lfg lfeed lfeed pdhb lvtop avdd 0 pga_core
cloadpl loutp 0 1p
cloadnl loutn 0 1p
iimblp lcp 0 20u
iimbln lcn 0 -20u
vprobep lsenp loutp dc 0 ac 0.5
vproben lsenn loutn dc 0 ac -0.5
xservol lsenp lsenn lcp lcn fsh fshb pdh pdhb nb_srv pb_srv avdd 0 pga_servo

* open loop at the closed-loop common modes
bcm ocm 0 v = (v(outp) + v(outn)) / 2
bcc occ 0 v = (v(cp) + v(cn)) / 2
vdiff vd 0 0
esenp osenp ocm vd 0 0.5
esenn osenn ocm vd 0 -0.5
vocp ocp occ 0
vocn ocn occ 0
xservoo osenp osenn ocp ocn fsh fshb pdh pdhb nb_srv pb_srv avdd 0 pga_servo

.csparam vdig={vdig}
* the power-down state at cold has nodes held only by leakage and needs more op iterations
.option method=gear reltol=1e-4 itl1=500
.control
set num_threads=1

* settled state with the imbalance, and the net current at balance
alter vpd dc = 0
alter vfast dc = 0
alter inb dc = 8u
alter ipb dc = 8u
alter inbuf dc = 8u
alter itail dc = 520u
alter itaill dc = 520u
op
let servo_ua = i(vsupply) * 1e6
let vres_mv = (v(outp) - v(outn)) * 1e3
let drop_p = v(xservo.srcp) - v(xservo.tail)
let drop_n = v(xservo.srcn) - v(xservo.tail)
let steering_fraction = (drop_p - drop_n) / (drop_p + drop_n)
let inet_ua = (i(vocp) + i(vocn)) / 2 * 1e6
set vres_settled = "$&vres_mv"
print vres_mv steering_fraction inet_ua servo_ua

* correction range: incremental gain down to half its value at balance
dc vdiff -0.03 0.03 0.0002
let isink = i(vocn) - i(vocp)
let gm = deriv(isink)
let gm0 = gm[150]
let half = gm0 / 2
meas dc vd_low when gm=half rise=1
meas dc vd_high when gm=half fall=1
meas dc i_low find isink at=vd_low
meas dc i_high find isink at=vd_high
let irange_ua = min(abs(i_low), abs(i_high)) * 1e6
let servo_t0 = gm0 * 1270
print servo_t0 irange_ua

* normal mode
ac dec 40 10 1g
let loopgain = -(v(loutp) - v(loutn)) / (v(lsenp) - v(lsenn))
let lg_db = db(loopgain)
let lg_deg = 180 / pi * cph(loopgain)
let h = mag(v(outp) - v(outn))
let href = h[length(h) - 41]
let hcorner = href / sqrt(2)
meas ac fc when lg_db=0 fall=1
meas ac ph_c find lg_deg at=fc
meas ac fhp when h=hcorner rise=1
let pm_normal_deg = 180 + ph_c
let fhp_khz = fhp / 1e3
print pm_normal_deg fhp_khz

* fast mode
alter vfast dc = vdig
ac dec 40 10 1g
let loopgain = -(v(loutp) - v(loutn)) / (v(lsenp) - v(lsenn))
let lg_db = db(loopgain)
let lg_deg = 180 / pi * cph(loopgain)
let h = mag(v(outp) - v(outn))
let href = h[length(h) - 41]
let hcorner = href / sqrt(2)
meas ac fcf when lg_db=0 fall=1
meas ac ph_cf find lg_deg at=fcf
meas ac fhpf when h=hcorner rise=1
let pm_fast_deg = 180 + ph_cf
let fhp_fast_khz = fhpf / 1e3
print pm_fast_deg fhp_fast_khz

* release at 50 ns, fast mode cleared 640 ns later
* reset drops the alters above, so the transient starts from the power-down state of the sources.
reset
save v(outp) v(outn) v(fsh) i(vsupply)
tran 0.2n 1.3u
let vd = v(outp) - v(outn)
meas tran ipd avg i(vsupply) from=20n to=45n
let ipd_na = ipd * 1e9
meas tran vd_before find vd at=685n
meas tran vd_after max vd from=690n to=1000n
meas tran vd_after_min min vd from=690n to=1000n
meas tran vd_1us find vd at=1050n
meas tran fsh_700 find v(fsh) at=700n
let fsh_700ns_v = fsh_700
let verr = abs(vd * 1e3 - $vres_settled)
meas tran t_last when verr=1 fall=last from=50n to=685n
let tacq_ns = (t_last - 50n) * 1e9
let vstep_uv = max(abs(vd_after - vd_before), abs(vd_after_min - vd_before)) * 1e6
let vacq_uv = abs(vd_before * 1e3 - $vres_settled) * 1e3
let vwake_mv = abs(vd_1us * 1e3 - $vres_settled)
print vstep_uv vacq_uv vwake_mv tacq_ns ipd_na fsh_700ns_v
.endc
.end
