v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=avdd}
C {iopin.sym} -400 20 0 0 {name=p2 lab=dvdd}
C {iopin.sym} -400 40 0 0 {name=p3 lab=vss}
C {ipin.sym} -400 60 0 0 {name=p4 lab=inp}
C {ipin.sym} -400 80 0 0 {name=p5 lab=inn}
C {opin.sym} -400 100 0 0 {name=p6 lab=outp}
C {opin.sym} -400 120 0 0 {name=p7 lab=outn}
C {ipin.sym} -400 140 0 0 {name=p8 lab=iref}
C {ipin.sym} -400 160 0 0 {name=p9 lab=clk}
C {ipin.sym} -400 180 0 0 {name=p10 lab=pd}
C {ipin.sym} -400 200 0 0 {name=p11 lab=g0}
C {ipin.sym} -400 220 0 0 {name=p12 lab=g1}
C {ipin.sym} -400 240 0 0 {name=p13 lab=g2}
C {ipin.sym} -400 260 0 0 {name=p14 lab=g3}
C {ipin.sym} -400 280 0 0 {name=p15 lab=g4}
C {ipin.sym} -400 300 0 0 {name=p16 lab=g5}
C {pga_amp.sym} 0 0 0 0 {name=xamp}
C {lab_pin.sym} -40 160 0 0 {name=l_xamp_avdd lab=avdd}
C {lab_pin.sym} 0 160 0 0 {name=l_xamp_dvdd lab=dvdd}
C {lab_pin.sym} 40 160 0 0 {name=l_xamp_vss lab=vss}
C {lab_pin.sym} -100 -120 0 0 {name=l_xamp_inp lab=inp}
C {lab_pin.sym} -100 -100 0 0 {name=l_xamp_inn lab=inn}
C {lab_pin.sym} 100 -120 0 1 {name=l_xamp_outp lab=outp}
C {lab_pin.sym} 100 -100 0 1 {name=l_xamp_outn lab=outn}
C {lab_pin.sym} 100 -80 0 1 {name=l_xamp_vtop lab=vtop}
C {lab_pin.sym} 100 -60 0 1 {name=l_xamp_vload lab=vtop}
C {lab_pin.sym} 100 -40 0 1 {name=l_xamp_feed_drain lab=feed}
C {lab_pin.sym} 100 -20 0 1 {name=l_xamp_feed lab=feed}
C {lab_pin.sym} -100 -80 0 0 {name=l_xamp_senp lab=outp}
C {lab_pin.sym} -100 -60 0 0 {name=l_xamp_senn lab=outn}
C {lab_pin.sym} -100 -40 0 0 {name=l_xamp_iref lab=iref}
C {lab_pin.sym} -100 -20 0 0 {name=l_xamp_pd lab=pd}
C {lab_pin.sym} -100 0 0 0 {name=l_xamp_fast lab=fast}
C {lab_pin.sym} -100 20 0 0 {name=l_xamp_g0 lab=g0}
C {lab_pin.sym} -100 40 0 0 {name=l_xamp_g1 lab=g1}
C {lab_pin.sym} -100 60 0 0 {name=l_xamp_g2 lab=g2}
C {lab_pin.sym} -100 80 0 0 {name=l_xamp_g3 lab=g3}
C {lab_pin.sym} -100 100 0 0 {name=l_xamp_g4 lab=g4}
C {lab_pin.sym} -100 120 0 0 {name=l_xamp_g5 lab=g5}
C {pga_seq.sym} 400 0 0 0 {name=xseq}
C {lab_pin.sym} 300 -10 0 0 {name=l_xseq_clk lab=clk}
C {lab_pin.sym} 300 10 0 0 {name=l_xseq_pd lab=pd}
C {lab_pin.sym} 500 -10 0 1 {name=l_xseq_fast lab=fast}
C {lab_pin.sym} 360 50 0 0 {name=l_xseq_dvdd lab=dvdd}
C {lab_pin.sym} 400 50 0 0 {name=l_xseq_vss lab=vss}
