* small core for the model's device grouping: a split load on each side and a follower
.subckt pga_core inp inn outp outn cp cn vtop tail nb_buf feed pdhb vload avdd vss
xgain inp inn cp cn vload tail vss pga_gain
xqfp feed cp outp vss npn13G2 Nx=2
xqfn feed cn outn vss npn13G2 Nx=2
xrsense cp sense vss rhigh w=0.5u l=10u b=0
xrref avdd ref vss rppd w=0.5u l=61.1u b=0
.ends pga_core
.subckt pga_gain inp inn cp cn vload tail vss
xqp1 cp inn tail vss npn13G2 Nx=1
xqp2 cp inn
+ tail vss npn13G2 Nx=1
xqn1 cn inp tail vss npn13G2 Nx=1
xqn2 cn inp tail vss npn13G2 Nx=1
xrp1 vload loadp vss rppd w=2u l=4.65u b=0
xrp2 loadp cp vss rppd w=2u l=4.65u b=0
xrn1 vload cn vss rppd w=2u l=9.3u b=0
xrdummy vss vss vss rppd w=2u l=4.65u b=0
.ends pga_gain
