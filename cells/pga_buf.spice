.subckt pga_buf cp cn outp outn vtop nb_buf pdh pdhb avdd vss

* emitter followers
* the collectors sit on vtop rather than avdd, so a follower never sees the full supply while its output is still low after release
xqfp vtop cp outp vss npn13G2 Nx=2 ; 0.35 mA, low density keeps vbe and self-heating small
xqfn vtop cn outn vss npn13G2 Nx=2 ; 0.35 mA, low density keeps vbe and self-heating small
xmsp outp nb_buf vss vss sg13_hv_nmos w=192u l=1u ng=24 ad=36.48p as=38.88p pd=201.1u ps=217.7u ; 48 units, 0.35 mA at the output vds
xmsn outn nb_buf vss vss sg13_hv_nmos w=192u l=1u ng=24 ad=36.48p as=38.88p pd=201.1u ps=217.7u ; 48 units, 0.35 mA at the output vds

* output pull-downs
xmdp outp pdh vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; empties 1 pF within a few ns
xmdn outn pdh vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; empties 1 pF within a few ns

* common-mode sense
xrsp cp sense vss rhigh w=0.5u l=10u b=0 ; 33 kohm, under 4% of the load conductance
xrsn cn sense vss rhigh w=0.5u l=10u b=0 ; 33 kohm, under 4% of the load conductance

* reference at avdd - 0.52 V
xrref avdd ref vss rppd w=0.5u l=61.1u b=0 ; 0.52 V at 16 uA, same material as the loads
xmr1 ref nb_buf vss vss sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; bias unit, 8 uA
xmr2 ref nb_buf vss vss sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; bias unit, 8 uA

* error amplifier
xmt amptail nb_buf vss vss sg13_hv_nmos w=32u l=1u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u ; eight units, 64 uA to slew the pass gate at wake-up
xm1 mir sense amptail vss sg13_hv_nmos w=16u l=1u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u ; 16 um2 for a few mV of offset
xm2 gate ref amptail vss sg13_hv_nmos w=16u l=1u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u ; 16 um2 for a few mV of offset
xm3 mir mir avdd avdd sg13_hv_pmos w=16u l=1u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u ; mirror load, 32 uA
xm4 gate mir avdd avdd sg13_hv_pmos w=16u l=1u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u ; mirror load, 32 uA

* miller compensation, bottom plate on vtop
xcc gate vtop cap_cmim w=30u l=30u ; 1.35 pF, crossover 20 to 40 MHz

* pass device
xmpass vtop gate avdd avdd sg13_hv_pmos w=480u l=0.45u ng=48 ad=91.2p as=94.2p pd=498.2u ps=518.8u ; 1.22 mA at 0.15 V with the gate above 0.7 V at slow_cold

* power-down
xmoff gate pdhb avdd avdd sg13_hv_pmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; holds the pass device off

.ends pga_buf
