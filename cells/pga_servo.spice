.subckt pga_servo senp senn cp cn fsh fshb pdh pdhb nb_srv pb_srv avdd vss

* dummy gate drive
XDummy1DriveP dummy1 fsh avdd avdd sg13_hv_pmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; local inverter, so the first dummies turn on as the switches turn off
XDummy1DriveN dummy1 fsh vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; half the pmos width for equal edges
XDummy2DriveP dummy2 fshb avdd avdd sg13_hv_pmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; same for the second dummies
XDummy2DriveN dummy2 fshb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; half the pmos width for equal edges

* first low-pass
XR1p senp f1p vss rhigh w=0.5u l=363u b=0 ; 1.2 Mohm, with C1 and the loop gain puts the normal corner near 90 kHz
XR1n senn f1n vss rhigh w=0.5u l=363u b=0 ; same as XR1p
XC1 f1p f1n cap_cmim w=81.65u l=81.65u ; 10 pF, large enough that switch charge barely moves it
XBypass1P senp fsh f1p vss sg13_hv_nmos w=6u l=0.45u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u ; about 1 kohm at the low output common mode, first pole near 10 MHz in fast mode
XBypass1N senn fsh f1n vss sg13_hv_nmos w=6u l=0.45u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u ; same as XBypass1P
XDummy1P f1p dummy1 f1p vss sg13_hv_nmos w=3u l=0.45u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; half of XBypass1P, takes back its channel charge
XDummy1N f1n dummy1 f1n vss sg13_hv_nmos w=3u l=0.45u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; same as XDummy1P
XShortC1 f1p pdh f1n vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; discharges C1 in power-down
Cwire_f1p f1p vss 5f ; estimated wire load
Cwire_f1n f1n vss 5f ; estimated wire load

* preamp
XPreTail0 ptail pb_srv avdd avdd sg13_hv_pmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u ; pb_srv unit, 12 for 96 uA
XPreTail1 ptail pb_srv avdd avdd sg13_hv_pmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u ; pb_srv unit, 12 for 96 uA
XPreTail2 ptail pb_srv avdd avdd sg13_hv_pmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u ; pb_srv unit, 12 for 96 uA
XPreTail3 ptail pb_srv avdd avdd sg13_hv_pmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u ; pb_srv unit, 12 for 96 uA
XPreTail4 ptail pb_srv avdd avdd sg13_hv_pmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u ; pb_srv unit, 12 for 96 uA
XPreTail5 ptail pb_srv avdd avdd sg13_hv_pmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u ; pb_srv unit, 12 for 96 uA
XPreTail6 ptail pb_srv avdd avdd sg13_hv_pmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u ; pb_srv unit, 12 for 96 uA
XPreTail7 ptail pb_srv avdd avdd sg13_hv_pmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u ; pb_srv unit, 12 for 96 uA
XPreTail8 ptail pb_srv avdd avdd sg13_hv_pmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u ; pb_srv unit, 12 for 96 uA
XPreTail9 ptail pb_srv avdd avdd sg13_hv_pmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u ; pb_srv unit, 12 for 96 uA
XPreTail10 ptail pb_srv avdd avdd sg13_hv_pmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u ; pb_srv unit, 12 for 96 uA
XPreTail11 ptail pb_srv avdd avdd sg13_hv_pmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u ; pb_srv unit, 12 for 96 uA
XPreP pren f1p ptail avdd sg13_hv_pmos w=240u l=1u ng=24 ad=45.6p as=48.6p pd=249.1u ps=269.7u ; near weak inversion at 48 uA for gm, large area for a small input offset
XPreN prep f1n ptail avdd sg13_hv_pmos w=240u l=1u ng=24 ad=45.6p as=48.6p pd=249.1u ps=269.7u ; same as XPreP
XLoadP prep mid vss vss sg13_hv_nmos w=12.5u l=2u ng=1 ad=4.25p as=4.25p pd=25.68u ps=25.68u ; output common mode one VGS up, enough for the transconductor and its tail
XLoadN pren mid vss vss sg13_hv_nmos w=12.5u l=2u ng=1 ad=4.25p as=4.25p pd=25.68u ps=25.68u ; same as XLoadP
XRLp prep mid vss rppd w=0.5u l=87u b=0 ; 44 kohm differential load, preamp gain about 25
XRLn pren mid vss rppd w=0.5u l=87u b=0 ; same as XRLp
XOffMid mid pdh vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; pulls the loads and the preamp outputs to vss in power-down
XOffPreTail ptail pdh vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; holds the tail node in power-down, no path because the tail is off
Cwire_prep prep vss 5f ; estimated wire load
Cwire_pren pren vss 5f ; estimated wire load

