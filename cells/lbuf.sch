v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=xn}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=tp}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=s}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {M1 w=3u: input pair, gates on the tank (common mode vdd, no coupling cap); ~7 fF on each tank node; wider loads the tank more (4u: 9-10 fF)} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l5 sig_type=std_logic lab=xp}
C {lab_pin.sym} 580 0 0 0 {name=l6 sig_type=std_logic lab=tn}
C {lab_pin.sym} 620 30 0 1 {name=l7 sig_type=std_logic lab=s}
C {lab_pin.sym} 620 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {M2: as M1, tn side} 660 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M3 l=0.26u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l9 sig_type=std_logic lab=s}
C {lab_pin.sym} 1180 0 0 0 {name=l10 sig_type=std_logic lab=en}
C {lab_pin.sym} 1220 30 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {M3 w=10u l=0.26u: tail and enable (gate at en, no bias pin); ~1.1-1.4 mA; narrower tails raise s but cut the swing} 1260 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 0 0 0 {name=R1 w=1u l=3u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1800 30 0 1 {name=l14 sig_type=std_logic lab=xn}
T {R1 3 sq ~0.8 kOhm: xn swings ~0.45..0.95 V at every corner (the pair's drain is in triode, so more R gives little more swing); its DC level no longer matters (C2 couples)} 1860 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 0 0 0 {name=R2 w=1u l=3u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 2400 -30 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2400 30 0 1 {name=l16 sig_type=std_logic lab=xp}
T {R2: as R1} 2460 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3000 0 0 0 {name=C1 w=9u l=9u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 3000 -30 0 1 {name=l17 sig_type=std_logic lab=xp}
C {lab_pin.sym} 3000 30 0 1 {name=l18 sig_type=std_logic lab=gp}
T {C1 9x9 um ~0.12 pF: AC coupling xp -> gp, ~4x the first inverter's gate (5 fF... 30 fF with Miller), so ~85 % of xn's swing reaches gp; 6x6 passed less} 3060 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3600 0 0 0 {name=C2 w=9u l=9u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 3600 -30 0 1 {name=l19 sig_type=std_logic lab=xn}
C {lab_pin.sym} 3600 30 0 1 {name=l20 sig_type=std_logic lab=gn}
T {C2: as C1, xn -> gn} 3660 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4200 0 0 0 {name=R3 w=0.5u l=20u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 4200 -30 0 1 {name=l21 sig_type=std_logic lab=hp}
C {lab_pin.sym} 4200 30 0 1 {name=l22 sig_type=std_logic lab=gp}
T {R3 40 sq ~10 kOhm: self-bias of the first inverter at its own trip point (the fix for slow: the CML's output common mode ~0.7 V sat above the ss inverter's ~0.57 V trip); R3*C1 ~1.2 ns >> 312 ps} 4260 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4800 0 0 0 {name=R4 w=0.5u l=20u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 4800 -30 0 1 {name=l23 sig_type=std_logic lab=hn}
C {lab_pin.sym} 4800 30 0 1 {name=l24 sig_type=std_logic lab=gn}
T {R4: as R3} 4860 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M8 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l25 sig_type=std_logic lab=hp}
C {lab_pin.sym} -20 300 0 0 {name=l26 sig_type=std_logic lab=gp}
C {lab_pin.sym} 20 330 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 300 0 1 {name=l28 sig_type=std_logic lab=vss}
T {M8 5u: first (self-biased) inverter, gain stage: at slow an inverter biased at its trip has ~60 uA and gain ~1-2 at 3.2 GHz into 44 fF, so a second stage is needed; same 1:2.5 ratio as the output inverter so hp sits at M4/M5's trip} 60 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 300 0 0 {name=M9 l=0.13u w=12.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 300 0 0 {name=l30 sig_type=std_logic lab=gp}
C {lab_pin.sym} 620 330 0 1 {name=l31 sig_type=std_logic lab=hp}
C {lab_pin.sym} 620 300 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {M9 12.5u: PMOS of the first inverter, 2.5x M8} 660 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=M10 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l33 sig_type=std_logic lab=hn}
C {lab_pin.sym} 1180 300 0 0 {name=l34 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1220 330 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 300 0 1 {name=l36 sig_type=std_logic lab=vss}
T {M10: as M8, gn side} 1260 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 300 0 0 {name=M11 l=0.13u w=12.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 270 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 300 0 0 {name=l38 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1820 330 0 1 {name=l39 sig_type=std_logic lab=hn}
C {lab_pin.sym} 1820 300 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {M11: as M9} 1860 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M4 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l41 sig_type=std_logic lab=op}
C {lab_pin.sym} -20 600 0 0 {name=l42 sig_type=std_logic lab=hp}
C {lab_pin.sym} 20 630 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l44 sig_type=std_logic lab=vss}
T {M4 5u: output inverter, drives 20 fF wire + dly input + div2 clock (~44 fF); tp -> xp (in phase) -> hp (inverted) -> op, so op is in phase with tp} 60 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=M5 l=0.13u w=12.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 600 0 0 {name=l46 sig_type=std_logic lab=hp}
C {lab_pin.sym} 620 630 0 1 {name=l47 sig_type=std_logic lab=op}
C {lab_pin.sym} 620 600 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {M5 12.5u: 2.5x M4 (same ratio as M8/M9, so its trip equals hp's self-biased level at every corner); 4u/10u left op at 0.15..1.01 V at slow} 660 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=M6 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l49 sig_type=std_logic lab=on}
C {lab_pin.sym} 1180 600 0 0 {name=l50 sig_type=std_logic lab=hn}
C {lab_pin.sym} 1220 630 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 600 0 1 {name=l52 sig_type=std_logic lab=vss}
T {M6: as M4, on side} 1260 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 600 0 0 {name=M7 l=0.13u w=12.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 570 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 600 0 0 {name=l54 sig_type=std_logic lab=hn}
C {lab_pin.sym} 1820 630 0 1 {name=l55 sig_type=std_logic lab=on}
C {lab_pin.sym} 1820 600 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {M7: as M5} 1860 580 0 0 0.2 0.2 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=tp}
C {iopin.sym} -400 20 0 0 {name=p2 lab=tn}
C {iopin.sym} -400 40 0 0 {name=p3 lab=op}
C {iopin.sym} -400 60 0 0 {name=p4 lab=on}
C {iopin.sym} -400 80 0 0 {name=p5 lab=en}
C {iopin.sym} -400 100 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 120 0 0 {name=p7 lab=vss}
T {lbuf: limiting buffer, tank to rail-to-rail differential: NMOS CML pair on the tank (gates DC at the tank's vdd common mode),} -400 780 0 0 0.25 0.25 {}
T {AC-coupled (C1/C2) into a self-biased inverter (R3/R4 feedback puts it at its own trip point at every corner), then an output inverter of the same ratio.} -400 810 0 0 0.25 0.25 {}
T {Why: at slow (ss, 1.14 V, 85 C) the CML's xn/xp swing only ~0.45..0.95 V (pair in triode, gates at vdd) and their DC-coupled common mode missed the inverter's ~0.57 V trip; one inverter at trip has too little gain at 3.2 GHz.} -400 840 0 0 0.25 0.25 {}
T {en low: tail off, xp/xn at vdd; the self-biased inverters then sit at their trip (op/on mid-rail, static current): not yet gated.} -400 870 0 0 0.25 0.25 {}
