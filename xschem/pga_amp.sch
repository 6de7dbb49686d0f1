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
C {ipin.sym} -400 140 0 0 {name=p8 lab=senp}
C {ipin.sym} -400 160 0 0 {name=p9 lab=senn}
C {ipin.sym} -400 180 0 0 {name=p10 lab=iref}
C {ipin.sym} -400 200 0 0 {name=p11 lab=pd}
C {ipin.sym} -400 220 0 0 {name=p12 lab=fast}
C {ipin.sym} -400 240 0 0 {name=p13 lab=g0}
C {ipin.sym} -400 260 0 0 {name=p14 lab=g1}
C {ipin.sym} -400 280 0 0 {name=p15 lab=g2}
C {ipin.sym} -400 300 0 0 {name=p16 lab=g3}
C {ipin.sym} -400 320 0 0 {name=p17 lab=g4}
C {ipin.sym} -400 340 0 0 {name=p18 lab=g5}
C {opin.sym} -400 360 0 0 {name=p19 lab=vtop}
C {ipin.sym} -400 380 0 0 {name=p20 lab=vload}
C {opin.sym} -400 400 0 0 {name=p21 lab=feed_drain}
C {ipin.sym} -400 420 0 0 {name=p22 lab=feed}
C {pga_ls.sym} 0 0 0 0 {name=xls_pd}
C {lab_pin.sym} -100 -10 0 0 {name=l_xls_pd_in lab=pd}
C {lab_pin.sym} 100 -10 0 1 {name=l_xls_pd_out lab=pdh}
C {lab_pin.sym} 100 10 0 1 {name=l_xls_pd_outb lab=pdhb}
C {lab_pin.sym} -40 50 0 0 {name=l_xls_pd_avdd lab=avdd}
C {lab_pin.sym} 0 50 0 0 {name=l_xls_pd_dvdd lab=dvdd}
C {lab_pin.sym} 40 50 0 0 {name=l_xls_pd_vss lab=vss}
C {pga_ls.sym} 400 0 0 0 {name=xls_fast}
C {lab_pin.sym} 300 -10 0 0 {name=l_xls_fast_in lab=fast}
C {lab_pin.sym} 500 -10 0 1 {name=l_xls_fast_out lab=fsh}
C {lab_pin.sym} 500 10 0 1 {name=l_xls_fast_outb lab=fshb}
C {lab_pin.sym} 360 50 0 0 {name=l_xls_fast_avdd lab=avdd}
C {lab_pin.sym} 400 50 0 0 {name=l_xls_fast_dvdd lab=dvdd}
C {lab_pin.sym} 440 50 0 0 {name=l_xls_fast_vss lab=vss}
C {pga_ls.sym} 800 0 0 0 {name=xls_g0}
C {lab_pin.sym} 700 -10 0 0 {name=l_xls_g0_in lab=g0}
C {lab_pin.sym} 900 -10 0 1 {name=l_xls_g0_out lab=gh0}
C {lab_pin.sym} 900 10 0 1 {name=l_xls_g0_outb lab=ghb0}
C {lab_pin.sym} 760 50 0 0 {name=l_xls_g0_avdd lab=avdd}
C {lab_pin.sym} 800 50 0 0 {name=l_xls_g0_dvdd lab=dvdd}
C {lab_pin.sym} 840 50 0 0 {name=l_xls_g0_vss lab=vss}
C {pga_ls.sym} 1200 0 0 0 {name=xls_g1}
C {lab_pin.sym} 1100 -10 0 0 {name=l_xls_g1_in lab=g1}
C {lab_pin.sym} 1300 -10 0 1 {name=l_xls_g1_out lab=gh1}
C {lab_pin.sym} 1300 10 0 1 {name=l_xls_g1_outb lab=ghb1}
C {lab_pin.sym} 1160 50 0 0 {name=l_xls_g1_avdd lab=avdd}
C {lab_pin.sym} 1200 50 0 0 {name=l_xls_g1_dvdd lab=dvdd}
C {lab_pin.sym} 1240 50 0 0 {name=l_xls_g1_vss lab=vss}
C {pga_ls.sym} 0 400 0 0 {name=xls_g2}
C {lab_pin.sym} -100 390 0 0 {name=l_xls_g2_in lab=g2}
C {lab_pin.sym} 100 390 0 1 {name=l_xls_g2_out lab=gh2}
C {lab_pin.sym} 100 410 0 1 {name=l_xls_g2_outb lab=ghb2}
C {lab_pin.sym} -40 450 0 0 {name=l_xls_g2_avdd lab=avdd}
C {lab_pin.sym} 0 450 0 0 {name=l_xls_g2_dvdd lab=dvdd}
C {lab_pin.sym} 40 450 0 0 {name=l_xls_g2_vss lab=vss}
C {pga_ls.sym} 400 400 0 0 {name=xls_g3}
C {lab_pin.sym} 300 390 0 0 {name=l_xls_g3_in lab=g3}
C {lab_pin.sym} 500 390 0 1 {name=l_xls_g3_out lab=gh3}
C {lab_pin.sym} 500 410 0 1 {name=l_xls_g3_outb lab=ghb3}
C {lab_pin.sym} 360 450 0 0 {name=l_xls_g3_avdd lab=avdd}
C {lab_pin.sym} 400 450 0 0 {name=l_xls_g3_dvdd lab=dvdd}
C {lab_pin.sym} 440 450 0 0 {name=l_xls_g3_vss lab=vss}
C {pga_ls.sym} 800 400 0 0 {name=xls_g4}
C {lab_pin.sym} 700 390 0 0 {name=l_xls_g4_in lab=g4}
C {lab_pin.sym} 900 390 0 1 {name=l_xls_g4_out lab=gh4}
C {lab_pin.sym} 900 410 0 1 {name=l_xls_g4_outb lab=ghb4}
C {lab_pin.sym} 760 450 0 0 {name=l_xls_g4_avdd lab=avdd}
C {lab_pin.sym} 800 450 0 0 {name=l_xls_g4_dvdd lab=dvdd}
C {lab_pin.sym} 840 450 0 0 {name=l_xls_g4_vss lab=vss}
C {pga_ls.sym} 1200 400 0 0 {name=xls_g5}
C {lab_pin.sym} 1100 390 0 0 {name=l_xls_g5_in lab=g5}
C {lab_pin.sym} 1300 390 0 1 {name=l_xls_g5_out lab=gh5}
C {lab_pin.sym} 1300 410 0 1 {name=l_xls_g5_outb lab=ghb5}
C {lab_pin.sym} 1160 450 0 0 {name=l_xls_g5_avdd lab=avdd}
C {lab_pin.sym} 1200 450 0 0 {name=l_xls_g5_dvdd lab=dvdd}
C {lab_pin.sym} 1240 450 0 0 {name=l_xls_g5_vss lab=vss}
C {pga_bias.sym} 0 800 0 0 {name=xbias}
C {lab_pin.sym} -100 770 0 0 {name=l_xbias_iref lab=iref}
C {lab_pin.sym} -100 790 0 0 {name=l_xbias_pdh lab=pdh}
C {lab_pin.sym} -100 810 0 0 {name=l_xbias_pdhb lab=pdhb}
C {lab_pin.sym} 100 770 0 1 {name=l_xbias_nb_dac lab=nb_dac}
C {lab_pin.sym} 100 790 0 1 {name=l_xbias_nb_buf lab=nb_buf}
C {lab_pin.sym} 100 810 0 1 {name=l_xbias_nb_srv lab=nb_srv}
C {lab_pin.sym} 100 830 0 1 {name=l_xbias_pb_srv lab=pb_srv}
C {lab_pin.sym} -100 830 0 0 {name=l_xbias_vtop lab=vtop}
C {lab_pin.sym} -40 870 0 0 {name=l_xbias_avdd lab=avdd}
C {lab_pin.sym} 0 870 0 0 {name=l_xbias_vss lab=vss}
C {pga_dac.sym} 400 800 0 0 {name=xdac}
C {lab_pin.sym} 500 680 0 1 {name=l_xdac_tail lab=tail}
C {lab_pin.sym} 300 680 0 0 {name=l_xdac_g0 lab=gh0}
C {lab_pin.sym} 300 700 0 0 {name=l_xdac_g1 lab=gh1}
C {lab_pin.sym} 300 720 0 0 {name=l_xdac_g2 lab=gh2}
C {lab_pin.sym} 300 740 0 0 {name=l_xdac_g3 lab=gh3}
C {lab_pin.sym} 300 760 0 0 {name=l_xdac_g4 lab=gh4}
C {lab_pin.sym} 300 780 0 0 {name=l_xdac_g5 lab=gh5}
C {lab_pin.sym} 300 800 0 0 {name=l_xdac_g0b lab=ghb0}
C {lab_pin.sym} 300 820 0 0 {name=l_xdac_g1b lab=ghb1}
C {lab_pin.sym} 300 840 0 0 {name=l_xdac_g2b lab=ghb2}
C {lab_pin.sym} 300 860 0 0 {name=l_xdac_g3b lab=ghb3}
C {lab_pin.sym} 300 880 0 0 {name=l_xdac_g4b lab=ghb4}
C {lab_pin.sym} 300 900 0 0 {name=l_xdac_g5b lab=ghb5}
C {lab_pin.sym} 300 920 0 0 {name=l_xdac_nb_dac lab=nb_dac}
C {lab_pin.sym} 360 960 0 0 {name=l_xdac_avdd lab=avdd}
C {lab_pin.sym} 400 960 0 0 {name=l_xdac_vss lab=vss}
C {pga_core.sym} 800 800 0 0 {name=xcore}
C {lab_pin.sym} 700 750 0 0 {name=l_xcore_inp lab=inp}
C {lab_pin.sym} 700 770 0 0 {name=l_xcore_inn lab=inn}
C {lab_pin.sym} 900 750 0 1 {name=l_xcore_outp lab=outp}
C {lab_pin.sym} 900 770 0 1 {name=l_xcore_outn lab=outn}
C {lab_pin.sym} 900 790 0 1 {name=l_xcore_cp lab=cp}
C {lab_pin.sym} 900 810 0 1 {name=l_xcore_cn lab=cn}
C {lab_pin.sym} 900 830 0 1 {name=l_xcore_vtop lab=vtop}
C {lab_pin.sym} 900 850 0 1 {name=l_xcore_tail lab=tail}
C {lab_pin.sym} 700 790 0 0 {name=l_xcore_nb_buf lab=nb_buf}
C {lab_pin.sym} 840 910 0 0 {name=l_xcore_nb_fol lab=nb_buf}
C {lab_pin.sym} 900 870 0 1 {name=l_xcore_fg lab=fg}
C {lab_pin.sym} 700 810 0 0 {name=l_xcore_feed_drain lab=feed_drain}
C {lab_pin.sym} 700 830 0 0 {name=l_xcore_feed lab=feed}
C {lab_pin.sym} 700 850 0 0 {name=l_xcore_pdhb lab=pdhb}
C {lab_pin.sym} 700 870 0 0 {name=l_xcore_vload lab=vload}
C {lab_pin.sym} 760 910 0 0 {name=l_xcore_avdd lab=avdd}
C {lab_pin.sym} 800 910 0 0 {name=l_xcore_vss lab=vss}
C {pga_servo.sym} 1200 800 0 0 {name=xservo}
C {lab_pin.sym} 1100 730 0 0 {name=l_xservo_senp lab=senp}
C {lab_pin.sym} 1100 750 0 0 {name=l_xservo_senn lab=senn}
C {lab_pin.sym} 1300 730 0 1 {name=l_xservo_cp lab=cp}
C {lab_pin.sym} 1300 750 0 1 {name=l_xservo_cn lab=cn}
C {lab_pin.sym} 1100 770 0 0 {name=l_xservo_fsh lab=fsh}
C {lab_pin.sym} 1100 790 0 0 {name=l_xservo_fshb lab=fshb}
C {lab_pin.sym} 1100 810 0 0 {name=l_xservo_pdh lab=pdh}
C {lab_pin.sym} 1100 830 0 0 {name=l_xservo_pdhb lab=pdhb}
C {lab_pin.sym} 1100 850 0 0 {name=l_xservo_nb_srv lab=nb_srv}
C {lab_pin.sym} 1100 870 0 0 {name=l_xservo_pb_srv lab=pb_srv}
C {lab_pin.sym} 1160 910 0 0 {name=l_xservo_avdd lab=avdd}
C {lab_pin.sym} 1200 910 0 0 {name=l_xservo_vss lab=vss}
