pd bench: supply current while powered down, clock running, inputs held at 1.15 V
.param inac=0 tonea=0 toneb=1 tonec=1 codea=63 codeb=63 tcode=1 vamp=0 ftone=10Meg nclk=100
.include benches/include/sources.spice
.include benches/include/code.spice
.include benches/include/clock.spice
.include build/pga.spice
.include build/pga_seq_routed.spice

Vpds pds 0 {vdig}
Rpd pds pd 100

xdut avdd dvdd 0 inp inn outp outn iref clk pd g0 g1 g2 g3 g4 g5 pga

* a shunt on every node for a defined power-down state; 1 Pohm here, because this bench's figures are
* the leakage itself and 1 Tohm added 1.5 nA to idd at typ and 125 C
.option rshunt=1e15

.control
set wr_singlescale
set wr_vecnames
option method=gear
save i(vavdd) i(vdvdd) i(vinp) i(vinn)
tran 0.5n 1.5u 0 2n
let iavdd = -i(vavdd)
let idvdd = -i(vdvdd)
* current that each input source delivers into its pin
let iinp = -i(vinp)
let iinn = -i(vinn)
wrdata pd.dat iavdd idvdd iinp iinn
.endc
.end
