model block: bias bank and gain DAC, tail current at every code and release of the lines
.include @HEADER@
.include @NETLIST@
.option method=gear reltol=1e-4

vavdd avdd 0 {vdd}

* bench reference from a supply of its own
vrefsup refsup 0 {vdd}
iref refsup iref 10u
rrefout refsup iref 10meg

* level-shifted power-down, on in the dc sweeps and released at 20 ns in the transient
vpdh pdh 0 dc 0 pwl(0 {vdd} 20n {vdd} 21n 0)
vpdhb pdhb 0 dc {vdd} pwl(0 0 20n 0 21n {vdd})

* level-shifted gain code from one source, so that a dc sweep covers every code
vcode code 0 63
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

xbias iref pdh pdhb nb_dac nb_buf nb_srv pb_srv vtop avdd 0 pga_bias
cvtop vtop 0 2p ; loads, collectors and the pass device drain
xdac tail g0 g1 g2 g3 g4 g5 g0b g1b g2b g3b g4b g5b nb_dac avdd 0 pga_dac
vtail tail 0 @TAIL_VOLTAGE@

* gate loads of the other lines, as unit devices of the macro
* nb_buf: follower sinks 96, common-mode loop 22; nb_srv: transconductor tail and replica 15; pb_srv: preamp tail 12
vsink sink 0 0.45
vpsink psink 0 0.9
xbuf_load sink nb_buf 0 0 sg13_hv_nmos w=4u l=1u m=118 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xsrv_load sink nb_srv 0 0 sg13_hv_nmos w=4u l=1u m=15 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xpsrv_load psink pb_srv avdd avdd sg13_hv_pmos w=8u l=1u m=12 ad=2.72p as=2.72p pd=16.68u ps=16.68u

.control
set wr_singlescale
set wr_vecnames

* line voltages, powered up at code 63
op
let nb_buf_v = v(nb_buf)
let nb_srv_v = v(nb_srv)
let pb_srv_v = v(pb_srv)
print nb_buf_v nb_srv_v pb_srv_v > bias_lines.txt

* tail current at three tail voltages for every code
dc vtail @TAIL_SWEEP@ vcode 0 63 1
let code = v(code)
let vtail = v(tail)
let itail = -i(vtail)
wrdata bias_dac.dat code vtail itail

* release from power-down at code 63, starting from the power-down operating point
alter vpdh dc = @VDD@
alter vpdhb dc = 0
tran 1n 300n
let itail = -i(vtail)
wrdata bias_release.dat itail v(nb_buf) v(nb_srv) v(pb_srv)
.endc
.end
