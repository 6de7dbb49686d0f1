bias bank and gain dac block bench
.include cells/pga_bias.spice
.include cells/pga_dac.spice

.param code=63 vtail=0.39 pdstart=1 trel=300n
.csparam trel={trel}
.option method=gear reltol=1e-4

* supplies
vavdd avdd 0 {vdd}
vvss vss 0 0

* reference current with its own supply so that avdd current excludes it
vrefsup refsup 0 {vdd}
iref refsup iref 10u
rref refsup iref 10meg

* avdd-level power-down, released at trel
vpdh pdh 0 pwl(0 {pdstart*vdd} {trel} {pdstart*vdd} {trel+2n} 0)
vpdhb pdhb 0 pwl(0 {vdd-pdstart*vdd} {trel} {vdd-pdstart*vdd} {trel+2n} {vdd})

* gain code from one source, so that a dc sweep covers every code
vcode code 0 {code}
bg0 g0 0 v=v(avdd)*(floor(v(code)+0.5)-2*floor((v(code)+0.5)/2))
bg1 g1 0 v=v(avdd)*(floor((v(code)+0.5)/2)-2*floor((v(code)+0.5)/4))
bg2 g2 0 v=v(avdd)*(floor((v(code)+0.5)/4)-2*floor((v(code)+0.5)/8))
bg3 g3 0 v=v(avdd)*(floor((v(code)+0.5)/8)-2*floor((v(code)+0.5)/16))
bg4 g4 0 v=v(avdd)*(floor((v(code)+0.5)/16)-2*floor((v(code)+0.5)/32))
bg5 g5 0 v=v(avdd)*(floor((v(code)+0.5)/32)-2*floor((v(code)+0.5)/64))
bg0b g0b 0 v=v(avdd)-v(g0)
bg1b g1b 0 v=v(avdd)-v(g1)
bg2b g2b 0 v=v(avdd)-v(g2)
bg3b g3b 0 v=v(avdd)-v(g3)
bg4b g4b 0 v=v(avdd)-v(g4)
bg5b g5b 0 v=v(avdd)-v(g5)

* blocks under test
xbias iref pdh pdhb nb_dac nb_buf nb_srv pb_srv vtop avdd vss pga_bias
cvtop vtop 0 2p ; loads, collectors and the pass device drain
xdac tail g0 g1 g2 g3 g4 g5 g0b g1b g2b g3b g4b g5b nb_dac avdd vss pga_dac
vtail tail 0 {vtail}

* line loads
* the client units draw from their own fixtures, outside avdd
vsink sink 0 0.45
vpsup psup 0 {vdd}
vpsink psink 0 0.9
xbuf_load0 sink nb_buf vss vss sg13_hv_nmos w=4u l=1u m=44 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; follower sink, 350 uA
xbuf_load1 sink nb_buf vss vss sg13_hv_nmos w=4u l=1u m=44 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; follower sink, 350 uA
xbuf_load2 sink nb_buf vss vss sg13_hv_nmos w=4u l=1u m=2 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; reference and amplifier tail
xsrv_load sink nb_srv vss vss sg13_hv_nmos w=4u l=1u m=30 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; servo units
xpsrv_load psink pb_srv psup psup sg13_hv_pmos w=8u l=1u m=30 ad=2.72p as=2.72p pd=16.68u ps=16.68u ; servo units
cwire_dac nb_dac 0 100f ; estimated wire load
cwire_buf nb_buf 0 100f ; estimated wire load
cwire_srv nb_srv 0 100f ; estimated wire load
cwire_psrv pb_srv 0 100f ; estimated wire load

* probe units with drain at gate, as a diode-connected unit would sit
ebuf_probe buf_probe 0 nb_buf 0 1
esrv_probe srv_probe 0 nb_srv 0 1
epsrv_probe psrv_probe 0 pb_srv 0 1
xbuf_probe buf_probe nb_buf vss vss sg13_hv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; one unit
xsrv_probe srv_probe nb_srv vss vss sg13_hv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; one unit
xpsrv_probe psrv_probe pb_srv psup psup sg13_hv_pmos w=8u l=1u ad=2.72p as=2.72p pd=16.68u ps=16.68u ; one unit

.control
set num_threads=1
save v(avdd) v(nb_dac) v(nb_buf) v(nb_srv) v(pb_srv) i(vavdd) i(vtail) i(ebuf_probe) i(esrv_probe) i(epsrv_probe)

