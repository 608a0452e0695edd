v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=18u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=tp}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ip}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=cs}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {M1 w=18u ng=9: steering pair, inverting: the device driven by ip drains tp. Full rail gate drive; W set by headroom: at 2.7 mA (tt) its source cs sits at ~0.30 V (0.25 V slow); 10u limited the tail to 1.7 mA. 9 fingers: ~10 fF of drain on each tank node, the same in both states; ~30 fF of gate on dly's op/on} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M2 l=0.13u w=18u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l5 sig_type=std_logic lab=tn}
C {lab_pin.sym} 580 0 0 0 {name=l6 sig_type=std_logic lab=in}
C {lab_pin.sym} 620 30 0 1 {name=l7 sig_type=std_logic lab=cs}
C {lab_pin.sym} 620 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {M2 w=18u ng=9: as M1: driven by in, drains tn} 660 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M3 l=0.13u w=120u ng=60 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l9 sig_type=std_logic lab=cs}
C {lab_pin.sym} 1180 0 0 0 {name=l10 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1220 30 0 1 {name=l11 sig_type=std_logic lab=rs}
C {lab_pin.sym} 1220 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {M3 w=120u ng=60: V-to-I: Iinj = (vctrl - Vgs)/R; wide so Vgs stays near Vth: Iinj 13 uA at vctrl 0.3 V, 0.96 mA at 0.6 V, 2.67 mA at 0.9 V (tt; 2.02 slow, 3.33 fast; DC, pair fully steered, drains at vdd)} 1260 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 0 0 0 {name=R1 w=10u l=1.5u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 1 {name=l13 sig_type=std_logic lab=rs}
C {lab_pin.sym} 1800 30 0 1 {name=l14 sig_type=std_logic lab=re}
T {R1 rppd w=10u l=1.5u (~40 Ohm): degeneration sets the slope dI/dvctrl ~ 1/R; an rppd like cgm_bias's resistor, so Iinj/Ibias tracks the bias (design review R7: the V-to-I referred to the bias's resistor). 4u (1.34 mA) gave span 22.6 MHz < 24; 1.8u (2.36 mA) gave an estimated ~32 MHz at the best phase (tt); so ~2.7 mA} 1860 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=M4 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l15 sig_type=std_logic lab=re}
C {lab_pin.sym} 2380 0 0 0 {name=l16 sig_type=std_logic lab=en}
C {lab_pin.sym} 2420 30 0 1 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 0 0 1 {name=l18 sig_type=std_logic lab=vss}
T {M4: enable switch, wide so its ~20 Ohm is small against R1} 2460 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 0 0 0 {name=M5 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 1 {name=l19 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2980 0 0 0 {name=l20 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 3020 30 0 1 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3020 0 0 1 {name=l22 sig_type=std_logic lab=vss}
T {M5: terminates the 50 uA bias in its own diode (contract); not used by the V-to-I yet} 3060 -20 0 0 0.2 0.2 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=tp}
C {iopin.sym} -400 20 0 0 {name=p2 lab=tn}
C {iopin.sym} -400 40 0 0 {name=p3 lab=ip}
C {iopin.sym} -400 60 0 0 {name=p4 lab=in}
C {iopin.sym} -400 80 0 0 {name=p5 lab=vctrl}
C {iopin.sym} -400 100 0 0 {name=p6 lab=ibias}
C {iopin.sym} -400 120 0 0 {name=p7 lab=en}
C {iopin.sym} -400 140 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 160 0 0 {name=p9 lab=vss}
T {inj: inverting differential current-steering injector. The delayed rail-to-rail signal (ip/in) steers} -400 220 0 0 0.25 0.25 {}
T {a tail current that follows vctrl into the tank: the ip-driven device drains tp (inverting), so a path delay} -400 250 0 0 0.25 0.25 {}
T {tau gives theta = 180 - 360*f*tau. Tail: degenerated NMOS V-to-I, Iinj ~0 at vctrl <= 0.3 V to ~2.7 mA at 0.9 V (tt).} -400 280 0 0 0.25 0.25 {}
