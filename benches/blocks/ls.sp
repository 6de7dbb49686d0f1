pga_ls block testbench
.include cells/pga_ls.spice

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vdig}

* dvdd logic driver
vin drive 0 pwl(0 0 20n 0 20.3n {vdig} 120n {vdig} 120.3n 0)
rin drive in 200

xls in out outb avdd dvdd 0 pga_ls

* switch gates of the pd and fast lines
cout out 0 2p
coutb outb 0 2p

.csparam vdd={vdd}
.csparam vdig={vdig}
.option method=gear reltol=1e-4
.control
set num_threads=1
save v(in) v(out) v(outb) i(vavdd) i(vdvdd)
tran 20p 220n

meas tran tr_out trig v(in) val={vdig/2} rise=1 targ v(out) val={vdd/2} rise=1
meas tran tr_outb trig v(in) val={vdig/2} rise=1 targ v(outb) val={vdd/2} fall=1
meas tran tf_out trig v(in) val={vdig/2} fall=1 targ v(out) val={vdd/2} fall=1
meas tran tf_outb trig v(in) val={vdig/2} fall=1 targ v(outb) val={vdd/2} rise=1

* static current in both states, long after each edge
meas tran ia_high avg i(vavdd) from=100n to=118n
meas tran id_high avg i(vdvdd) from=100n to=118n
meas tran ia_low avg i(vavdd) from=200n to=218n
meas tran id_low avg i(vdvdd) from=200n to=218n

let tpd_rise_ns = max(tr_out, tf_outb) * 1e9
let tpd_fall_ns = max(tf_out, tr_outb) * 1e9
let tpd_ns = max(tpd_rise_ns, tpd_fall_ns)
let ileak_high_na = (abs(ia_high) + abs(id_high)) * 1e9
let ileak_low_na = (abs(ia_low) + abs(id_low)) * 1e9
let ileak_na = max(ileak_high_na, ileak_low_na)
print tpd_rise_ns tpd_fall_ns tpd_ns ileak_na
.endc
.end
