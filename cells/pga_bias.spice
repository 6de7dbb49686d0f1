.subckt pga_bias iref pdh pdhb nb_dac nb_buf nb_srv pb_srv vtop avdd vss

* reference input
* iref splits over five devices, so four identical ones copy 8 uA with no width ratio
xin0 iref iref vss vss sg13_hv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; 2 uA, same device as every sink
xin1 iref iref vss vss sg13_hv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; 2 uA, same device as every sink
xin2 iref iref vss vss sg13_hv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; 2 uA, same device as every sink
xin3 iref iref vss vss sg13_hv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; 2 uA, same device as every sink
xin4 iref iref vss vss sg13_hv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; 2 uA, same device as every sink

* pmos feed master, cut in power-down
xfeed_sink0 feed_low iref vss vss sg13_hv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; 2 uA, long l for low vds error
xfeed_sink1 feed_low iref vss vss sg13_hv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; 2 uA, long l for low vds error
xfeed_sink2 feed_low iref vss vss sg13_hv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; 2 uA, long l for low vds error
xfeed_sink3 feed_low iref vss vss sg13_hv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; 2 uA, long l for low vds error
xfeed_sink4 feed_low iref vss vss sg13_hv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; 2 uA, long l for low vds error
xfeed_sink5 feed_low iref vss vss sg13_hv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; 2 uA, long l for low vds error
xfeed_sink6 feed_low iref vss vss sg13_hv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; 2 uA, long l for low vds error
xfeed_sink7 feed_low iref vss vss sg13_hv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; 2 uA, long l for low vds error
xfeed_cut feed pdhb feed_low vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; series cut, small drop at 16 uA
xfeed_dio0 feed feed avdd avdd sg13_hv_pmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u ; pmos unit, 8 uA
xfeed_dio1 feed feed avdd avdd sg13_hv_pmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u ; pmos unit, 8 uA
xfeed_off feed pdhb avdd avdd sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; small, only holds a gate node

* nb_dac line
* the drop holds the reference units near the 0.39 v tail, so the dac copies 8 uA per unit there
xdac_src0 nb_dac feed avdd avdd sg13_hv_pmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u ; pmos unit, 8 uA
xdac_src1 nb_dac feed avdd avdd sg13_hv_pmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u ; pmos unit, 8 uA
xdac_src2 nb_dac feed avdd avdd sg13_hv_pmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u ; pmos unit, 8 uA
xdac_drop nb_dac dac_ref vss rppd w=0.5u l=33u ; 17 kohm, 0.42 v at 24 uA
xdac_ref0 dac_ref nb_dac vss vss sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; same unit as the dac
xdac_ref1 dac_ref nb_dac vss vss sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; same unit as the dac
xdac_ref2 dac_ref nb_dac vss vss sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; same unit as the dac
xdac_off nb_dac pdh vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; small, only holds a gate node
xdac_hold nb_dac dac_hold vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; same as xdac_off, the two in parallel make the or

* nb_dac release delay
* the tail waits about 80 ns after release for the pass device to lift vtop, or the pair saturates
* and draws its tail from the inputs. dac_hold rises with pdh and falls one rc later.
* dly must be back near avdd even after a 10 ns power-down, or the tail returns at once.
xdly_set dly pdhb avdd avdd sg13_hv_pmos w=12u l=0.45u ng=2 ad=2.28p as=4.08p pd=13.52u ps=25.04u ; about 0.2 mA, dly passes the inverter threshold within 5 ns of entry at slow_cold
xdly_cap dly vss cap_cmim w=25.8u l=25.8u ; 1 pF
xdly_res dly dly_low vss rppd w=0.5u l=47u b=3 ; 98 kohm, the rc crosses the inverter threshold about 80 ns after release
xdly_clear dly_low pdhb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; off in power-down, so the rc draws nothing there
xdly_invp dlyb dly avdd avdd sg13_hv_pmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; twice the nmos width puts the threshold near avdd/2
xdly_invn dlyb dly vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; minimum load on dly
xhold_invp dac_hold dlyb avdd avdd sg13_hv_pmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; squares up the slow edge for xdac_hold
xhold_invn dac_hold dlyb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; minimum size

* nb_buf line
xbuf_src0 nb_buf feed avdd avdd sg13_hv_pmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u ; pmos unit, 8 uA
xbuf_src1 nb_buf feed avdd avdd sg13_hv_pmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u ; pmos unit, 8 uA
xbuf_src2 nb_buf feed avdd avdd sg13_hv_pmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u ; pmos unit, 8 uA
xbuf_src3 nb_buf feed avdd avdd sg13_hv_pmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u ; pmos unit, 8 uA
xbuf_dio0 nb_buf nb_buf vss vss sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; line unit, 8 uA
xbuf_dio1 nb_buf nb_buf vss vss sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; line unit, 8 uA
xbuf_dio2 nb_buf nb_buf vss vss sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; line unit, 8 uA
xbuf_dio3 nb_buf nb_buf vss vss sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; line unit, 8 uA
xbuf_cap nb_buf vss cap_cmim w=18.2u l=18.2u ; 0.5 pF, slows the line to about 70 ns so the pass gate comes down with vtop at release
xbuf_off nb_buf pdh vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; small, only holds a gate node