* second low-pass
XR2p prep gp vss rhigh w=0.5u l=7.8u b=0 ; 26 kohm, with the preamp output resistance the pole sits near 250 kHz, 360 kHz when bypassed
XR2n pren gn vss rhigh w=0.5u l=7.8u b=0 ; same as XR2p
XC2 gp gn cap_cmim w=57.75u l=57.75u ; 5 pF, the least that keeps the switch-back step small
XCgp gp vss cap_cmim w=25.8u l=25.8u ; 1 pF, holds the gate common mode against switch kicks
XCgn gn vss cap_cmim w=25.8u l=25.8u ; same as XCgp
XBypass2P prep fshb gp gp sg13_hv_pmos w=3u l=0.45u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; nwell tied to the filter node, about 5 kohm near 1 V where an nmos would not conduct
XBypass2N pren fshb gn gn sg13_hv_pmos w=3u l=0.45u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; same as XBypass2P
XDummy2P gp dummy2 gp gp sg13_hv_pmos w=1.5u l=0.45u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; half of XBypass2P, takes back its channel charge
XDummy2N gn dummy2 gn gn sg13_hv_pmos w=1.5u l=0.45u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; same as XDummy2P
XShortC2 gp pdh gn vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; discharges C2 in power-down
Cwire_gp gp vss 5f ; estimated wire load
Cwire_gn gn vss 5f ; estimated wire load