* release from the power-down operating point, code 63
let tend = trel + 500n
tran 0.1n $&tend 0 0.2n
let before = (time gt 100n) and (time lt trel - 5n)
let settled = time gt trel + 450n
let ipd_na = -mean(i(vavdd)*before)/mean(before)*1e9
let ibias_ua = -mean(i(vavdd)*settled)/mean(settled)*1e6
print ipd_na ibias_ua

* 99% settling of each line voltage from its power-down level
let fin_dac = mean(v(nb_dac)*settled)/mean(settled)
let fin_buf = mean(v(nb_buf)*settled)/mean(settled)
let fin_srv = mean(v(nb_srv)*settled)/mean(settled)
let fin_psrv = mean(v(pb_srv)*settled)/mean(settled)
let band_psrv = 0.01*(v(avdd)[0] - fin_psrv)
let settle_ns_nb_dac = (vecmax(time*(abs(v(nb_dac)-fin_dac) gt 0.01*fin_dac)) - trel)*1e9
let settle_ns_nb_buf = (vecmax(time*(abs(v(nb_buf)-fin_buf) gt 0.01*fin_buf)) - trel)*1e9
let settle_ns_nb_srv = (vecmax(time*(abs(v(nb_srv)-fin_srv) gt 0.01*fin_srv)) - trel)*1e9
let settle_ns_pb_srv = (vecmax(time*(abs(v(pb_srv)-fin_psrv) gt band_psrv)) - trel)*1e9
print settle_ns_nb_dac settle_ns_nb_buf settle_ns_nb_srv settle_ns_pb_srv

* 99% settling of the currents the lines set
let itail = -i(vtail)
let ibuf = -i(ebuf_probe)
let isrv = -i(esrv_probe)
let ipsrv = i(epsrv_probe)
let fin_tail = mean(itail*settled)/mean(settled)
let fin_ibuf = mean(ibuf*settled)/mean(settled)
let fin_isrv = mean(isrv*settled)/mean(settled)
let fin_ipsrv = mean(ipsrv*settled)/mean(settled)
let settle_ns_tail = (vecmax(time*(abs(itail-fin_tail) gt 0.01*fin_tail)) - trel)*1e9
let settle_ns_i_nb_buf = (vecmax(time*(abs(ibuf-fin_ibuf) gt 0.01*fin_ibuf)) - trel)*1e9
let settle_ns_i_nb_srv = (vecmax(time*(abs(isrv-fin_isrv) gt 0.01*fin_isrv)) - trel)*1e9
let settle_ns_i_pb_srv = (vecmax(time*(abs(ipsrv-fin_ipsrv) gt 0.01*fin_ipsrv)) - trel)*1e9
print settle_ns_tail settle_ns_i_nb_buf settle_ns_i_nb_srv settle_ns_i_pb_srv

* unit currents of the diode-referenced lines
let iunit_nb_buf_ua = fin_ibuf*1e6
let iunit_nb_srv_ua = fin_isrv*1e6
let iunit_pb_srv_ua = fin_ipsrv*1e6
print iunit_nb_buf_ua iunit_nb_srv_ua iunit_pb_srv_ua

* every code, powered up
alterparam pdstart=0
reset
dc vcode 0 63 1
let itail = -i(vtail)
let ideal = (v(code)+2)*8u
let itail_c0_ua = itail[0]*1e6
let itail_c1_ua = itail[1]*1e6
let itail_c32_ua = itail[32]*1e6
let itail_c63_ua = itail[63]*1e6
let dac_err_pct = vecmax(abs(itail/ideal-1))*100
let iunit_fit = mean(itail)/mean(v(code)+2)
let dac_lin_pct = vecmax(abs(itail/((v(code)+2)*iunit_fit)-1))*100
print itail_c0_ua itail_c1_ua itail_c32_ua itail_c63_ua dac_err_pct dac_lin_pct

* tail voltage sweep at code 63, indices are 10 mV steps from 0.2 v
dc vtail 0.2 0.6 0.01
let itail = -i(vtail)
let itail_c63_028_ua = itail[8]*1e6
let itail_c63_045_ua = itail[25]*1e6
let tail_slope_pct = (itail[24]-itail[14])/itail[19]*100
let tail_rout_kohm = 0.1/(itail[24]-itail[14])/1e3
print itail_c63_028_ua itail_c63_045_ua tail_slope_pct tail_rout_kohm
.endc

.end
