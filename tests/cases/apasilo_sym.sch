v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {apasilo.sym} 0 0 0 0 {name=x1}
C {ipin.sym} -160 -60 0 0 {name=p1 lab=n_ref}
C {opin.sym} -160 60 0 1 {name=p2 lab=n_clk_out}
C {iopin.sym} -160 0 0 1 {name=p3 lab=n_vctrl}
C {iopin.sym} 0 -380 0 1 {name=p4 lab=n_vdd}
C {iopin.sym} 0 380 0 1 {name=p5 lab=n_vss}
C {ipin.sym} 160 -340 0 1 {name=p6 lab=n_b4}
C {ipin.sym} 160 -320 0 1 {name=p7 lab=n_b3}
C {ipin.sym} 160 -300 0 1 {name=p8 lab=n_b2}
C {ipin.sym} 160 -280 0 1 {name=p9 lab=n_b1}
C {ipin.sym} 160 -260 0 1 {name=p10 lab=n_b0}
C {ipin.sym} 160 -220 0 1 {name=p11 lab=n_d4}
C {ipin.sym} 160 -200 0 1 {name=p12 lab=n_d3}
C {ipin.sym} 160 -180 0 1 {name=p13 lab=n_d2}
C {ipin.sym} 160 -160 0 1 {name=p14 lab=n_d1}
C {ipin.sym} 160 -140 0 1 {name=p15 lab=n_d0}
C {ipin.sym} 160 -100 0 1 {name=p16 lab=n_f5}
C {ipin.sym} 160 -80 0 1 {name=p17 lab=n_f4}
C {ipin.sym} 160 -60 0 1 {name=p18 lab=n_f3}
C {ipin.sym} 160 -40 0 1 {name=p19 lab=n_f2}
C {ipin.sym} 160 -20 0 1 {name=p20 lab=n_f1}
C {ipin.sym} 160 0 0 1 {name=p21 lab=n_f0}
C {ipin.sym} 160 40 0 1 {name=p22 lab=n_g1}
C {ipin.sym} 160 60 0 1 {name=p23 lab=n_g0}
C {ipin.sym} 160 100 0 1 {name=p24 lab=n_pre}
C {ipin.sym} 160 140 0 1 {name=p25 lab=n_en_bias}
C {ipin.sym} 160 160 0 1 {name=p26 lab=n_en_osc}
C {ipin.sym} 160 180 0 1 {name=p27 lab=n_en_inj}
C {ipin.sym} 160 200 0 1 {name=p28 lab=n_en_div}
C {ipin.sym} 160 220 0 1 {name=p29 lab=n_en_pump}
C {ipin.sym} 160 240 0 1 {name=p30 lab=n_en_out}
C {opin.sym} 160 280 0 0 {name=p31 lab=n_cnt3}
C {opin.sym} 160 300 0 0 {name=p32 lab=n_cnt2}
C {opin.sym} 160 320 0 0 {name=p33 lab=n_cnt1}
C {opin.sym} 160 340 0 0 {name=p34 lab=n_cnt0}