* nb_srv line
xsrv_src0 nb_srv feed avdd avdd sg13_hv_pmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u ; pmos unit, 8 uA
xsrv_dio0 nb_srv nb_srv vss vss sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; line unit, 8 uA
xsrv_off nb_srv pdh vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; small, only holds a gate node
xsrv_hold nb_srv dac_hold vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; released with the tail, because the servo's sinks come up before its sources and would drain vtop

* pb_srv line
xpsrv_sink0 psrv_low iref vss vss sg13_hv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; 2 uA, long l for low vds error
xpsrv_sink1 psrv_low iref vss vss sg13_hv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; 2 uA, long l for low vds error
xpsrv_sink2 psrv_low iref vss vss sg13_hv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; 2 uA, long l for low vds error
xpsrv_sink3 psrv_low iref vss vss sg13_hv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; 2 uA, long l for low vds error
xpsrv_sink4 psrv_low iref vss vss sg13_hv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; 2 uA, long l for low vds error
xpsrv_sink5 psrv_low iref vss vss sg13_hv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; 2 uA, long l for low vds error
xpsrv_sink6 psrv_low iref vss vss sg13_hv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; 2 uA, long l for low vds error
xpsrv_sink7 psrv_low iref vss vss sg13_hv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; 2 uA, long l for low vds error
xpsrv_cut pb_srv pdhb psrv_low vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; series cut, small drop at 16 uA
xpsrv_dio0 pb_srv pb_srv avdd avdd sg13_hv_pmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u ; pmos line unit, 8 uA
xpsrv_dio1 pb_srv pb_srv avdd avdd sg13_hv_pmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u ; pmos line unit, 8 uA
xpsrv_off pb_srv pdhb avdd avdd sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; small, only holds a gate node

* power-down keeper
* vtop, the loads, the collectors and the feed have no dc path in power-down, so vtop is held at avdd.
* a weak device lets the tail node charge up through the pair at entry before vtop rises, and it
* carries only the leakage of what hangs on vtop.
xkeep vtop pdhb avdd avdd sg13_hv_pmos w=0.5u l=20u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; about 2 uA at full drive, so vtop rises slowly after entry

* vtop clamp during the release
* until dac_hold falls, the pass gate slews down from avdd while the replica sink and the miller
* capacitor drain vtop. the pull-up sources up to 128 uA once vtop is below a level 0.1 V under the
* collector target, and it is cut with the window before the tail returns.
xclamp_tail0 clamp_tail_low iref vss vss sg13_hv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; 2 uA, long l for low vds error
xclamp_tail1 clamp_tail_low iref vss vss sg13_hv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; 2 uA, long l for low vds error
xclamp_tail2 clamp_tail_low iref vss vss sg13_hv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; 2 uA, long l for low vds error
xclamp_tail3 clamp_tail_low iref vss vss sg13_hv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; 2 uA, long l for low vds error
xclamp_tail4 clamp_tail_low iref vss vss sg13_hv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; 2 uA, long l for low vds error
xclamp_tail5 clamp_tail_low iref vss vss sg13_hv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; 2 uA, long l for low vds error
xclamp_tail6 clamp_tail_low iref vss vss sg13_hv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; 2 uA, long l for low vds error
xclamp_tail7 clamp_tail_low iref vss vss sg13_hv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; 2 uA, long l for low vds error
xclamp_tail_cut clamp_tail_mid pdhb clamp_tail_low vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; series cut, small drop at 16 uA
xclamp_tail_win clamp_tail dac_hold clamp_tail_mid vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; on only while the tail is held
xclamp_tail_tie clamp_tail dac_hold avdd avdd sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; holds the pair's sources at avdd once the window closes, or the node floats and the operating point fails
xclamp_lvl0 clamp_lvl_low iref vss vss sg13_hv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; 2 uA, long l for low vds error
xclamp_lvl1 clamp_lvl_low iref vss vss sg13_hv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; 2 uA, long l for low vds error
xclamp_lvl2 clamp_lvl_low iref vss vss sg13_hv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; 2 uA, long l for low vds error
xclamp_lvl3 clamp_lvl_low iref vss vss sg13_hv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; 2 uA, long l for low vds error
xclamp_lvl_cut clamp_lvl_mid pdhb clamp_lvl_low vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; series cut, small drop at 8 uA
xclamp_lvl_win clamp_lvl dac_hold clamp_lvl_mid vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; on only while the tail is held
xclamp_res avdd clamp_lvl vss rppd w=0.5u l=145.7u b=0 ; 0.62 V at 8 uA, xrref's material and width, so the level tracks the target
xclamp_a avdd vtop clamp_tail vss sg13_hv_nmos w=16u l=1u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u ; wide for a steep split, so the pull-up is nearly off at the target
xclamp_b clamp_gate clamp_lvl clamp_tail vss sg13_hv_nmos w=16u l=1u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u ; matched to xclamp_a
xclamp_dio clamp_gate clamp_gate avdd avdd sg13_hv_pmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; low-impedance gate node, the pull-up follows within a few ns
xclamp_pull vtop clamp_gate avdd avdd sg13_hv_pmos w=16u l=0.45u ng=4 ad=2.72p as=4.08p pd=17.36u ps=26.04u ; eight times the diode, 128 uA covers the replica sink and the miller current
xclamp_off clamp_gate pdhb avdd avdd sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; small, only holds a gate node
xclamp_rest clamp_gate dac_hold avdd avdd sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; holds the pull-up off once the window closes
.ends pga_bias
