v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dly: lean delay line for the injection path. Code 0 bypasses the line. Codes 1..31 take a chain of 6 CMOS inverters (S1..S6), and all six nodes carry} -400 -700 0 0 0.3 0.3 {}
T {MIM unit capacitors (1.14u x 1.14u, the smallest MIM) switched to vss by NMOS switches on their bottom plates, binary weights spread so no stage carries more than 6 units:} -400 -660 0 0 0.3 0.3 {}
T {d4 = 16 units as 4 x 4 (a1..a4), d3 = 8 as 4 (a5) + 2 + 2 (a1, a2), d2 = 4 as 2 x 2 (a3, a4), d1 = 2 (a5), d0 = 1 (a6). a1..a5 carry 6 units each. delay(d) = line + weighted units for d >= 1. 0 -> 1 is the bypass jump (by design).} -400 -620 0 0 0.3 0.3 {}
T {Limit met while sizing: a stage whose 50 % delay passes ~T/4 (78 ps at 3.2 GHz) cannot swing rail to rail in half a period and the line collapses (outputs stuck). At slow a 1u/2u stage} -400 -580 0 0 0.3 0.3 {}
T {is ~45 ps with no unit on, so 1u/2u stages died at 4 units (slow). Stages are 2.5u/5u: the smallest unit then adds ~1.5-2 ps (tt), the line survives slow at every code, and the span is ~55-70 ps.} -400 -540 0 0 0.3 0.3 {}
T {Not starved. The starving devices (4 a stage) did not fit the ~60-device budget, and starving only slows the stages further against the T/4 limit. The ibias pin is terminated in its own diode.} -400 -500 0 0 0.3 0.3 {}
T {Outputs: op and on are tristate inverters (the 2:1 selection and the output stage in one gate, so the bypass is one gate from ip/in): op = not(in) at d = 0, not(lb) else. on = not(ip) / not(lt).} -400 -460 0 0 0.3 0.3 {}
T {Other unit placements failed. Moving d4's 4 units from a4 to a5 (d3, d1 to a4) gave tt steps <= 5.5 ps but slow steps to -6.3 ps, because a unit at a5 adds little or negative delay at slow. d3 4 + d1 2 on a6 (7 units, a5 empty) failed the slow bench (code-1 mark lost).} -400 -380 0 0 0.3 0.3 {}
T {en: not used inside. With en_inj low lbuf holds ip = in = low, so the line and the outputs are static (op, on high) and draw no current. Off-state bottom plates float (transient only).} -400 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 0 0 0 {name=Mb1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -30 0 1 {name=l1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -320 0 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -280 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} -280 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {Mb1 1u/0.5u: terminates the 50 uA bias in a diode to vss, as the line is not starved} -300 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=P1 l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 -200 0 0 {name=l6 sig_type=std_logic lab=ip}
C {lab_pin.sym} 420 -170 0 1 {name=l7 sig_type=std_logic lab=a1}
C {lab_pin.sym} 420 -200 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=N1 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l9 sig_type=std_logic lab=a1}
C {lab_pin.sym} 380 0 0 0 {name=l10 sig_type=std_logic lab=ip}
C {lab_pin.sym} 420 30 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {P1..P5 5u, N1..N5 2.5u, l=0.13u: line stages S1..S5. Minimum length for speed (T/4 limit). 2.5u/5u so 6 units at one stage stay under ~75 ps at slow (1u/2u and 1.5u/3u collapsed at slow)} 380 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -200 0 0 {name=P2 l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -230 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 -200 0 0 {name=l14 sig_type=std_logic lab=a1}
C {lab_pin.sym} 820 -170 0 1 {name=l15 sig_type=std_logic lab=a2}
C {lab_pin.sym} 820 -200 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=N2 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l17 sig_type=std_logic lab=a2}
C {lab_pin.sym} 780 0 0 0 {name=l18 sig_type=std_logic lab=a1}
C {lab_pin.sym} 820 30 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 0 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -200 0 0 {name=P3 l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 -200 0 0 {name=l22 sig_type=std_logic lab=a2}
C {lab_pin.sym} 1220 -170 0 1 {name=l23 sig_type=std_logic lab=a3}
C {lab_pin.sym} 1220 -200 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=N3 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l25 sig_type=std_logic lab=a3}
C {lab_pin.sym} 1180 0 0 0 {name=l26 sig_type=std_logic lab=a2}
C {lab_pin.sym} 1220 30 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -200 0 0 {name=P4 l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -230 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 -200 0 0 {name=l30 sig_type=std_logic lab=a3}
C {lab_pin.sym} 1620 -170 0 1 {name=l31 sig_type=std_logic lab=a4}
C {lab_pin.sym} 1620 -200 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=N4 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l33 sig_type=std_logic lab=a4}
C {lab_pin.sym} 1580 0 0 0 {name=l34 sig_type=std_logic lab=a3}
C {lab_pin.sym} 1620 30 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 0 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -200 0 0 {name=P5 l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -230 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 -200 0 0 {name=l38 sig_type=std_logic lab=a4}
C {lab_pin.sym} 2020 -170 0 1 {name=l39 sig_type=std_logic lab=a5}
C {lab_pin.sym} 2020 -200 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=N5 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l41 sig_type=std_logic lab=a5}
C {lab_pin.sym} 1980 0 0 0 {name=l42 sig_type=std_logic lab=a4}
C {lab_pin.sym} 2020 30 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 0 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -200 0 0 {name=P6 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -230 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2380 -200 0 0 {name=l46 sig_type=std_logic lab=a5}
C {lab_pin.sym} 2420 -170 0 1 {name=l47 sig_type=std_logic lab=a6}
C {lab_pin.sym} 2420 -200 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=N6 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l49 sig_type=std_logic lab=a6}
C {lab_pin.sym} 2380 0 0 0 {name=l50 sig_type=std_logic lab=a5}
C {lab_pin.sym} 2420 30 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 0 0 1 {name=l52 sig_type=std_logic lab=vss}
T {P6/N6 6u/3u: S6, carries only d0 (1 unit). Drives the splitter directly (Pl/Nl 9 um and, through the TG, the on-driver's 18 um gates), ~fan-out 3} 2380 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -200 0 0 {name=Pt l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 -230 0 1 {name=l69 sig_type=std_logic lab=a6}
C {lab_pin.sym} 3580 -200 0 0 {name=l70 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3620 -170 0 1 {name=l71 sig_type=std_logic lab=lt}
C {lab_pin.sym} 3620 -200 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 0 0 0 {name=Nt l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 -30 0 1 {name=l73 sig_type=std_logic lab=lt}
C {lab_pin.sym} 3580 0 0 0 {name=l74 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3620 30 0 1 {name=l75 sig_type=std_logic lab=a6}
C {lab_pin.sym} 3620 0 0 1 {name=l76 sig_type=std_logic lab=vss}
T {Pt/Nt 6u/3u: always-on transmission gate, the splitter's non-inverting arm (lt = a6 in phase with ip, delayed about one gate to match Pl/Nl). Drives the on-driver's gates (18 um) directly. Line to lt/lb is 6 stages + TG/inverter, 2 stages fewer than the first cut (8), for code 1 at 279 ps at tt (329 ps before)} 3580 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 -200 0 0 {name=Pl l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4420 -230 0 1 {name=l85 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4380 -200 0 0 {name=l86 sig_type=std_logic lab=a6}
C {lab_pin.sym} 4420 -170 0 1 {name=l87 sig_type=std_logic lab=lb}
C {lab_pin.sym} 4420 -200 0 1 {name=l88 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 0 0 0 {name=Nl l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4420 -30 0 1 {name=l89 sig_type=std_logic lab=lb}
C {lab_pin.sym} 4380 0 0 0 {name=l90 sig_type=std_logic lab=a6}
C {lab_pin.sym} 4420 30 0 1 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4420 0 0 1 {name=l92 sig_type=std_logic lab=vss}
T {Pl/Nl 6u/3u: lb = complement of the line (inverter from a6, the splitter's inverting arm), drives the op-driver's gates (18 um)} 4380 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 300 0 0 {name=C0 model=cap_cmim w=1.14u l=1.14u m=4 spiceprefix=X}
C {lab_pin.sym} 400 270 0 1 {name=l93 sig_type=std_logic lab=a1}
C {lab_pin.sym} 400 330 0 1 {name=l94 sig_type=std_logic lab=k0}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 500 0 0 {name=K0 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 470 0 1 {name=l95 sig_type=std_logic lab=k0}
C {lab_pin.sym} 380 500 0 0 {name=l96 sig_type=std_logic lab=d4}
C {lab_pin.sym} 420 530 0 1 {name=l97 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 500 0 1 {name=l98 sig_type=std_logic lab=vss}
T {C0..C4 m=4: 4 units (1.14u square, the smallest MIM) at a1..a4 for d4 and a5 for d3. K0..K4 3u bottom-plate switches (0.75u a unit: R_on x C << LSB). The bottom plate (not the stage node) is switched so an on unit loads the whole swing at slow too (a top-plate NMOS passed only ~Vdd - Vth and lost the units at slow)} 380 560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 300 0 0 {name=C1 model=cap_cmim w=1.14u l=1.14u m=4 spiceprefix=X}
C {lab_pin.sym} 800 270 0 1 {name=l99 sig_type=std_logic lab=a2}
C {lab_pin.sym} 800 330 0 1 {name=l100 sig_type=std_logic lab=k1}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 500 0 0 {name=K1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 470 0 1 {name=l101 sig_type=std_logic lab=k1}
C {lab_pin.sym} 780 500 0 0 {name=l102 sig_type=std_logic lab=d4}
C {lab_pin.sym} 820 530 0 1 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 500 0 1 {name=l104 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 300 0 0 {name=C2 model=cap_cmim w=1.14u l=1.14u m=4 spiceprefix=X}
C {lab_pin.sym} 1200 270 0 1 {name=l105 sig_type=std_logic lab=a3}
C {lab_pin.sym} 1200 330 0 1 {name=l106 sig_type=std_logic lab=k2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 500 0 0 {name=K2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 470 0 1 {name=l107 sig_type=std_logic lab=k2}
C {lab_pin.sym} 1180 500 0 0 {name=l108 sig_type=std_logic lab=d4}
C {lab_pin.sym} 1220 530 0 1 {name=l109 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 500 0 1 {name=l110 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1600 300 0 0 {name=C3 model=cap_cmim w=1.14u l=1.14u m=4 spiceprefix=X}
C {lab_pin.sym} 1600 270 0 1 {name=l111 sig_type=std_logic lab=a4}
C {lab_pin.sym} 1600 330 0 1 {name=l112 sig_type=std_logic lab=k3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 500 0 0 {name=K3 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 470 0 1 {name=l113 sig_type=std_logic lab=k3}
C {lab_pin.sym} 1580 500 0 0 {name=l114 sig_type=std_logic lab=d4}
C {lab_pin.sym} 1620 530 0 1 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 500 0 1 {name=l116 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2000 300 0 0 {name=C4 model=cap_cmim w=1.14u l=1.14u m=4 spiceprefix=X}
C {lab_pin.sym} 2000 270 0 1 {name=l117 sig_type=std_logic lab=a5}
C {lab_pin.sym} 2000 330 0 1 {name=l118 sig_type=std_logic lab=k4}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 500 0 0 {name=K4 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 470 0 1 {name=l119 sig_type=std_logic lab=k4}
C {lab_pin.sym} 1980 500 0 0 {name=l120 sig_type=std_logic lab=d3}
C {lab_pin.sym} 2020 530 0 1 {name=l121 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 500 0 1 {name=l122 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2400 300 0 0 {name=C5 model=cap_cmim w=1.14u l=1.14u m=2 spiceprefix=X}
C {lab_pin.sym} 2400 270 0 1 {name=l123 sig_type=std_logic lab=a1}
C {lab_pin.sym} 2400 330 0 1 {name=l124 sig_type=std_logic lab=k5}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 500 0 0 {name=K5 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 470 0 1 {name=l125 sig_type=std_logic lab=k5}
C {lab_pin.sym} 2380 500 0 0 {name=l126 sig_type=std_logic lab=d3}
C {lab_pin.sym} 2420 530 0 1 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 500 0 1 {name=l128 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 400 800 0 0 {name=C6 model=cap_cmim w=1.14u l=1.14u m=1 spiceprefix=X}
C {lab_pin.sym} 400 770 0 1 {name=l129 sig_type=std_logic lab=a6}
C {lab_pin.sym} 400 830 0 1 {name=l130 sig_type=std_logic lab=k6}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1000 0 0 {name=K6 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 970 0 1 {name=l131 sig_type=std_logic lab=k6}
C {lab_pin.sym} 380 1000 0 0 {name=l132 sig_type=std_logic lab=d0}
C {lab_pin.sym} 420 1030 0 1 {name=l133 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 1000 0 1 {name=l134 sig_type=std_logic lab=vss}
T {C6 m=1 / K6 0.75u: d0, 1 unit at a6. C7 m=2 / K7 1.5u: d1, 2 units at a5. C8, C9 m=2 / K8, K9 1.5u: d2, 2 + 2 units at a3, a4 (a1..a5: 6 units each at most)} 380 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 800 0 0 {name=C7 model=cap_cmim w=1.14u l=1.14u m=2 spiceprefix=X}
C {lab_pin.sym} 800 770 0 1 {name=l135 sig_type=std_logic lab=a5}
C {lab_pin.sym} 800 830 0 1 {name=l136 sig_type=std_logic lab=k7}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1000 0 0 {name=K7 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 970 0 1 {name=l137 sig_type=std_logic lab=k7}
C {lab_pin.sym} 780 1000 0 0 {name=l138 sig_type=std_logic lab=d1}
C {lab_pin.sym} 820 1030 0 1 {name=l139 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 1000 0 1 {name=l140 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 800 0 0 {name=C8 model=cap_cmim w=1.14u l=1.14u m=2 spiceprefix=X}
C {lab_pin.sym} 1200 770 0 1 {name=l141 sig_type=std_logic lab=a3}
C {lab_pin.sym} 1200 830 0 1 {name=l142 sig_type=std_logic lab=k8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1000 0 0 {name=K8 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 970 0 1 {name=l143 sig_type=std_logic lab=k8}
C {lab_pin.sym} 1180 1000 0 0 {name=l144 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1220 1030 0 1 {name=l145 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 1000 0 1 {name=l146 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1600 800 0 0 {name=C9 model=cap_cmim w=1.14u l=1.14u m=2 spiceprefix=X}
C {lab_pin.sym} 1600 770 0 1 {name=l147 sig_type=std_logic lab=a4}
C {lab_pin.sym} 1600 830 0 1 {name=l148 sig_type=std_logic lab=k9}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1000 0 0 {name=K9 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 970 0 1 {name=l149 sig_type=std_logic lab=k9}
C {lab_pin.sym} 1580 1000 0 0 {name=l150 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1620 1030 0 1 {name=l151 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 1000 0 1 {name=l152 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2000 800 0 0 {name=C10 model=cap_cmim w=1.14u l=1.14u m=2 spiceprefix=X}
C {lab_pin.sym} 2000 770 0 1 {name=l201 sig_type=std_logic lab=a2}
C {lab_pin.sym} 2000 830 0 1 {name=l202 sig_type=std_logic lab=k10}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1000 0 0 {name=K10 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 970 0 1 {name=l203 sig_type=std_logic lab=k10}
C {lab_pin.sym} 1980 1000 0 0 {name=l204 sig_type=std_logic lab=d3}
C {lab_pin.sym} 2020 1030 0 1 {name=l205 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 1000 0 1 {name=l206 sig_type=std_logic lab=vss}
T {C5, C10 m=2 / K5, K10 1.5u: d3's other 4 units as 2 + 2 at a1, a2 (a6 is the 6u/3u stage that drives the splitter: a unit there weighs less, so only d0 sits on it)} 1980 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 800 0 0 {name=ZP0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 770 0 1 {name=l153 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2780 800 0 0 {name=l154 sig_type=std_logic lab=d4}
C {lab_pin.sym} 2820 830 0 1 {name=l155 sig_type=std_logic lab=s1}
C {lab_pin.sym} 2820 800 0 1 {name=l156 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1000 0 0 {name=ZP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 970 0 1 {name=l157 sig_type=std_logic lab=s1}
C {lab_pin.sym} 2780 1000 0 0 {name=l158 sig_type=std_logic lab=d3}
C {lab_pin.sym} 2820 1030 0 1 {name=l159 sig_type=std_logic lab=s2}
C {lab_pin.sym} 2820 1000 0 1 {name=l160 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1200 0 0 {name=ZP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1170 0 1 {name=l161 sig_type=std_logic lab=s2}
C {lab_pin.sym} 2780 1200 0 0 {name=l162 sig_type=std_logic lab=d2}
C {lab_pin.sym} 2820 1230 0 1 {name=l163 sig_type=std_logic lab=s3}
C {lab_pin.sym} 2820 1200 0 1 {name=l164 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1400 0 0 {name=ZP3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1370 0 1 {name=l165 sig_type=std_logic lab=s3}
C {lab_pin.sym} 2780 1400 0 0 {name=l166 sig_type=std_logic lab=d1}
C {lab_pin.sym} 2820 1430 0 1 {name=l167 sig_type=std_logic lab=s4}
C {lab_pin.sym} 2820 1400 0 1 {name=l168 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1600 0 0 {name=ZP4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1570 0 1 {name=l169 sig_type=std_logic lab=s4}
C {lab_pin.sym} 2780 1600 0 0 {name=l170 sig_type=std_logic lab=d0}
C {lab_pin.sym} 2820 1630 0 1 {name=l171 sig_type=std_logic lab=z}
C {lab_pin.sym} 2820 1600 0 1 {name=l172 sig_type=std_logic lab=vdd}
T {ZP0..ZP4 2u, ZN0..ZN4 0.5u: static NOR5, z = 1 at d = 0 (bypass). Static code: speed only matters at a code change. 2u series PMOS charge z (~25 fF of driver gates) in ~0.4 ns} 2780 1660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 800 0 0 {name=ZN0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 770 0 1 {name=l173 sig_type=std_logic lab=z}
C {lab_pin.sym} 3180 800 0 0 {name=l174 sig_type=std_logic lab=d4}
C {lab_pin.sym} 3220 830 0 1 {name=l175 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3220 800 0 1 {name=l176 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 1000 0 0 {name=ZN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 970 0 1 {name=l177 sig_type=std_logic lab=z}
C {lab_pin.sym} 3180 1000 0 0 {name=l178 sig_type=std_logic lab=d3}
C {lab_pin.sym} 3220 1030 0 1 {name=l179 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3220 1000 0 1 {name=l180 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 1200 0 0 {name=ZN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 1170 0 1 {name=l181 sig_type=std_logic lab=z}
C {lab_pin.sym} 3180 1200 0 0 {name=l182 sig_type=std_logic lab=d2}
C {lab_pin.sym} 3220 1230 0 1 {name=l183 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3220 1200 0 1 {name=l184 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 1400 0 0 {name=ZN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 1370 0 1 {name=l185 sig_type=std_logic lab=z}
C {lab_pin.sym} 3180 1400 0 0 {name=l186 sig_type=std_logic lab=d1}
C {lab_pin.sym} 3220 1430 0 1 {name=l187 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3220 1400 0 1 {name=l188 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 1600 0 0 {name=ZN4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 1570 0 1 {name=l189 sig_type=std_logic lab=z}
C {lab_pin.sym} 3180 1600 0 0 {name=l190 sig_type=std_logic lab=d0}
C {lab_pin.sym} 3220 1630 0 1 {name=l191 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3220 1600 0 1 {name=l192 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 800 0 0 {name=ZIp l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 770 0 1 {name=l193 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3580 800 0 0 {name=l194 sig_type=std_logic lab=z}
C {lab_pin.sym} 3620 830 0 1 {name=l195 sig_type=std_logic lab=zb}
C {lab_pin.sym} 3620 800 0 1 {name=l196 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 1000 0 0 {name=ZIn l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 970 0 1 {name=l197 sig_type=std_logic lab=zb}
C {lab_pin.sym} 3580 1000 0 0 {name=l198 sig_type=std_logic lab=z}
C {lab_pin.sym} 3620 1030 0 1 {name=l199 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3620 1000 0 1 {name=l200 sig_type=std_logic lab=vss}
T {ZIp/ZIn 4u/2u: zb = not z, drives the other half of the drivers' enable gates (~25 fF)} 3580 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 1200 0 0 {name=Tap1 l=0.13u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 1170 0 1 {name=l201 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3980 1200 0 0 {name=l202 sig_type=std_logic lab=zb}
C {lab_pin.sym} 4020 1230 0 1 {name=l203 sig_type=std_logic lab=tap}
C {lab_pin.sym} 4020 1200 0 1 {name=l204 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 1400 0 0 {name=Tap2 l=0.13u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 1370 0 1 {name=l205 sig_type=std_logic lab=tap}
C {lab_pin.sym} 3980 1400 0 0 {name=l206 sig_type=std_logic lab=in}
C {lab_pin.sym} 4020 1430 0 1 {name=l207 sig_type=std_logic lab=op}
C {lab_pin.sym} 4020 1400 0 1 {name=l208 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 1600 0 0 {name=Tan2 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 1570 0 1 {name=l209 sig_type=std_logic lab=op}
C {lab_pin.sym} 3980 1600 0 0 {name=l210 sig_type=std_logic lab=in}
C {lab_pin.sym} 4020 1630 0 1 {name=l211 sig_type=std_logic lab=tan}
C {lab_pin.sym} 4020 1600 0 1 {name=l212 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 1800 0 0 {name=Tan1 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 1770 0 1 {name=l213 sig_type=std_logic lab=tan}
C {lab_pin.sym} 3980 1800 0 0 {name=l214 sig_type=std_logic lab=z}
C {lab_pin.sym} 4020 1830 0 1 {name=l215 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4020 1800 0 1 {name=l216 sig_type=std_logic lab=vss}
T {Driver a (Tap1/Tap2 12u, Tan2/Tan1 6u, stacks of two, as a 3u/6u inverter): op = not(in) when z (d = 0, the bypass: one gate from the lbuf). Drives the injector's 18u gates (~30 fF) plus 20 fF of wire. Twice this width was not used: it puts ~50 fF on lbuf's outputs} 3980 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 1200 0 0 {name=Tbp1 l=0.13u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4420 1170 0 1 {name=l217 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4380 1200 0 0 {name=l218 sig_type=std_logic lab=z}
C {lab_pin.sym} 4420 1230 0 1 {name=l219 sig_type=std_logic lab=tbp}
C {lab_pin.sym} 4420 1200 0 1 {name=l220 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 1400 0 0 {name=Tbp2 l=0.13u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4420 1370 0 1 {name=l221 sig_type=std_logic lab=tbp}
C {lab_pin.sym} 4380 1400 0 0 {name=l222 sig_type=std_logic lab=lb}
C {lab_pin.sym} 4420 1430 0 1 {name=l223 sig_type=std_logic lab=op}
C {lab_pin.sym} 4420 1400 0 1 {name=l224 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 1600 0 0 {name=Tbn2 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4420 1570 0 1 {name=l225 sig_type=std_logic lab=op}
C {lab_pin.sym} 4380 1600 0 0 {name=l226 sig_type=std_logic lab=lb}
C {lab_pin.sym} 4420 1630 0 1 {name=l227 sig_type=std_logic lab=tbn}
C {lab_pin.sym} 4420 1600 0 1 {name=l228 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 1800 0 0 {name=Tbn1 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4420 1770 0 1 {name=l229 sig_type=std_logic lab=tbn}
C {lab_pin.sym} 4380 1800 0 0 {name=l230 sig_type=std_logic lab=zb}
C {lab_pin.sym} 4420 1830 0 1 {name=l231 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4420 1800 0 1 {name=l232 sig_type=std_logic lab=vss}
T {Driver b (as a): op = not(lb) when zb (d >= 1)} 4380 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 1200 0 0 {name=Tcp1 l=0.13u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4820 1170 0 1 {name=l233 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4780 1200 0 0 {name=l234 sig_type=std_logic lab=zb}
C {lab_pin.sym} 4820 1230 0 1 {name=l235 sig_type=std_logic lab=tcp}
C {lab_pin.sym} 4820 1200 0 1 {name=l236 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 1400 0 0 {name=Tcp2 l=0.13u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4820 1370 0 1 {name=l237 sig_type=std_logic lab=tcp}
C {lab_pin.sym} 4780 1400 0 0 {name=l238 sig_type=std_logic lab=ip}
C {lab_pin.sym} 4820 1430 0 1 {name=l239 sig_type=std_logic lab=on}
C {lab_pin.sym} 4820 1400 0 1 {name=l240 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 1600 0 0 {name=Tcn2 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 1570 0 1 {name=l241 sig_type=std_logic lab=on}
C {lab_pin.sym} 4780 1600 0 0 {name=l242 sig_type=std_logic lab=ip}
C {lab_pin.sym} 4820 1630 0 1 {name=l243 sig_type=std_logic lab=tcn}
C {lab_pin.sym} 4820 1600 0 1 {name=l244 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 1800 0 0 {name=Tcn1 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 1770 0 1 {name=l245 sig_type=std_logic lab=tcn}
C {lab_pin.sym} 4780 1800 0 0 {name=l246 sig_type=std_logic lab=z}
C {lab_pin.sym} 4820 1830 0 1 {name=l247 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4820 1800 0 1 {name=l248 sig_type=std_logic lab=vss}
T {Driver c (as a): on = not(ip) when z} 4780 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5200 1200 0 0 {name=Tdp1 l=0.13u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5220 1170 0 1 {name=l249 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5180 1200 0 0 {name=l250 sig_type=std_logic lab=z}
C {lab_pin.sym} 5220 1230 0 1 {name=l251 sig_type=std_logic lab=tdp}
C {lab_pin.sym} 5220 1200 0 1 {name=l252 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 5200 1400 0 0 {name=Tdp2 l=0.13u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5220 1370 0 1 {name=l253 sig_type=std_logic lab=tdp}
C {lab_pin.sym} 5180 1400 0 0 {name=l254 sig_type=std_logic lab=lt}
C {lab_pin.sym} 5220 1430 0 1 {name=l255 sig_type=std_logic lab=on}
C {lab_pin.sym} 5220 1400 0 1 {name=l256 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 5200 1600 0 0 {name=Tdn2 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5220 1570 0 1 {name=l257 sig_type=std_logic lab=on}
C {lab_pin.sym} 5180 1600 0 0 {name=l258 sig_type=std_logic lab=lt}
C {lab_pin.sym} 5220 1630 0 1 {name=l259 sig_type=std_logic lab=tdn}
C {lab_pin.sym} 5220 1600 0 1 {name=l260 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 5200 1800 0 0 {name=Tdn1 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5220 1770 0 1 {name=l261 sig_type=std_logic lab=tdn}
C {lab_pin.sym} 5180 1800 0 0 {name=l262 sig_type=std_logic lab=zb}
C {lab_pin.sym} 5220 1830 0 1 {name=l263 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5220 1800 0 1 {name=l264 sig_type=std_logic lab=vss}
T {Driver d (as a): on = not(lt) when zb} 5180 1960 0 0 0.2 0.2 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=ip}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=in}
C {iopin.sym} -400 -260 0 0 {name=p3 lab=op}
C {iopin.sym} -400 -240 0 0 {name=p4 lab=on}
C {iopin.sym} -400 -220 0 0 {name=p5 lab=d4}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=d3}
C {iopin.sym} -400 -180 0 0 {name=p7 lab=d2}
C {iopin.sym} -400 -160 0 0 {name=p8 lab=d1}
C {iopin.sym} -400 -140 0 0 {name=p9 lab=d0}
C {iopin.sym} -400 -120 0 0 {name=p10 lab=ibias}
C {iopin.sym} -400 -100 0 0 {name=p11 lab=en}
C {iopin.sym} -400 -80 0 0 {name=p12 lab=vdd}
C {iopin.sym} -400 -60 0 0 {name=p13 lab=vss}
