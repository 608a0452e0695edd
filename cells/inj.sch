v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Zp0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=d4}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=s1}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {Z: five-input NOR, z high at d = 0 (static, minimum devices)} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=Zp1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l5 sig_type=std_logic lab=s1}
C {lab_pin.sym} 580 0 0 0 {name=l6 sig_type=std_logic lab=d3}
C {lab_pin.sym} 620 30 0 1 {name=l7 sig_type=std_logic lab=s2}
C {lab_pin.sym} 620 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=Zp2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l9 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1180 0 0 0 {name=l10 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1220 30 0 1 {name=l11 sig_type=std_logic lab=s3}
C {lab_pin.sym} 1220 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=Zp3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l13 sig_type=std_logic lab=s3}
C {lab_pin.sym} 1780 0 0 0 {name=l14 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1820 30 0 1 {name=l15 sig_type=std_logic lab=s4}
C {lab_pin.sym} 1820 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=Zp4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l17 sig_type=std_logic lab=s4}
C {lab_pin.sym} 2380 0 0 0 {name=l18 sig_type=std_logic lab=d0}
C {lab_pin.sym} 2420 30 0 1 {name=l19 sig_type=std_logic lab=z}
C {lab_pin.sym} 2420 0 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 0 0 0 {name=Zn0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 1 {name=l21 sig_type=std_logic lab=z}
C {lab_pin.sym} 2980 0 0 0 {name=l22 sig_type=std_logic lab=d4}
C {lab_pin.sym} 3020 30 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3020 0 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=Zn1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l25 sig_type=std_logic lab=z}
C {lab_pin.sym} -20 300 0 0 {name=l26 sig_type=std_logic lab=d3}
C {lab_pin.sym} 20 330 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 300 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=Zn2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l29 sig_type=std_logic lab=z}
C {lab_pin.sym} 580 300 0 0 {name=l30 sig_type=std_logic lab=d2}
C {lab_pin.sym} 620 330 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 300 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=Zn3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l33 sig_type=std_logic lab=z}
C {lab_pin.sym} 1180 300 0 0 {name=l34 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1220 330 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 300 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 300 0 0 {name=Zn4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 270 0 1 {name=l37 sig_type=std_logic lab=z}
C {lab_pin.sym} 1780 300 0 0 {name=l38 sig_type=std_logic lab=d0}
C {lab_pin.sym} 1820 330 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 300 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 300 0 0 {name=Zip l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 270 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2380 300 0 0 {name=l42 sig_type=std_logic lab=z}
C {lab_pin.sym} 2420 330 0 1 {name=l43 sig_type=std_logic lab=zb}
C {lab_pin.sym} 2420 300 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {Zip/Zin: zb = not z} 2460 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 300 0 0 {name=Zin l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 270 0 1 {name=l45 sig_type=std_logic lab=zb}
C {lab_pin.sym} 2980 300 0 0 {name=l46 sig_type=std_logic lab=z}
C {lab_pin.sym} 3020 330 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3020 300 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=Ap1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=l50 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 630 0 1 {name=l51 sig_type=std_logic lab=ab}
C {lab_pin.sym} 20 600 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {A: selb = en and z (NAND and inverter): bypass driver and bypass tail on at d = 0} 60 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=Ap2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 600 0 0 {name=l54 sig_type=std_logic lab=z}
C {lab_pin.sym} 620 630 0 1 {name=l55 sig_type=std_logic lab=ab}
C {lab_pin.sym} 620 600 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=An1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l57 sig_type=std_logic lab=ab}
C {lab_pin.sym} 1180 600 0 0 {name=l58 sig_type=std_logic lab=en}
C {lab_pin.sym} 1220 630 0 1 {name=l59 sig_type=std_logic lab=an}
C {lab_pin.sym} 1220 600 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 600 0 0 {name=An2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 570 0 1 {name=l61 sig_type=std_logic lab=an}
C {lab_pin.sym} 1780 600 0 0 {name=l62 sig_type=std_logic lab=z}
C {lab_pin.sym} 1820 630 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 600 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 600 0 0 {name=Aip l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 570 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2380 600 0 0 {name=l66 sig_type=std_logic lab=ab}
C {lab_pin.sym} 2420 630 0 1 {name=l67 sig_type=std_logic lab=selb}
C {lab_pin.sym} 2420 600 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 600 0 0 {name=Ain l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 570 0 1 {name=l69 sig_type=std_logic lab=selb}
C {lab_pin.sym} 2980 600 0 0 {name=l70 sig_type=std_logic lab=ab}
C {lab_pin.sym} 3020 630 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3020 600 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=Bp1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 900 0 0 {name=l74 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 930 0 1 {name=l75 sig_type=std_logic lab=bb}
C {lab_pin.sym} 20 900 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {B: sell = en and zb: line pair tail on at d != 0} 60 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 900 0 0 {name=Bp2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 870 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 900 0 0 {name=l78 sig_type=std_logic lab=zb}
C {lab_pin.sym} 620 930 0 1 {name=l79 sig_type=std_logic lab=bb}
C {lab_pin.sym} 620 900 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 900 0 0 {name=Bn1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 870 0 1 {name=l81 sig_type=std_logic lab=bb}
C {lab_pin.sym} 1180 900 0 0 {name=l82 sig_type=std_logic lab=en}
C {lab_pin.sym} 1220 930 0 1 {name=l83 sig_type=std_logic lab=bnn}
C {lab_pin.sym} 1220 900 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 900 0 0 {name=Bn2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 870 0 1 {name=l85 sig_type=std_logic lab=bnn}
C {lab_pin.sym} 1780 900 0 0 {name=l86 sig_type=std_logic lab=zb}
C {lab_pin.sym} 1820 930 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 900 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 900 0 0 {name=Bip l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 870 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2380 900 0 0 {name=l90 sig_type=std_logic lab=bb}
C {lab_pin.sym} 2420 930 0 1 {name=l91 sig_type=std_logic lab=sell}
C {lab_pin.sym} 2420 900 0 1 {name=l92 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 900 0 0 {name=Bin l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 870 0 1 {name=l93 sig_type=std_logic lab=sell}
C {lab_pin.sym} 2980 900 0 0 {name=l94 sig_type=std_logic lab=bb}
C {lab_pin.sym} 3020 930 0 1 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3020 900 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=Mb l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l97 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -20 1200 0 0 {name=l98 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 1230 0 1 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1200 0 1 {name=l100 sig_type=std_logic lab=vss}
T {Mb 2u/0.5u: diode for the 50 uA bias, gate node for the driver tail Msd} 60 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1200 0 0 {name=D1 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1170 0 1 {name=l101 sig_type=std_logic lab=gbn}
C {lab_pin.sym} 580 1200 0 0 {name=l102 sig_type=std_logic lab=bp}
C {lab_pin.sym} 620 1230 0 1 {name=l103 sig_type=std_logic lab=sd}
C {lab_pin.sym} 620 1200 0 1 {name=l104 sig_type=std_logic lab=vss}
T {D1/D2 8u: bypass driver pair, DC-coupled to bp/bn (common mode ~1.0 V). gb follows bp, so M1 (on gb) drains tp: inverting} 660 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=D2 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 1 {name=l105 sig_type=std_logic lab=gb}
C {lab_pin.sym} 1180 1200 0 0 {name=l106 sig_type=std_logic lab=bn}
C {lab_pin.sym} 1220 1230 0 1 {name=l107 sig_type=std_logic lab=sd}
C {lab_pin.sym} 1220 1200 0 1 {name=l108 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1200 0 0 {name=Msd l=0.5u w=2u ng=1 m=10 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1170 0 1 {name=l109 sig_type=std_logic lab=sd}
C {lab_pin.sym} 1780 1200 0 0 {name=l110 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1820 1230 0 1 {name=l111 sig_type=std_logic lab=sde}
C {lab_pin.sym} 1820 1200 0 1 {name=l112 sig_type=std_logic lab=vss}
T {Msd 10 x 2u/0.5u: driver tail, 10x the bias (~0.5 mA), so the swing follows the constant-gm current} 1860 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1200 0 0 {name=Mse l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1170 0 1 {name=l113 sig_type=std_logic lab=sde}
C {lab_pin.sym} 2380 1200 0 0 {name=l114 sig_type=std_logic lab=selb}
C {lab_pin.sym} 2420 1230 0 1 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 1200 0 1 {name=l116 sig_type=std_logic lab=vss}
T {Mse: driver tail switch, on only at d = 0 (selb)} 2460 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3000 1200 0 0 {name=Rd1 w=1u l=5u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 3000 1170 0 1 {name=l117 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3000 1230 0 1 {name=l118 sig_type=std_logic lab=gb}
T {Rd1/Rd2 ~1.37 kOhm: driver loads. With the bypass pair gates and Cx (~40 fF) they add ~30 ps by R*C, so the reset path is ~60 to 70 ps (theta0 ~100 deg)} 3060 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1500 0 0 {name=Rd2 w=1u l=5u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 0 1470 0 1 {name=l119 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 1530 0 1 {name=l120 sig_type=std_logic lab=gbn}
C {sg13g2_pr/cap_cmim.sym} 600 1500 0 0 {name=Cx1 w=1.8u l=1.8u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 600 1470 0 1 {name=l121 sig_type=std_logic lab=gb}
C {lab_pin.sym} 600 1530 0 1 {name=l122 sig_type=std_logic lab=tn}
T {Cx1/Cx2 1.8x1.8 um (~5 fF): neutralise the bypass pair Cgd (gb to tn, gbn to tp). Without them the tank fed gb through Cgd in phase and pulled the reset path back to ~25 ps} 660 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1500 0 0 {name=Cx2 w=1.8u l=1.8u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1200 1470 0 1 {name=l123 sig_type=std_logic lab=gbn}
C {lab_pin.sym} 1200 1530 0 1 {name=l124 sig_type=std_logic lab=tp}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1500 0 0 {name=M1 l=0.13u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1470 0 1 {name=l125 sig_type=std_logic lab=tp}
C {lab_pin.sym} 1780 1500 0 0 {name=l126 sig_type=std_logic lab=gb}
C {lab_pin.sym} 1820 1530 0 1 {name=l127 sig_type=std_logic lab=csb}
C {lab_pin.sym} 1820 1500 0 1 {name=l128 sig_type=std_logic lab=vss}
T {M1/M2 24u: bypass steering pair, inverting. Same size as M5/M6 so the tank load is the same whichever pair is active (~15 fF of drain on each tank node)} 1860 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1500 0 0 {name=M2 l=0.13u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1470 0 1 {name=l129 sig_type=std_logic lab=tn}
C {lab_pin.sym} 2380 1500 0 0 {name=l130 sig_type=std_logic lab=gbn}
C {lab_pin.sym} 2420 1530 0 1 {name=l131 sig_type=std_logic lab=csb}
C {lab_pin.sym} 2420 1500 0 1 {name=l132 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1500 0 0 {name=M3 l=0.13u w=120u ng=60 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 1470 0 1 {name=l133 sig_type=std_logic lab=csb}
C {lab_pin.sym} 2980 1500 0 0 {name=l134 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 3020 1530 0 1 {name=l135 sig_type=std_logic lab=rsb}
C {lab_pin.sym} 3020 1500 0 1 {name=l136 sig_type=std_logic lab=vss}
T {M3 120u: V-to-I of the bypass tail, wide so Vgs stays near Vth: Iinj 9 uA at vctrl 0.3 V, 0.83 mA at 0.6 V, 2.36 mA at 0.9 V (tt, DC)} 3060 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1800 0 0 {name=R1 w=10u l=1.5u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 0 1770 0 1 {name=l137 sig_type=std_logic lab=rsb}
C {lab_pin.sym} 0 1830 0 1 {name=l138 sig_type=std_logic lab=reb}
T {R1 ~40 Ohm rppd: degeneration. The slope dI/dvctrl ~1/R follows rppd, like the constant-gm bias resistor} 60 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1800 0 0 {name=M4 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1770 0 1 {name=l139 sig_type=std_logic lab=reb}
C {lab_pin.sym} 580 1800 0 0 {name=l140 sig_type=std_logic lab=selb}
C {lab_pin.sym} 620 1830 0 1 {name=l141 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 1800 0 1 {name=l142 sig_type=std_logic lab=vss}
T {M4: bypass tail switch (selb), wide so its ~20 Ohm stays small against R1} 660 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1800 0 0 {name=Cx3 w=1.8u l=1.8u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1200 1770 0 1 {name=l143 sig_type=std_logic lab=dp}
C {lab_pin.sym} 1200 1830 0 1 {name=l144 sig_type=std_logic lab=tn}
T {Cx3/Cx4 (~5 fF): neutralise the line pair as well. Without them the rail-to-rail dp fed ~0.1 mA through Cgd into the tank, and f at vctrl 0.3 V moved by ~10 MHz between d = 0 and d != 0 (tt, b = 16). With them ~4.5 MHz} 1260 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 1800 0 0 {name=Cx4 w=1.8u l=1.8u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1800 1770 0 1 {name=l145 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1800 1830 0 1 {name=l146 sig_type=std_logic lab=tp}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1800 0 0 {name=M5 l=0.13u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1770 0 1 {name=l147 sig_type=std_logic lab=tp}
C {lab_pin.sym} 2380 1800 0 0 {name=l148 sig_type=std_logic lab=dp}
C {lab_pin.sym} 2420 1830 0 1 {name=l149 sig_type=std_logic lab=csl}
C {lab_pin.sym} 2420 1800 0 1 {name=l150 sig_type=std_logic lab=vss}
T {M5/M6 24u: line pair, driven rail to rail by dly (dp/dn), dp drains tp (inverting)} 2460 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1800 0 0 {name=M6 l=0.13u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 1770 0 1 {name=l151 sig_type=std_logic lab=tn}
C {lab_pin.sym} 2980 1800 0 0 {name=l152 sig_type=std_logic lab=dn}
C {lab_pin.sym} 3020 1830 0 1 {name=l153 sig_type=std_logic lab=csl}
C {lab_pin.sym} 3020 1800 0 1 {name=l154 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2100 0 0 {name=M7 l=0.13u w=120u ng=60 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2070 0 1 {name=l155 sig_type=std_logic lab=csl}
C {lab_pin.sym} -20 2100 0 0 {name=l156 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 20 2130 0 1 {name=l157 sig_type=std_logic lab=rsl}
C {lab_pin.sym} 20 2100 0 1 {name=l158 sig_type=std_logic lab=vss}
T {M7/R2/M8: line tail, as M3/R1/M4, switched by sell} 60 2080 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 2100 0 0 {name=R2 w=10u l=1.5u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 600 2070 0 1 {name=l159 sig_type=std_logic lab=rsl}
C {lab_pin.sym} 600 2130 0 1 {name=l160 sig_type=std_logic lab=rel}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2100 0 0 {name=M8 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2070 0 1 {name=l161 sig_type=std_logic lab=rel}
C {lab_pin.sym} 1180 2100 0 0 {name=l162 sig_type=std_logic lab=sell}
C {lab_pin.sym} 1220 2130 0 1 {name=l163 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 2100 0 1 {name=l164 sig_type=std_logic lab=vss}
C {iopin.sym} -400 0 0 0 {name=p1 lab=tp}
C {iopin.sym} -400 20 0 0 {name=p2 lab=tn}
C {iopin.sym} -400 40 0 0 {name=p3 lab=bp}
C {iopin.sym} -400 60 0 0 {name=p4 lab=bn}
C {iopin.sym} -400 80 0 0 {name=p5 lab=dp}
C {iopin.sym} -400 100 0 0 {name=p6 lab=dn}
C {iopin.sym} -400 120 0 0 {name=p7 lab=d4}
C {iopin.sym} -400 140 0 0 {name=p8 lab=d3}
C {iopin.sym} -400 160 0 0 {name=p9 lab=d2}
C {iopin.sym} -400 180 0 0 {name=p10 lab=d1}
C {iopin.sym} -400 200 0 0 {name=p11 lab=d0}
C {iopin.sym} -400 220 0 0 {name=p12 lab=vctrl}
C {iopin.sym} -400 240 0 0 {name=p13 lab=ibias}
C {iopin.sym} -400 260 0 0 {name=p14 lab=en}
C {iopin.sym} -400 280 0 0 {name=p15 lab=vdd}
C {iopin.sym} -400 300 0 0 {name=p16 lab=vss}
T {inj: inverting current-steering injector with two pairs on the tank. d = 0: the bypass driver (D1/D2) amplifies bp/bn into gb/gbn for M1/M2.} -400 2580 0 0 0.25 0.25 {}
T {d != 0: M5/M6 take dp/dn from the delay line. Each tail follows vctrl through a degenerated V-to-I and is switched by the decode of d.} -400 2610 0 0 0.25 0.25 {}
T {The tank load is the same whichever pair is active. en low: both tails and the driver off.} -400 2640 0 0 0.25 0.25 {}
