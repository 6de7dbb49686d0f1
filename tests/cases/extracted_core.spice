* small extracted core: two pass fingers in either orientation, the reference resistor, pieces of nets as a
* resistance extraction names them
.subckt other cp cn
C1 cp 0 1f
.ends other
.subckt pga_core cp cn vtop avdd vss
X1 avdd__label1xt1 xbuf_gate__a_1t0 vtop__label2xt1 avdd__label1xt0 sg13_hv_pmos w=10u l=0.45u
X2 vtop__label2xt2 xbuf_gate avdd__label1xt2
+ avdd__label1xt0 sg13_hv_pmos w=10u l=0.45u
X3 cp xbuf_gate vss vss sg13_hv_nmos w=1u l=1u
X4 avdd__label1xt3 xbuf_ref__a_2t0 vss rppd l=61.1u w=0.5u b=0
Rw1 avdd avdd__label1xt1 2.5
Rw2 avdd avdd__label1xt2 4.0
Cw1 cp vss 10.5e-15
Cw2 cn cp 4.5f
Cw3 cp__label3xt0 outp 2e-15
Cw4 cn vss 12e-15
Cw5 cp cp__label3xt0 7e-15
Cw6 vtop__label2xt1 vss 3e-15
.ends pga_core
