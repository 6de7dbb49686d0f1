.subckt pga_buf cp cn outp outn vtop feed_drain feed nb_buf nb_fol fg pdhb avdd vss

* emitter followers
* nothing pulls the outputs down in power-down, so the inputs' junction path ends on the loads' capacitance
xqfp feed cp outp vss npn13G2 Nx=2 ; 0.35 mA, low density keeps vbe and self-heating small
xqfn feed cn outn vss npn13G2 Nx=2 ; 0.35 mA, low density keeps vbe and self-heating small
xmsp outp nb_fol vss vss sg13_hv_nmos w=192u l=1u ng=24 ad=36.48p as=38.88p pd=201.1u ps=217.7u ; 48 units, 0.35 mA at the output vds
xmsn outn nb_fol vss vss sg13_hv_nmos w=192u l=1u ng=24 ad=36.48p as=38.88p pd=201.1u ps=217.7u ; 48 units, 0.35 mA at the output vds

* follower collector feed
* a flipped voltage follower holds the feed one replica drop (0.2 V) below vtop whatever the
* followers draw, so that a follower whose output is pinned low never sees vtop across it
xmfeed feed_drain fg avdd avdd sg13_hv_pmos w=96u l=0.45u ng=12 ad=18.24p as=20.64p pd=100.6u ps=117.2u ; 0.7 mA with 0.3 V or more across it
xmcg fg rg feed avdd sg13_hv_pmos w=64u l=0.5u ng=8 ad=12.16p as=14.56p pd=67.04u ps=83.64u ; half the replica at half its current
xmcgsink fg nb_buf vss vss sg13_hv_nmos w=16u l=1u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u ; four bias units, 32 uA for a pole well above the loop's crossover
xcfeed fg feed cap_cmim w=25.8u l=25.8u ; 1 pF, splits the loop's poles and keeps the feed low-impedance above its crossover
xrrep vtop rs vss rppd w=2u l=23.5u b=0 ; 0.2 V at 64 uA, same material as the loads
xmrep rg rg rs avdd sg13_hv_pmos w=128u l=0.5u ng=16 ad=24.32p as=26.72p pd=134.1u ps=150.7u ; low density for the sink's headroom at slow_cold
xmrepsink rg nb_buf vss vss sg13_hv_nmos w=32u l=1u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u ; eight bias units, 64 uA, also keeps the pass device conducting at code 0

* feed power-down
xmfgoff fg pdhb avdd avdd sg13_hv_pmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; holds the feed pass device off
xmrgoff rg pdhb avdd avdd sg13_hv_pmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; holds the common-gate device off
* the rise of fg at entry pumps the feed above avdd through xcfeed, so the feed is tied to vtop
xmtie feed pdhb vtop avdd sg13_hv_pmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; returns the pumped charge within a few ns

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

* miller compensation, bottom plate toward vtop
xcc gate ccz cap_cmim w=30u l=30u ; 1.35 pF, crossover 20 to 40 MHz
xrz ccz vtop vss rppd w=1u l=6u b=0 ; 1.7 kohm, a zero near the crossover for the pass device's low pole at code 0

* pass device
xmpass vtop gate avdd avdd sg13_hv_pmos w=480u l=0.45u ng=48 ad=91.2p as=94.2p pd=498.2u ps=518.8u ; loads and replica, 0.6 mA at code 63 with 0.15 V or more across it

* power-down
xmoff gate pdhb avdd avdd sg13_hv_pmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; holds the pass device off

.ends pga_buf
