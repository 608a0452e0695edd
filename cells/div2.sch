v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MB1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -300 0 0 {name=l74 sig_type=std_logic lab=ck}
C {lab_pin.sym} 20 -270 0 1 {name=l75 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 20 -300 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {MB1P 1u: input inverter, restores lbuf's copy (1.1 V peak at ss, bcs, 3.8 GHz) to a full-swing clock} 60 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -300 0 0 {name=MB1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -330 0 1 {name=l77 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 380 -300 0 0 {name=l78 sig_type=std_logic lab=ck}
C {lab_pin.sym} 420 -270 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 -300 0 1 {name=l80 sig_type=std_logic lab=vss}
T {MB1N 1u: 2u of gate on cp instead of 8.4u. A wider NMOS lowers the trip, lengthens cki high and fails at ss (3.6 GHz hot, 3.8 GHz cold)} 460 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 0 {name=MB2P l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -330 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 -300 0 0 {name=l82 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 820 -270 0 1 {name=l83 sig_type=std_logic lab=cki}
C {lab_pin.sym} 820 -300 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {MB2P 4u: clock driver, 8.4u of flop gate at fan-out ~1.4} 860 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -300 0 0 {name=MB2N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 1 {name=l85 sig_type=std_logic lab=cki}
C {lab_pin.sym} 1180 -300 0 0 {name=l86 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 1220 -270 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 -300 0 1 {name=l88 sig_type=std_logic lab=vss}
T {MB2N 2u: clock driver pull-down} 1260 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=n3}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=a1}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {M1 2.4u: stage-1 pull-up stack of 2 PMOS, x must rise in < 130 ps at slow, 3.8 GHz} 60 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M2 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 sig_type=std_logic lab=a1}
C {lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=cki}
C {lab_pin.sym} 420 30 0 1 {name=l7 sig_type=std_logic lab=x}
C {lab_pin.sym} 420 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {M2 2.4u: clocked top of the stage-1 stack, same as M1} 460 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M3 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 sig_type=std_logic lab=x}
C {lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=n3}
C {lab_pin.sym} 820 30 0 1 {name=l11 sig_type=std_logic lab=e1}
C {lab_pin.sym} 820 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {M3 1.6u: stage-1 pull-down, in series with the enable device} 860 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M3E l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 sig_type=std_logic lab=e1}
C {lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=en}
C {lab_pin.sym} 1220 30 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {M3E 1.6u: enable in the stage-1 pull-down, off when en low so x can be held high} 1260 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MEX l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 0 0 0 {name=l18 sig_type=std_logic lab=en}
C {lab_pin.sym} 1620 30 0 1 {name=l19 sig_type=std_logic lab=x}
C {lab_pin.sym} 1620 0 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {MEX 0.3u: en low holds x high (known state), off in operation, small to load x little} 1660 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=M4 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 0 0 0 {name=l22 sig_type=std_logic lab=cki}
C {lab_pin.sym} 2020 30 0 1 {name=l23 sig_type=std_logic lab=y}
C {lab_pin.sym} 2020 0 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {M4 1.6u: precharge of y within ck low (130 ps at 3.8 GHz) at slow} 2060 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=M5 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l25 sig_type=std_logic lab=y}
C {lab_pin.sym} 2380 0 0 0 {name=l26 sig_type=std_logic lab=x}
C {lab_pin.sym} 2420 30 0 1 {name=l27 sig_type=std_logic lab=b1}
C {lab_pin.sym} 2420 0 0 1 {name=l28 sig_type=std_logic lab=vss}
T {M5 2.0u: evaluate stack of 2 NMOS, y falls in < 50 ps at slow} 2460 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 0 0 0 {name=M6 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 1 {name=l29 sig_type=std_logic lab=b1}
C {lab_pin.sym} 2780 0 0 0 {name=l30 sig_type=std_logic lab=cki}
C {lab_pin.sym} 2820 30 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2820 0 0 1 {name=l32 sig_type=std_logic lab=vss}
T {M6 2.0u: clocked foot of the y stack} 2860 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=M7 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 300 0 0 {name=l34 sig_type=std_logic lab=y}
C {lab_pin.sym} 20 330 0 1 {name=l35 sig_type=std_logic lab=n3}
C {lab_pin.sym} 20 300 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {M7 3.0u: n3 pull-up, n3 drives M1, M3 and the qb inverter (~7 fF) within ck high at 3.8 GHz} 60 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=M8 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l37 sig_type=std_logic lab=n3}
C {lab_pin.sym} 380 300 0 0 {name=l38 sig_type=std_logic lab=cki}
C {lab_pin.sym} 420 330 0 1 {name=l39 sig_type=std_logic lab=c1}
C {lab_pin.sym} 420 300 0 1 {name=l40 sig_type=std_logic lab=vss}
T {M8 2.4u: clocked n3 pull-down stack of 2} 460 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=M9 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l41 sig_type=std_logic lab=c1}
C {lab_pin.sym} 780 300 0 0 {name=l42 sig_type=std_logic lab=y}
C {lab_pin.sym} 820 330 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 300 0 1 {name=l44 sig_type=std_logic lab=vss}
T {M9 2.4u: foot of the n3 pull-down stack} 860 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=MEN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 300 0 0 {name=l46 sig_type=std_logic lab=en}
C {lab_pin.sym} 1220 330 0 1 {name=l47 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1220 300 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {MEN 0.3u: en low holds n3 high, so qb = 0, q = 1 static, consistent with x high, no fight} 1260 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 300 0 0 {name=M10P l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 300 0 0 {name=l50 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1620 330 0 1 {name=l51 sig_type=std_logic lab=m}
C {lab_pin.sym} 1620 300 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {M10P 2u: first taper stage, fan-out ~3 into the q driver} 1660 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 300 0 0 {name=M10N l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 270 0 1 {name=l53 sig_type=std_logic lab=m}
C {lab_pin.sym} 1980 300 0 0 {name=l54 sig_type=std_logic lab=n3}
C {lab_pin.sym} 2020 330 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 300 0 1 {name=l56 sig_type=std_logic lab=vss}
T {M10N 1u: pull-down, half of the PMOS width} 2060 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 300 0 0 {name=M11P l=0.13u w=6.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 270 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2380 300 0 0 {name=l58 sig_type=std_logic lab=m}
C {lab_pin.sym} 2420 330 0 1 {name=l59 sig_type=std_logic lab=q}
C {lab_pin.sym} 2420 300 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {M11P 6u: q driver, ~50 fF in < 50 ps at slow (3.8 GHz needs q settled within 130 ps)} 2460 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 300 0 0 {name=M11N l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 270 0 1 {name=l61 sig_type=std_logic lab=q}
C {lab_pin.sym} 2780 300 0 0 {name=l62 sig_type=std_logic lab=m}
C {lab_pin.sym} 2820 330 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2820 300 0 1 {name=l64 sig_type=std_logic lab=vss}
T {M11N 3u: q driver pull-down} 2860 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M12P l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=l66 sig_type=std_logic lab=q}
C {lab_pin.sym} 20 630 0 1 {name=l67 sig_type=std_logic lab=qb}
C {lab_pin.sym} 20 600 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {M12P 2u: qb driver, 20 fF wire only (ck2b is not used by a block)} 60 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=M12N l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l69 sig_type=std_logic lab=qb}
C {lab_pin.sym} 380 600 0 0 {name=l70 sig_type=std_logic lab=q}
C {lab_pin.sym} 420 630 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 600 0 1 {name=l72 sig_type=std_logic lab=vss}
T {M12N 1u: qb driver pull-down} 460 640 0 0 0.15 0.15 {}
C {iopin.sym} -400 -300 0 0 {name=p0 lab=ck}
C {iopin.sym} -400 -280 0 0 {name=p1 lab=q}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=qb}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=en}
C {iopin.sym} -400 -220 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -200 0 0 {name=p5 lab=vss}
T {div2: TSPC divide-by-2 (Yuan-Svensson flop, n3 fed back to D), clocked by cki from two inverters on ck. en low: x and n3 held high, qb = 0, q = 1 (static).} -400 -400 0 0 0.2 0.2 {}
