* a MOS width that is no number
.subckt core d s g b
X1 d g s b sg13_hv_nmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=8u l=1u
X2 d g s b sg13_hv_nmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=eightu l=1u
.ends core
