v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=60u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=tp}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=tn}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {M1, M2: cross-coupled pair, w=60u (30 fingers of 2u), l=0.13u (minimum, least cap per gm).} 60 -40 0 0 0.2 0.2 {}
T {Start-up: the worst tank is code 31 at slow (Rp ~180 ohm diff., coil Q 10, switches on).} 60 -20 0 0 0.2 0.2 {}
T {w=40u gave 0.26 V peak diff. there (pair not switching fully), 60u gives 0.34 V.} 60 0 0 0 0.2 0.2 {}
T {Cost ~60 fF diff. of tank (budget in bank.sch).} 60 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M2 l=0.13u w=60u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l5 sig_type=std_logic lab=tn}
C {lab_pin.sym} -20 200 0 0 {name=l6 sig_type=std_logic lab=tp}
C {lab_pin.sym} 20 230 0 1 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 200 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=Md l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l9 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -20 400 0 0 {name=l10 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 430 0 1 {name=l11 sig_type=std_logic lab=sd}
C {lab_pin.sym} 20 400 0 1 {name=l12 sig_type=std_logic lab=vss}
T {Md: diode terminating the 50 uA ibias pin, unit w=2u l=0.5u (Vgs ~0.56 V at tt, l=0.5u for} 60 360 0 0 0.2 0.2 {}
T {matching and output resistance of the mirror).} 60 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=Mt l=0.5u w=2u ng=1 m=80 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l13 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 600 0 0 {name=l14 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 630 0 1 {name=l15 sig_type=std_logic lab=st}
C {lab_pin.sym} 20 600 0 1 {name=l16 sig_type=std_logic lab=vss}
T {Mt: tail, m=80 units of Md: 80 x 50 uA = 4 mA (V(tp-tn) ~ (2/pi)*Itail*Rp} 60 560 0 0 0.2 0.2 {}
T {= 0.64*4m*265 = 0.68 V peak less the bank's losses). Vds ~0.45 V at the pair's common source, above Vdsat.} 60 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=Msd l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l17 sig_type=std_logic lab=sd}
C {lab_pin.sym} -20 800 0 0 {name=l18 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 830 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 800 0 1 {name=l20 sig_type=std_logic lab=vss}
T {Msd: enable switch in the diode's source, w=1u (705 ohm at Vgs 1.2 V: 35 mV at 50 uA), 1/80 of Mst} 60 760 0 0 0.2 0.2 {}
T {so both mirror sources sit at the same drop. en low: no path for ibias, no tail current.} 60 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=Mst l=0.13u w=2u ng=1 m=40 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l21 sig_type=std_logic lab=st}
C {lab_pin.sym} -20 1000 0 0 {name=l22 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 1030 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1000 0 1 {name=l24 sig_type=std_logic lab=vss}
T {Mst: enable switch in series with the tail, 40 x 2u = 80u (8.8 ohm: 35 mV at 4 mA, little headroom lost).} 60 960 0 0 0.2 0.2 {}
T {The cell has no vdd pin, so en cannot be inverted for a gate pull-down: the series switches turn it off.} 60 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=Mc1 l=0.13u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l25 sig_type=std_logic lab=tp}
C {lab_pin.sym} -20 1200 0 0 {name=l26 sig_type=std_logic lab=tp}
C {lab_pin.sym} 20 1230 0 1 {name=l27 sig_type=std_logic lab=tn}
C {lab_pin.sym} 20 1200 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=Mc2 l=0.13u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l29 sig_type=std_logic lab=tn}
C {lab_pin.sym} -20 1400 0 0 {name=l30 sig_type=std_logic lab=tn}
C {lab_pin.sym} 20 1430 0 1 {name=l31 sig_type=std_logic lab=tp}
C {lab_pin.sym} 20 1400 0 1 {name=l32 sig_type=std_logic lab=vss}
T {Mc1, Mc2: amplitude clamp, antiparallel diode-connected NMOS across the tank, w=32u (16 fingers of 2u).} 60 1160 0 0 0.2 0.2 {}
T {The constant-gm tail is largest at ff and hot, where the tank nodes reached 1.64 to 1.68 V at vctrl 0.3 V and} 60 1180 0 0 0.2 0.2 {}
T {1.26 V, above the lv gate limit of 1.65 V (SG13G2 Process Specification, section 2.1). Their sources sit near vdd,} 60 1200 0 0 0.2 0.2 {}
T {so body effect puts the knee near 0.6 V differential: they take current only at the crests of a large swing,} 60 1220 0 0 0.2 0.2 {}
T {where the phase is least sensitive. At slow, b = 31 (0.35 V) they cost 2 % of the swing, ~33 fF diff. of tank.} 60 1240 0 0 0.2 0.2 {}
T {A 10 % smaller tail was tried instead: 15 % less swing at slow, b = 31, and hardly any at ff. 8u clamped too little.} 60 1260 0 0 0.2 0.2 {}
T {With it the nodes peak at 1.50 to 1.59 V (ff and tt, 1.26 V, 85 C, b = 0 and 31, vctrl 0.3 and 0.9 V), |Vgs| <= 0.91 V, |Vgd| <= 0.69 V.} 60 1280 0 0 0.2 0.2 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=tp}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=tn}
C {iopin.sym} -400 -260 0 0 {name=p3 lab=ibias}
C {iopin.sym} -400 -240 0 0 {name=p4 lab=en}
C {iopin.sym} -400 -220 0 0 {name=p5 lab=vss}