* transconductor
XGmP cp gp srcp vss sg13_hv_nmos w=120u l=0.45u ng=12 ad=22.8p as=25.8p pd=124.6u ps=145.2u ; weak inversion at 56 uA, low VGS leaves room for the tail under the preamp common mode
XGmN cn gn srcn vss sg13_hv_nmos w=120u l=0.45u ng=12 ad=22.8p as=25.8p pd=124.6u ps=145.2u ; same as XGmP
XRsp srcp tail vss rppd w=1u l=1.12u b=0 ; 360 ohm, keeps the pair linear past 65 uA and its drop gives the steering fraction
XRsn srcn tail vss rppd w=1u l=1.12u b=0 ; same as XRsp
XTail0 tail nb_srv vss vss sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; nb_srv unit, 14 for 112 uA
XTail1 tail nb_srv vss vss sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; nb_srv unit, 14 for 112 uA
XTail2 tail nb_srv vss vss sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; nb_srv unit, 14 for 112 uA
XTail3 tail nb_srv vss vss sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; nb_srv unit, 14 for 112 uA
XTail4 tail nb_srv vss vss sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; nb_srv unit, 14 for 112 uA
XTail5 tail nb_srv vss vss sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; nb_srv unit, 14 for 112 uA
XTail6 tail nb_srv vss vss sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; nb_srv unit, 14 for 112 uA
XTail7 tail nb_srv vss vss sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; nb_srv unit, 14 for 112 uA
XTail8 tail nb_srv vss vss sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; nb_srv unit, 14 for 112 uA
XTail9 tail nb_srv vss vss sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; nb_srv unit, 14 for 112 uA
XTail10 tail nb_srv vss vss sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; nb_srv unit, 14 for 112 uA
XTail11 tail nb_srv vss vss sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; nb_srv unit, 14 for 112 uA
XTail12 tail nb_srv vss vss sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; nb_srv unit, 14 for 112 uA
XTail13 tail nb_srv vss vss sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; nb_srv unit, 14 for 112 uA
XOffTail tail pdh vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; holds the tail node in power-down
XSourceP0 cp pgate avdd avdd sg13_hv_pmos w=6u l=2u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u ; 8 uA unit, 7 a side carry the pair share, long L for low noise and output conductance
XSourceP1 cp pgate avdd avdd sg13_hv_pmos w=6u l=2u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u ; 8 uA unit, 7 a side carry the pair share, long L for low noise and output conductance
XSourceP2 cp pgate avdd avdd sg13_hv_pmos w=6u l=2u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u ; 8 uA unit, 7 a side carry the pair share, long L for low noise and output conductance
XSourceP3 cp pgate avdd avdd sg13_hv_pmos w=6u l=2u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u ; 8 uA unit, 7 a side carry the pair share, long L for low noise and output conductance
XSourceP4 cp pgate avdd avdd sg13_hv_pmos w=6u l=2u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u ; 8 uA unit, 7 a side carry the pair share, long L for low noise and output conductance
XSourceP5 cp pgate avdd avdd sg13_hv_pmos w=6u l=2u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u ; 8 uA unit, 7 a side carry the pair share, long L for low noise and output conductance
XSourceP6 cp pgate avdd avdd sg13_hv_pmos w=6u l=2u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u ; 8 uA unit, 7 a side carry the pair share, long L for low noise and output conductance
XSourceN0 cn pgate avdd avdd sg13_hv_pmos w=6u l=2u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u ; 8 uA unit, 7 a side carry the pair share, long L for low noise and output conductance
XSourceN1 cn pgate avdd avdd sg13_hv_pmos w=6u l=2u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u ; 8 uA unit, 7 a side carry the pair share, long L for low noise and output conductance
XSourceN2 cn pgate avdd avdd sg13_hv_pmos w=6u l=2u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u ; 8 uA unit, 7 a side carry the pair share, long L for low noise and output conductance
XSourceN3 cn pgate avdd avdd sg13_hv_pmos w=6u l=2u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u ; 8 uA unit, 7 a side carry the pair share, long L for low noise and output conductance
XSourceN4 cn pgate avdd avdd sg13_hv_pmos w=6u l=2u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u ; 8 uA unit, 7 a side carry the pair share, long L for low noise and output conductance
XSourceN5 cn pgate avdd avdd sg13_hv_pmos w=6u l=2u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u ; 8 uA unit, 7 a side carry the pair share, long L for low noise and output conductance
XSourceN6 cn pgate avdd avdd sg13_hv_pmos w=6u l=2u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u ; 8 uA unit, 7 a side carry the pair share, long L for low noise and output conductance
Cwire_cp cp vss 10f ; estimated wire load
Cwire_cn cn vss 10f ; estimated wire load

* source bias from a replica of one pair half
XRepPair pgate mid repsrc vss sg13_hv_nmos w=17.1u l=0.45u ng=1 ad=5.814p as=5.814p pd=34.88u ps=34.88u ; 1/7 of XGmP at the same gate voltage, so its tail unit sees the pair tail voltage
XRRep repsrc reptail vss rppd w=1u l=7.84u b=0 ; 7 times the degeneration
XRepTail reptail nb_srv vss vss sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; nb_srv unit
XOffRepTail reptail pdh vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; holds the replica tail in power-down
XRepDiode pgate pgate avdd avdd sg13_hv_pmos w=6u l=2u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u ; same unit as the sources
XOffSources pgate pdhb avdd avdd sg13_hv_pmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; turns the sources off in power-down
Cwire_senp senp vss 10f ; estimated wire load
Cwire_senn senn vss 10f ; estimated wire load

.ends pga_servo
