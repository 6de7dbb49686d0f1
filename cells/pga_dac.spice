.subckt pga_dac tail g0 g1 g2 g3 g4 g5 g0b g1b g2b g3b g4b g5b nb_dac avdd vss

* always-on units
xon0 tail nb_dac vss vss sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; unit of the nb_dac line
xon1 tail nb_dac vss vss sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; unit of the nb_dac line

* group 0, 1 unit
xg0_0 tail gate0 vss vss sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; unit of the nb_dac line

* group 1, 2 units
xg1_0 tail gate1 vss vss sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; unit of the nb_dac line
xg1_1 tail gate1 vss vss sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; unit of the nb_dac line

* group 2, 4 units
xg2_0 tail gate2 vss vss sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; unit of the nb_dac line
xg2_1 tail gate2 vss vss sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; unit of the nb_dac line
xg2_2 tail gate2 vss vss sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; unit of the nb_dac line
xg2_3 tail gate2 vss vss sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; unit of the nb_dac line

* group 3, 8 units
xg3_0 tail gate3 vss vss sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; unit of the nb_dac line
xg3_1 tail gate3 vss vss sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; unit of the nb_dac line
xg3_2 tail gate3 vss vss sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; unit of the nb_dac line
xg3_3 tail gate3 vss vss sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; unit of the nb_dac line
xg3_4 tail gate3 vss vss sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; unit of the nb_dac line
xg3_5 tail gate3 vss vss sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; unit of the nb_dac line
xg3_6 tail gate3 vss vss sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; unit of the nb_dac line
xg3_7 tail gate3 vss vss sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; unit of the nb_dac line

* group 4, 16 units
xg4_0 tail gate4 vss vss sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; unit of the nb_dac line
xg4_1 tail gate4 vss vss sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; unit of the nb_dac line
xg4_2 tail gate4 vss vss sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; unit of the nb_dac line
xg4_3 tail gate4 vss vss sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; unit of the nb_dac line
xg4_4 tail gate4 vss vss sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; unit of the nb_dac line
xg4_5 tail gate4 vss vss sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; unit of the nb_dac line
xg4_6 tail gate4 vss vss sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; unit of the nb_dac line
xg4_7 tail gate4 vss vss sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; unit of the nb_dac line
xg4_8 tail gate4 vss vss sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; unit of the nb_dac line
xg4_9 tail gate4 vss vss sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; unit of the nb_dac line
xg4_10 tail gate4 vss vss sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; unit of the nb_dac line
xg4_11 tail gate4 vss vss sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; unit of the nb_dac line
xg4_12 tail gate4 vss vss sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; unit of the nb_dac line
xg4_13 tail gate4 vss vss sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; unit of the nb_dac line
xg4_14 tail gate4 vss vss sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; unit of the nb_dac line
xg4_15 tail gate4 vss vss sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; unit of the nb_dac line

* group 5, 32 units
xg5_0 tail gate5 vss vss sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; unit of the nb_dac line
xg5_1 tail gate5 vss vss sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; unit of the nb_dac line
xg5_2 tail gate5 vss vss sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; unit of the nb_dac line
xg5_3 tail gate5 vss vss sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; unit of the nb_dac line
xg5_4 tail gate5 vss vss sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; unit of the nb_dac line
xg5_5 tail gate5 vss vss sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; unit of the nb_dac line
xg5_6 tail gate5 vss vss sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; unit of the nb_dac line
xg5_7 tail gate5 vss vss sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; unit of the nb_dac line
xg5_8 tail gate5 vss vss sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; unit of the nb_dac line
xg5_9 tail gate5 vss vss sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; unit of the nb_dac line
xg5_10 tail gate5 vss vss sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; unit of the nb_dac line
xg5_11 tail gate5 vss vss sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; unit of the nb_dac line
xg5_12 tail gate5 vss vss sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; unit of the nb_dac line
xg5_13 tail gate5 vss vss sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; unit of the nb_dac line
xg5_14 tail gate5 vss vss sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; unit of the nb_dac line
xg5_15 tail gate5 vss vss sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; unit of the nb_dac line
xg5_16 tail gate5 vss vss sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; unit of the nb_dac line
xg5_17 tail gate5 vss vss sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; unit of the nb_dac line
xg5_18 tail gate5 vss vss sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; unit of the nb_dac line
xg5_19 tail gate5 vss vss sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; unit of the nb_dac line
xg5_20 tail gate5 vss vss sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; unit of the nb_dac line
xg5_21 tail gate5 vss vss sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; unit of the nb_dac line
xg5_22 tail gate5 vss vss sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; unit of the nb_dac line
xg5_23 tail gate5 vss vss sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; unit of the nb_dac line
xg5_24 tail gate5 vss vss sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; unit of the nb_dac line
xg5_25 tail gate5 vss vss sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; unit of the nb_dac line
xg5_26 tail gate5 vss vss sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; unit of the nb_dac line
xg5_27 tail gate5 vss vss sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; unit of the nb_dac line
xg5_28 tail gate5 vss vss sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; unit of the nb_dac line
xg5_29 tail gate5 vss vss sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; unit of the nb_dac line
xg5_30 tail gate5 vss vss sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; unit of the nb_dac line
xg5_31 tail gate5 vss vss sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; unit of the nb_dac line

* group gate switches
* the pass pmos wells sit on nb_dac because an nmos alone barely conducts near 0.9 v at slow_cold
xpass_n0 nb_dac g0 gate0 vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; carries the low part of the release ramp
xpass_p0 nb_dac g0b gate0 nb_dac sg13_hv_pmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; well on nb_dac, sized for group 0 gate charge
xoff0 gate0 g0b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; holds an unused group off

xpass_n1 nb_dac g1 gate1 vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; carries the low part of the release ramp
xpass_p1 nb_dac g1b gate1 nb_dac sg13_hv_pmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; well on nb_dac, sized for group 1 gate charge
xoff1 gate1 g1b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; holds an unused group off

xpass_n2 nb_dac g2 gate2 vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; carries the low part of the release ramp
xpass_p2 nb_dac g2b gate2 nb_dac sg13_hv_pmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; well on nb_dac, sized for group 2 gate charge
xoff2 gate2 g2b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; holds an unused group off

xpass_n3 nb_dac g3 gate3 vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; carries the low part of the release ramp
xpass_p3 nb_dac g3b gate3 nb_dac sg13_hv_pmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; well on nb_dac, sized for group 3 gate charge
xoff3 gate3 g3b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; holds an unused group off

xpass_n4 nb_dac g4 gate4 vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; carries the low part of the release ramp
xpass_p4 nb_dac g4b gate4 nb_dac sg13_hv_pmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; well on nb_dac, sized for group 4 gate charge
xoff4 gate4 g4b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; holds an unused group off

xpass_n5 nb_dac g5 gate5 vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; carries the low part of the release ramp
xpass_p5 nb_dac g5b gate5 nb_dac sg13_hv_pmos w=8u l=0.45u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u ; well on nb_dac, sized for group 5 gate charge
xoff5 gate5 g5b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; holds an unused group off
.ends pga_dac
