v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Mi1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {Mi1/Mi2: en inverter (enb)} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=Mi2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l5 sig_type=std_logic lab=enb}
C {lab_pin.sym} 580 0 0 0 {name=l6 sig_type=std_logic lab=en}
C {lab_pin.sym} 620 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 0 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=Rr w=0.5u l=17u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 30 0 1 {name=l10 sig_type=std_logic lab=vb}
T {Rr ~9 kOhm: replica feed, ~25 uA into Mr and Rrt} 1260 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=Mr l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l11 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1780 0 0 0 {name=l12 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1820 30 0 1 {name=l13 sig_type=std_logic lab=vr}
C {lab_pin.sym} 1820 0 0 1 {name=l14 sig_type=std_logic lab=vss}
T {Mr 0.5u: replica of one pair device near its current density, so vb = Vgs + Ir*Rrt and the pair source sits near Ir*Rrt whatever Vth is} 1860 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 0 0 0 {name=Rrt w=0.5u l=19u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 2400 -30 0 1 {name=l15 sig_type=std_logic lab=vr}
C {lab_pin.sym} 2400 30 0 1 {name=l16 sig_type=std_logic lab=vf}
T {Rrt ~10 kOhm: Rt scaled ~10x. The tail current follows Ir, (vdd - Vgs) over rppd} 2460 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 0 0 0 {name=Md l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 1 {name=l17 sig_type=std_logic lab=vf}
C {lab_pin.sym} 2980 0 0 0 {name=l18 sig_type=std_logic lab=en}
C {lab_pin.sym} 3020 30 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3020 0 0 1 {name=l20 sig_type=std_logic lab=vss}
T {Md: replica off with en low (vb floats to vdd)} 3060 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 300 0 0 {name=Cp w=2.5u l=2.5u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 270 0 1 {name=l21 sig_type=std_logic lab=tp}
C {lab_pin.sym} 0 330 0 1 {name=l22 sig_type=std_logic lab=gp}
T {Cp 2.5x2.5 um (~10 fF): AC coupling from the tank. With ~10 fF on gp the tank sees 4.8 fF (limit 5) and gp gets about half the tank swing. The tank common mode (vdd) stays off the pair, which ran in triode with its gates on the tank} 60 280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 300 0 0 {name=Cn w=2.5u l=2.5u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 600 270 0 1 {name=l23 sig_type=std_logic lab=tn}
C {lab_pin.sym} 600 330 0 1 {name=l24 sig_type=std_logic lab=gn}
T {Cn: as Cp, tn to gn} 660 280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 300 0 0 {name=Rbp w=0.5u l=40u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 1200 270 0 1 {name=l25 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1200 330 0 1 {name=l26 sig_type=std_logic lab=gp}
T {Rbp ~21 kOhm: gate bias from vb, R*C ~0.4 ns against T/2pi = 50 ps, so the coupling advances the phase by only ~7 deg (~6 ps)} 1260 280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 300 0 0 {name=Rbn w=0.5u l=40u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 1800 270 0 1 {name=l27 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1800 330 0 1 {name=l28 sig_type=std_logic lab=gn}
T {Rbn: as Rbp} 1860 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 300 0 0 {name=M1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 270 0 1 {name=l29 sig_type=std_logic lab=bn}
C {lab_pin.sym} 2380 300 0 0 {name=l30 sig_type=std_logic lab=gp}
C {lab_pin.sym} 2420 330 0 1 {name=l31 sig_type=std_logic lab=s}
C {lab_pin.sym} 2420 300 0 1 {name=l32 sig_type=std_logic lab=vss}
T {M1/M2 4u: CML pair. bp rises with tp (M2 on gn). 4u keeps gp near 10 fF for the 5 fF tank limit. Wider pairs lost more coupling than they gained in gm} 2460 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 300 0 0 {name=M2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 270 0 1 {name=l33 sig_type=std_logic lab=bp}
C {lab_pin.sym} 2980 300 0 0 {name=l34 sig_type=std_logic lab=gn}
C {lab_pin.sym} 3020 330 0 1 {name=l35 sig_type=std_logic lab=s}
C {lab_pin.sym} 3020 300 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=Rt w=4u l=15u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 0 570 0 1 {name=l37 sig_type=std_logic lab=s}
C {lab_pin.sym} 0 630 0 1 {name=l38 sig_type=std_logic lab=st}
T {Rt ~1 kOhm: tail, ~0.27 mA at tt. I*RL ~0.37 V keeps the bp/bn common mode near 1.0 V for the DC-coupled bypass driver (inj) and copy amplifiers} 60 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=Mt l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l39 sig_type=std_logic lab=st}
C {lab_pin.sym} 580 600 0 0 {name=l40 sig_type=std_logic lab=en}
C {lab_pin.sym} 620 630 0 1 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 600 0 1 {name=l42 sig_type=std_logic lab=vss}
T {Mt: tail switch, en low parks bp/bn at vdd} 660 580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 600 0 0 {name=RLp w=1u l=5u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 1200 570 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 630 0 1 {name=l44 sig_type=std_logic lab=bp}
T {RLp ~1.37 kOhm: load. With ~35 fF on bp (20 fF wire, bypass driver, copy amplifiers) the stage takes 34 to 36 ps at tt, set by R*C. A smaller RL trims the delay but cuts the swing that the copy path needs at ss} 1260 580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 600 0 0 {name=RLn w=1u l=5u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 1800 570 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1800 630 0 1 {name=l46 sig_type=std_logic lab=bn}
T {RLn: as RLp} 1860 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 600 0 0 {name=Aa1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 570 0 1 {name=l47 sig_type=std_logic lab=ma}
C {lab_pin.sym} 2380 600 0 0 {name=l48 sig_type=std_logic lab=bn}
C {lab_pin.sym} 2420 630 0 1 {name=l49 sig_type=std_logic lab=sa}
C {lab_pin.sym} 2420 600 0 1 {name=l50 sig_type=std_logic lab=vss}
T {Aa1..Aa4, Ab1..Ab4: two mirror-loaded amplifiers turn bp/bn (~0.2 V) into yp/yn (~0.3..0.8 V), NMOS 4u, PMOS mirror 8u} 2460 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 600 0 0 {name=Aa2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 570 0 1 {name=l51 sig_type=std_logic lab=yn}
C {lab_pin.sym} 2980 600 0 0 {name=l52 sig_type=std_logic lab=bp}
C {lab_pin.sym} 3020 630 0 1 {name=l53 sig_type=std_logic lab=sa}
C {lab_pin.sym} 3020 600 0 1 {name=l54 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=Aa3 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 900 0 0 {name=l56 sig_type=std_logic lab=ma}
C {lab_pin.sym} 20 930 0 1 {name=l57 sig_type=std_logic lab=ma}
C {lab_pin.sym} 20 900 0 1 {name=l58 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 900 0 0 {name=Aa4 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 870 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 900 0 0 {name=l60 sig_type=std_logic lab=ma}
C {lab_pin.sym} 620 930 0 1 {name=l61 sig_type=std_logic lab=yn}
C {lab_pin.sym} 620 900 0 1 {name=l62 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 900 0 0 {name=Ab1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 870 0 1 {name=l63 sig_type=std_logic lab=mb}
C {lab_pin.sym} 1180 900 0 0 {name=l64 sig_type=std_logic lab=bp}
C {lab_pin.sym} 1220 930 0 1 {name=l65 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1220 900 0 1 {name=l66 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 900 0 0 {name=Ab2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 870 0 1 {name=l67 sig_type=std_logic lab=yp}
C {lab_pin.sym} 1780 900 0 0 {name=l68 sig_type=std_logic lab=bn}
C {lab_pin.sym} 1820 930 0 1 {name=l69 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1820 900 0 1 {name=l70 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 900 0 0 {name=Ab3 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 870 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2380 900 0 0 {name=l72 sig_type=std_logic lab=mb}
C {lab_pin.sym} 2420 930 0 1 {name=l73 sig_type=std_logic lab=mb}
C {lab_pin.sym} 2420 900 0 1 {name=l74 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 900 0 0 {name=Ab4 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 870 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2980 900 0 0 {name=l76 sig_type=std_logic lab=mb}
C {lab_pin.sym} 3020 930 0 1 {name=l77 sig_type=std_logic lab=yp}
C {lab_pin.sym} 3020 900 0 1 {name=l78 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 0 1200 0 0 {name=Ra w=1u l=1.5u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 0 1170 0 1 {name=l79 sig_type=std_logic lab=sa}
C {lab_pin.sym} 0 1230 0 1 {name=l80 sig_type=std_logic lab=ta}
T {Ra/Rb ~460 Ohm: amplifier tails, ~0.45 mA each, off with Ma} 60 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 1200 0 0 {name=Rb w=1u l=1.5u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 600 1170 0 1 {name=l81 sig_type=std_logic lab=sb}
C {lab_pin.sym} 600 1230 0 1 {name=l82 sig_type=std_logic lab=ta}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=Ma l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 1 {name=l83 sig_type=std_logic lab=ta}
C {lab_pin.sym} 1180 1200 0 0 {name=l84 sig_type=std_logic lab=en}
C {lab_pin.sym} 1220 1230 0 1 {name=l85 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 1200 0 1 {name=l86 sig_type=std_logic lab=vss}
T {Ma: amplifier tail switch (en)} 1260 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1200 0 0 {name=Kp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1170 0 1 {name=l87 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 1200 0 0 {name=l88 sig_type=std_logic lab=en}
C {lab_pin.sym} 1820 1230 0 1 {name=l89 sig_type=std_logic lab=yp}
C {lab_pin.sym} 1820 1200 0 1 {name=l90 sig_type=std_logic lab=vdd}
T {Kp/Kn: pull yp/yn to vdd with en low. Pulled to vss they fed a sneak path from the mirror through the shared tail (0.31 mA in standby)} 1860 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1200 0 0 {name=Kn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1170 0 1 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2380 1200 0 0 {name=l92 sig_type=std_logic lab=en}
C {lab_pin.sym} 2420 1230 0 1 {name=l93 sig_type=std_logic lab=yn}
C {lab_pin.sym} 2420 1200 0 1 {name=l94 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 1200 0 0 {name=Bq l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 1170 0 1 {name=l95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2980 1200 0 0 {name=l96 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 3020 1230 0 1 {name=l97 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 3020 1200 0 1 {name=l98 sig_type=std_logic lab=vdd}
T {Bq 1u + Br ~16 kOhm: PMOS bias vbp = vdd - |Vgs| at ~38 uA. Each class-AB PMOS (Pa) mirrors it by width, so the stages run ~0.15 / 0.3 / 0.6 mA} 3060 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1500 0 0 {name=Br w=0.5u l=30u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 0 1470 0 1 {name=l99 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 0 1530 0 1 {name=l100 sig_type=std_logic lab=vbq}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1500 0 0 {name=Bs l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1470 0 1 {name=l101 sig_type=std_logic lab=vbq}
C {lab_pin.sym} 580 1500 0 0 {name=l102 sig_type=std_logic lab=en}
C {lab_pin.sym} 620 1530 0 1 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 1500 0 1 {name=l104 sig_type=std_logic lab=vss}
T {Bs: bias off with en low} 660 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1500 0 0 {name=Bu l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 1 {name=l105 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 1500 0 0 {name=l106 sig_type=std_logic lab=en}
C {lab_pin.sym} 1220 1530 0 1 {name=l107 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1220 1500 0 1 {name=l108 sig_type=std_logic lab=vdd}
T {Bu: holds vbp at vdd with en low, every Pa off} 1260 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 1500 0 0 {name=Ca1p w=3u l=3u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1800 1470 0 1 {name=l109 sig_type=std_logic lab=yp}
C {lab_pin.sym} 1800 1530 0 1 {name=l110 sig_type=std_logic lab=an1p}
T {Ca/Cb 3x3 um (~14 fF): each class-AB stage takes its input on both gates, the NMOS self-biased through Rf from its own output and the PMOS from vbp. Both devices then sit well above threshold at every corner. Plain self-biased inverters sit near Vth at ss, 1.14 V, -40 C and had no gain at 3.2 GHz} 1860 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 1500 0 0 {name=Cb1p w=3u l=3u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2400 1470 0 1 {name=l111 sig_type=std_logic lab=yp}
C {lab_pin.sym} 2400 1530 0 1 {name=l112 sig_type=std_logic lab=ap1p}
C {sg13g2_pr/rppd.sym} 3000 1500 0 0 {name=Rb1p w=0.5u l=40u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 3000 1470 0 1 {name=l113 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 3000 1530 0 1 {name=l114 sig_type=std_logic lab=ap1p}
T {Rb ~21 kOhm: PMOS gate bias from vbp} 3060 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1800 0 0 {name=Rf1p w=0.5u l=20u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 0 1770 0 1 {name=l115 sig_type=std_logic lab=an1p}
C {lab_pin.sym} 0 1830 0 1 {name=l116 sig_type=std_logic lab=f1p}
T {Rf ~10 kOhm and Sf/Tf: NMOS gate bias from the stage output, opened with en low} 60 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1800 0 0 {name=Sf1p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1770 0 1 {name=l117 sig_type=std_logic lab=f1p}
C {lab_pin.sym} 580 1800 0 0 {name=l118 sig_type=std_logic lab=en}
C {lab_pin.sym} 620 1830 0 1 {name=l119 sig_type=std_logic lab=hp}
C {lab_pin.sym} 620 1800 0 1 {name=l120 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1800 0 0 {name=Tf1p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1770 0 1 {name=l121 sig_type=std_logic lab=hp}
C {lab_pin.sym} 1180 1800 0 0 {name=l122 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1220 1830 0 1 {name=l123 sig_type=std_logic lab=f1p}
C {lab_pin.sym} 1220 1800 0 1 {name=l124 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1800 0 0 {name=Ka1p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1770 0 1 {name=l125 sig_type=std_logic lab=an1p}
C {lab_pin.sym} 1780 1800 0 0 {name=l126 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1820 1830 0 1 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 1800 0 1 {name=l128 sig_type=std_logic lab=vss}
T {Ka/Ko: en low holds the NMOS gate at vss and the output at vdd, no current} 1860 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1800 0 0 {name=Ko1p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1770 0 1 {name=l129 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2380 1800 0 0 {name=l130 sig_type=std_logic lab=en}
C {lab_pin.sym} 2420 1830 0 1 {name=l131 sig_type=std_logic lab=hp}
C {lab_pin.sym} 2420 1800 0 1 {name=l132 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 1800 0 0 {name=Pa1p l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 1770 0 1 {name=l133 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2980 1800 0 0 {name=l134 sig_type=std_logic lab=ap1p}
C {lab_pin.sym} 3020 1830 0 1 {name=l135 sig_type=std_logic lab=hp}
C {lab_pin.sym} 3020 1800 0 1 {name=l136 sig_type=std_logic lab=vdd}
T {Pa1/Na1 4u/2u: first class-AB stage (gain ~2 at slow-cold), fed from yp} 3060 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2100 0 0 {name=Na1p l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2070 0 1 {name=l137 sig_type=std_logic lab=hp}
C {lab_pin.sym} -20 2100 0 0 {name=l138 sig_type=std_logic lab=an1p}
C {lab_pin.sym} 20 2130 0 1 {name=l139 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2100 0 1 {name=l140 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 2100 0 0 {name=Ca1n w=3u l=3u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 600 2070 0 1 {name=l141 sig_type=std_logic lab=yn}
C {lab_pin.sym} 600 2130 0 1 {name=l142 sig_type=std_logic lab=an1n}
T {the n side repeats the p side from yn} 660 2080 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 2100 0 0 {name=Cb1n w=3u l=3u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1200 2070 0 1 {name=l143 sig_type=std_logic lab=yn}
C {lab_pin.sym} 1200 2130 0 1 {name=l144 sig_type=std_logic lab=ap1n}
C {sg13g2_pr/rppd.sym} 1800 2100 0 0 {name=Rb1n w=0.5u l=40u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 1800 2070 0 1 {name=l145 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1800 2130 0 1 {name=l146 sig_type=std_logic lab=ap1n}
C {sg13g2_pr/rppd.sym} 2400 2100 0 0 {name=Rf1n w=0.5u l=20u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 2400 2070 0 1 {name=l147 sig_type=std_logic lab=an1n}
C {lab_pin.sym} 2400 2130 0 1 {name=l148 sig_type=std_logic lab=f1n}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 2100 0 0 {name=Sf1n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 2070 0 1 {name=l149 sig_type=std_logic lab=f1n}
C {lab_pin.sym} 2980 2100 0 0 {name=l150 sig_type=std_logic lab=en}
C {lab_pin.sym} 3020 2130 0 1 {name=l151 sig_type=std_logic lab=hn}
C {lab_pin.sym} 3020 2100 0 1 {name=l152 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2400 0 0 {name=Tf1n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=l153 sig_type=std_logic lab=hn}
C {lab_pin.sym} -20 2400 0 0 {name=l154 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 2430 0 1 {name=l155 sig_type=std_logic lab=f1n}
C {lab_pin.sym} 20 2400 0 1 {name=l156 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2400 0 0 {name=Ka1n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2370 0 1 {name=l157 sig_type=std_logic lab=an1n}
C {lab_pin.sym} 580 2400 0 0 {name=l158 sig_type=std_logic lab=enb}
C {lab_pin.sym} 620 2430 0 1 {name=l159 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 2400 0 1 {name=l160 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2400 0 0 {name=Ko1n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2370 0 1 {name=l161 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 2400 0 0 {name=l162 sig_type=std_logic lab=en}
C {lab_pin.sym} 1220 2430 0 1 {name=l163 sig_type=std_logic lab=hn}
C {lab_pin.sym} 1220 2400 0 1 {name=l164 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2400 0 0 {name=Pa1n l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 2370 0 1 {name=l165 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 2400 0 0 {name=l166 sig_type=std_logic lab=ap1n}
C {lab_pin.sym} 1820 2430 0 1 {name=l167 sig_type=std_logic lab=hn}
C {lab_pin.sym} 1820 2400 0 1 {name=l168 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 2400 0 0 {name=Na1n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 2370 0 1 {name=l169 sig_type=std_logic lab=hn}
C {lab_pin.sym} 2380 2400 0 0 {name=l170 sig_type=std_logic lab=an1n}
C {lab_pin.sym} 2420 2430 0 1 {name=l171 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 2400 0 1 {name=l172 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3000 2400 0 0 {name=Ca2p w=3u l=3u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 3000 2370 0 1 {name=l173 sig_type=std_logic lab=hp}
C {lab_pin.sym} 3000 2430 0 1 {name=l174 sig_type=std_logic lab=an2p}
C {sg13g2_pr/cap_cmim.sym} 0 2700 0 0 {name=Cb2p w=3u l=3u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 2670 0 1 {name=l175 sig_type=std_logic lab=hp}
C {lab_pin.sym} 0 2730 0 1 {name=l176 sig_type=std_logic lab=ap2p}
C {sg13g2_pr/rppd.sym} 600 2700 0 0 {name=Rb2p w=0.5u l=40u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 600 2670 0 1 {name=l177 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 600 2730 0 1 {name=l178 sig_type=std_logic lab=ap2p}
C {sg13g2_pr/rppd.sym} 1200 2700 0 0 {name=Rf2p w=0.5u l=20u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 1200 2670 0 1 {name=l179 sig_type=std_logic lab=an2p}
C {lab_pin.sym} 1200 2730 0 1 {name=l180 sig_type=std_logic lab=f2p}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2700 0 0 {name=Sf2p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 2670 0 1 {name=l181 sig_type=std_logic lab=f2p}
C {lab_pin.sym} 1780 2700 0 0 {name=l182 sig_type=std_logic lab=en}
C {lab_pin.sym} 1820 2730 0 1 {name=l183 sig_type=std_logic lab=kp}
C {lab_pin.sym} 1820 2700 0 1 {name=l184 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 2700 0 0 {name=Tf2p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 2670 0 1 {name=l185 sig_type=std_logic lab=kp}
C {lab_pin.sym} 2380 2700 0 0 {name=l186 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2420 2730 0 1 {name=l187 sig_type=std_logic lab=f2p}
C {lab_pin.sym} 2420 2700 0 1 {name=l188 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 2700 0 0 {name=Ka2p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 2670 0 1 {name=l189 sig_type=std_logic lab=an2p}
C {lab_pin.sym} 2980 2700 0 0 {name=l190 sig_type=std_logic lab=enb}
C {lab_pin.sym} 3020 2730 0 1 {name=l191 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3020 2700 0 1 {name=l192 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3000 0 0 {name=Ko2p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2970 0 1 {name=l193 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 3000 0 0 {name=l194 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 3030 0 1 {name=l195 sig_type=std_logic lab=kp}
C {lab_pin.sym} 20 3000 0 1 {name=l196 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 3000 0 0 {name=Pa2p l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2970 0 1 {name=l197 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 3000 0 0 {name=l198 sig_type=std_logic lab=ap2p}
C {lab_pin.sym} 620 3030 0 1 {name=l199 sig_type=std_logic lab=kp}
C {lab_pin.sym} 620 3000 0 1 {name=l200 sig_type=std_logic lab=vdd}
T {Pa2/Na2 8u/4u: second class-AB stage} 660 2980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3000 0 0 {name=Na2p l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2970 0 1 {name=l201 sig_type=std_logic lab=kp}
C {lab_pin.sym} 1180 3000 0 0 {name=l202 sig_type=std_logic lab=an2p}
C {lab_pin.sym} 1220 3030 0 1 {name=l203 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 3000 0 1 {name=l204 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1800 3000 0 0 {name=Ca2n w=3u l=3u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1800 2970 0 1 {name=l205 sig_type=std_logic lab=hn}
C {lab_pin.sym} 1800 3030 0 1 {name=l206 sig_type=std_logic lab=an2n}
C {sg13g2_pr/cap_cmim.sym} 2400 3000 0 0 {name=Cb2n w=3u l=3u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2400 2970 0 1 {name=l207 sig_type=std_logic lab=hn}
C {lab_pin.sym} 2400 3030 0 1 {name=l208 sig_type=std_logic lab=ap2n}
C {sg13g2_pr/rppd.sym} 3000 3000 0 0 {name=Rb2n w=0.5u l=40u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 3000 2970 0 1 {name=l209 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 3000 3030 0 1 {name=l210 sig_type=std_logic lab=ap2n}
C {sg13g2_pr/rppd.sym} 0 3300 0 0 {name=Rf2n w=0.5u l=20u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 0 3270 0 1 {name=l211 sig_type=std_logic lab=an2n}
C {lab_pin.sym} 0 3330 0 1 {name=l212 sig_type=std_logic lab=f2n}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 3300 0 0 {name=Sf2n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 3270 0 1 {name=l213 sig_type=std_logic lab=f2n}
C {lab_pin.sym} 580 3300 0 0 {name=l214 sig_type=std_logic lab=en}
C {lab_pin.sym} 620 3330 0 1 {name=l215 sig_type=std_logic lab=kn}
C {lab_pin.sym} 620 3300 0 1 {name=l216 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 3300 0 0 {name=Tf2n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 3270 0 1 {name=l217 sig_type=std_logic lab=kn}
C {lab_pin.sym} 1180 3300 0 0 {name=l218 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1220 3330 0 1 {name=l219 sig_type=std_logic lab=f2n}
C {lab_pin.sym} 1220 3300 0 1 {name=l220 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 3300 0 0 {name=Ka2n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 3270 0 1 {name=l221 sig_type=std_logic lab=an2n}
C {lab_pin.sym} 1780 3300 0 0 {name=l222 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1820 3330 0 1 {name=l223 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 3300 0 1 {name=l224 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 3300 0 0 {name=Ko2n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 3270 0 1 {name=l225 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2380 3300 0 0 {name=l226 sig_type=std_logic lab=en}
C {lab_pin.sym} 2420 3330 0 1 {name=l227 sig_type=std_logic lab=kn}
C {lab_pin.sym} 2420 3300 0 1 {name=l228 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 3300 0 0 {name=Pa2n l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 3270 0 1 {name=l229 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2980 3300 0 0 {name=l230 sig_type=std_logic lab=ap2n}
C {lab_pin.sym} 3020 3330 0 1 {name=l231 sig_type=std_logic lab=kn}
C {lab_pin.sym} 3020 3300 0 1 {name=l232 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3600 0 0 {name=Na2n l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3570 0 1 {name=l233 sig_type=std_logic lab=kn}
C {lab_pin.sym} -20 3600 0 0 {name=l234 sig_type=std_logic lab=an2n}
C {lab_pin.sym} 20 3630 0 1 {name=l235 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 3600 0 1 {name=l236 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 3600 0 0 {name=Ca3p w=3u l=3u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 600 3570 0 1 {name=l237 sig_type=std_logic lab=kp}
C {lab_pin.sym} 600 3630 0 1 {name=l238 sig_type=std_logic lab=an3p}
C {sg13g2_pr/cap_cmim.sym} 1200 3600 0 0 {name=Cb3p w=3u l=3u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1200 3570 0 1 {name=l239 sig_type=std_logic lab=kp}
C {lab_pin.sym} 1200 3630 0 1 {name=l240 sig_type=std_logic lab=ap3p}
C {sg13g2_pr/rppd.sym} 1800 3600 0 0 {name=Rb3p w=0.5u l=40u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 1800 3570 0 1 {name=l241 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1800 3630 0 1 {name=l242 sig_type=std_logic lab=ap3p}
C {sg13g2_pr/rppd.sym} 2400 3600 0 0 {name=Rf3p w=0.5u l=20u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 2400 3570 0 1 {name=l243 sig_type=std_logic lab=an3p}
C {lab_pin.sym} 2400 3630 0 1 {name=l244 sig_type=std_logic lab=f3p}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 3600 0 0 {name=Sf3p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 3570 0 1 {name=l245 sig_type=std_logic lab=f3p}
C {lab_pin.sym} 2980 3600 0 0 {name=l246 sig_type=std_logic lab=en}
C {lab_pin.sym} 3020 3630 0 1 {name=l247 sig_type=std_logic lab=mp}
C {lab_pin.sym} 3020 3600 0 1 {name=l248 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3900 0 0 {name=Tf3p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3870 0 1 {name=l249 sig_type=std_logic lab=mp}
C {lab_pin.sym} -20 3900 0 0 {name=l250 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 3930 0 1 {name=l251 sig_type=std_logic lab=f3p}
C {lab_pin.sym} 20 3900 0 1 {name=l252 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 3900 0 0 {name=Ka3p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 3870 0 1 {name=l253 sig_type=std_logic lab=an3p}
C {lab_pin.sym} 580 3900 0 0 {name=l254 sig_type=std_logic lab=enb}
C {lab_pin.sym} 620 3930 0 1 {name=l255 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 3900 0 1 {name=l256 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 3900 0 0 {name=Ko3p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 3870 0 1 {name=l257 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 3900 0 0 {name=l258 sig_type=std_logic lab=en}
C {lab_pin.sym} 1220 3930 0 1 {name=l259 sig_type=std_logic lab=mp}
C {lab_pin.sym} 1220 3900 0 1 {name=l260 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 3900 0 0 {name=Pa3p l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 3870 0 1 {name=l261 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 3900 0 0 {name=l262 sig_type=std_logic lab=ap3p}
C {lab_pin.sym} 1820 3930 0 1 {name=l263 sig_type=std_logic lab=mp}
C {lab_pin.sym} 1820 3900 0 1 {name=l264 sig_type=std_logic lab=vdd}
T {Pa3/Na3 16u/8u: third class-AB stage, four inversions from yp keep cp in phase with tp} 1860 3880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 3900 0 0 {name=Na3p l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 3870 0 1 {name=l265 sig_type=std_logic lab=mp}
C {lab_pin.sym} 2380 3900 0 0 {name=l266 sig_type=std_logic lab=an3p}
C {lab_pin.sym} 2420 3930 0 1 {name=l267 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 3900 0 1 {name=l268 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3000 3900 0 0 {name=Ca3n w=3u l=3u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 3000 3870 0 1 {name=l269 sig_type=std_logic lab=kn}
C {lab_pin.sym} 3000 3930 0 1 {name=l270 sig_type=std_logic lab=an3n}
C {sg13g2_pr/cap_cmim.sym} 0 4200 0 0 {name=Cb3n w=3u l=3u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 4170 0 1 {name=l271 sig_type=std_logic lab=kn}
C {lab_pin.sym} 0 4230 0 1 {name=l272 sig_type=std_logic lab=ap3n}
C {sg13g2_pr/rppd.sym} 600 4200 0 0 {name=Rb3n w=0.5u l=40u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 600 4170 0 1 {name=l273 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 600 4230 0 1 {name=l274 sig_type=std_logic lab=ap3n}
C {sg13g2_pr/rppd.sym} 1200 4200 0 0 {name=Rf3n w=0.5u l=20u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 1200 4170 0 1 {name=l275 sig_type=std_logic lab=an3n}
C {lab_pin.sym} 1200 4230 0 1 {name=l276 sig_type=std_logic lab=f3n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 4200 0 0 {name=Sf3n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 4170 0 1 {name=l277 sig_type=std_logic lab=f3n}
C {lab_pin.sym} 1780 4200 0 0 {name=l278 sig_type=std_logic lab=en}
C {lab_pin.sym} 1820 4230 0 1 {name=l279 sig_type=std_logic lab=mn}
C {lab_pin.sym} 1820 4200 0 1 {name=l280 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 4200 0 0 {name=Tf3n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 4170 0 1 {name=l281 sig_type=std_logic lab=mn}
C {lab_pin.sym} 2380 4200 0 0 {name=l282 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2420 4230 0 1 {name=l283 sig_type=std_logic lab=f3n}
C {lab_pin.sym} 2420 4200 0 1 {name=l284 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 4200 0 0 {name=Ka3n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 4170 0 1 {name=l285 sig_type=std_logic lab=an3n}
C {lab_pin.sym} 2980 4200 0 0 {name=l286 sig_type=std_logic lab=enb}
C {lab_pin.sym} 3020 4230 0 1 {name=l287 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3020 4200 0 1 {name=l288 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4500 0 0 {name=Ko3n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4470 0 1 {name=l289 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 4500 0 0 {name=l290 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 4530 0 1 {name=l291 sig_type=std_logic lab=mn}
C {lab_pin.sym} 20 4500 0 1 {name=l292 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 4500 0 0 {name=Pa3n l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 4470 0 1 {name=l293 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 4500 0 0 {name=l294 sig_type=std_logic lab=ap3n}
C {lab_pin.sym} 620 4530 0 1 {name=l295 sig_type=std_logic lab=mn}
C {lab_pin.sym} 620 4500 0 1 {name=l296 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 4500 0 0 {name=Na3n l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 4470 0 1 {name=l297 sig_type=std_logic lab=mn}
C {lab_pin.sym} 1180 4500 0 0 {name=l298 sig_type=std_logic lab=an3n}
C {lab_pin.sym} 1220 4530 0 1 {name=l299 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 4500 0 1 {name=l300 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 4500 0 0 {name=P4p l=0.13u w=25u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 4470 0 1 {name=l301 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 4500 0 0 {name=l302 sig_type=std_logic lab=mp}
C {lab_pin.sym} 1820 4530 0 1 {name=l303 sig_type=std_logic lab=cp}
C {lab_pin.sym} 1820 4500 0 1 {name=l304 sig_type=std_logic lab=vdd}
T {P4/N4 25u/10u: drives cp (~20 fF wire, dly input, div2 clock). Ratio 2.5 centres its trip on the class-AB output level. div2 divides correctly at every corner and crossing with 0.15 V on each tank node} 1860 4480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 4500 0 0 {name=N4p l=0.13u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 4470 0 1 {name=l305 sig_type=std_logic lab=cp}
C {lab_pin.sym} 2380 4500 0 0 {name=l306 sig_type=std_logic lab=mp}
C {lab_pin.sym} 2420 4530 0 1 {name=l307 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 4500 0 1 {name=l308 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 4500 0 0 {name=P4n l=0.13u w=25u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 4470 0 1 {name=l309 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2980 4500 0 0 {name=l310 sig_type=std_logic lab=mn}
C {lab_pin.sym} 3020 4530 0 1 {name=l311 sig_type=std_logic lab=cn}
C {lab_pin.sym} 3020 4500 0 1 {name=l312 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4800 0 0 {name=N4n l=0.13u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4770 0 1 {name=l313 sig_type=std_logic lab=cn}
C {lab_pin.sym} -20 4800 0 0 {name=l314 sig_type=std_logic lab=mn}
C {lab_pin.sym} 20 4830 0 1 {name=l315 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 4800 0 1 {name=l316 sig_type=std_logic lab=vss}
C {iopin.sym} -400 0 0 0 {name=p1 lab=tp}
C {iopin.sym} -400 20 0 0 {name=p2 lab=tn}
C {iopin.sym} -400 40 0 0 {name=p3 lab=bp}
C {iopin.sym} -400 60 0 0 {name=p4 lab=bn}
C {iopin.sym} -400 80 0 0 {name=p5 lab=cp}
C {iopin.sym} -400 100 0 0 {name=p6 lab=cn}
C {iopin.sym} -400 120 0 0 {name=p7 lab=en}
C {iopin.sym} -400 140 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 160 0 0 {name=p9 lab=vss}
T {lbuf: limiting buffer. One CML stage on the tank (AC-coupled gates, rppd loads) gives bp/bn for the bypass driver in inj.} -400 5280 0 0 0.25 0.25 {}
T {The copy path (mirror-loaded amplifiers, three AC-coupled class-AB stages, an output inverter) gives the rail-to-rail cp/cn for dly and div2, off the critical path.} -400 5310 0 0 0.25 0.25 {}
T {bp and cp are in phase with tp. en low: no static current, bp/bn at vdd, cp/cn at vss.} -400 5340 0 0 0.25 0.25 {}
