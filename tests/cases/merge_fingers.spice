* small extracted core for scripts/merge_fingers.py: fingers of one device, near misses, and devices never merged
.subckt core d s g g2 b b2 c e vss
X1 d g s b sg13_hv_nmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=8u l=1u pre_layout=0
X2 s g d b sg13_hv_nmos ad=2.72p pd=16.68u as=1.0p ps=5u w=8u l=1u pre_layout=0
X3 d g s b sg13_hv_nmos ad=1.52p pd=8.38u
+ as=2.72p ps=16.68u w=8u l=1u pre_layout=0
X4 d g s b sg13_hv_pmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=8u l=1u pre_layout=0
X5 d g2 s b sg13_hv_nmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=8u l=1u pre_layout=0
X6 d g s b2 sg13_hv_nmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=8u l=1u pre_layout=0
X7 d g s b sg13_hv_nmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=8u l=0.45u pre_layout=0
X8 d g s b sg13_hv_nmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=4u l=1u pre_layout=0
X9 c b e vss npn13g2 nx=1
X10 c b e vss npn13g2 nx=1
X11 c b e vss npn13g2 nx=2
X12 d s vss rppd l=4.65u w=2u b=0
X13 d s vss rppd l=4.65u w=2u b=0
X14 d s cap_cmim l=30u w=30u
X15 d s cap_cmim l=30u w=30u
X16 d g s b sg13_hv_pmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=8u l=1u pre_layout=0
C1 d vss 10.5f
C2 s d 4.5e-15
Rfloat0 e 0 1e15
.ends core
