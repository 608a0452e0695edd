v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M3 l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -200 0 0 {name=l2 sig_type=std_logic lab=pb}
C {lab_pin.sym} 20 -170 0 1 {name=l3 sig_type=std_logic lab=nb}
C {lab_pin.sym} 20 -200 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {M3: mirror of M4 into M1, W/L 16 gives Vsg ~0.63 V at 50 uA, L=1u for output resistance} 40 -220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=M4 l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -230 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 -200 0 0 {name=l6 sig_type=std_logic lab=pb}
C {lab_pin.sym} 320 -170 0 1 {name=l7 sig_type=std_logic lab=pb}
C {lab_pin.sym} 320 -200 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {M4: diode of the beta multiplier, sets pb for every output} 340 -220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M1 l=1u w=7u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l9 sig_type=std_logic lab=nb}
C {lab_pin.sym} -20 100 0 0 {name=l10 sig_type=std_logic lab=nb}
C {lab_pin.sym} 20 130 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 100 0 1 {name=l12 sig_type=std_logic lab=vss}
T {M1: reference diode, W/L 7 gives Vov ~0.2 V at 50 uA, gm/Id ~10, L=1u for matching} 40 80 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=M2 l=1u w=7u ng=2 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 1 {name=l13 sig_type=std_logic lab=pb}
C {lab_pin.sym} 280 100 0 0 {name=l14 sig_type=std_logic lab=nb}
C {lab_pin.sym} 320 130 0 1 {name=l15 sig_type=std_logic lab=ns}
C {lab_pin.sym} 320 100 0 1 {name=l16 sig_type=std_logic lab=vss}
T {M2: K=4 copies of M1: square law gives gm of M1 = 2(1-1/sqrt K)/R = 1/R} 340 80 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 300 400 0 0 {name=R1 w=1u l=8.2u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 300 370 0 0 {name=l17 sig_type=std_logic lab=ns}
C {lab_pin.sym} 300 430 0 1 {name=l18 sig_type=std_logic lab=vss}
T {R1: 2.18 kOhm rppd sets 50 uA at tt and gm of M1 = 1/R = 0.46 mS, same resistor type as the filter R} 340 380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -200 0 0 {name=MO1 l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -230 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 -200 0 0 {name=l20 sig_type=std_logic lab=pb}
C {lab_pin.sym} 720 -170 0 1 {name=l21 sig_type=std_logic lab=ibias_osc}
C {lab_pin.sym} 720 -200 0 1 {name=l22 sig_type=std_logic lab=vdd}
T {MO1: output 1:1 of M4, 50 uA to osc_core} 740 -220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -200 0 0 {name=MO2 l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 -200 0 0 {name=l24 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1020 -170 0 1 {name=l25 sig_type=std_logic lab=ibias_dly}
C {lab_pin.sym} 1020 -200 0 1 {name=l26 sig_type=std_logic lab=vdd}
T {MO2: output 1:1 of M4, 50 uA to dly} 1040 -220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -200 0 0 {name=MO3 l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -230 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 -200 0 0 {name=l28 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1320 -170 0 1 {name=l29 sig_type=std_logic lab=ibias_inj}
C {lab_pin.sym} 1320 -200 0 1 {name=l30 sig_type=std_logic lab=vdd}
T {MO3: output 1:1 of M4, 50 uA to inj} 1340 -220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -200 0 0 {name=MO4 l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -230 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 -200 0 0 {name=l32 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1620 -170 0 1 {name=l33 sig_type=std_logic lab=ibias_sspd}
C {lab_pin.sym} 1620 -200 0 1 {name=l34 sig_type=std_logic lab=vdd}
T {MO4: output 1:1 of M4, 50 uA to sspd} 1640 -220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 -200 0 0 {name=MS1 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -480 -230 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -520 -200 0 0 {name=l36 sig_type=std_logic lab=enb}
C {lab_pin.sym} -480 -170 0 1 {name=l37 sig_type=std_logic lab=x}
C {lab_pin.sym} -480 -200 0 1 {name=l38 sig_type=std_logic lab=vdd}
T {MS1: start-up: weak pull-up of x, below 1 uA, long L} -460 -220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 100 0 0 {name=MS2 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -480 70 0 1 {name=l39 sig_type=std_logic lab=x}
C {lab_pin.sym} -520 100 0 0 {name=l40 sig_type=std_logic lab=nb}
C {lab_pin.sym} -480 130 0 1 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} -480 100 0 1 {name=l42 sig_type=std_logic lab=vss}
T {MS2: start-up: pulls x low once nb is up, so MS3 turns off when running} -460 80 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -500 0 0 {name=MS3 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -530 0 1 {name=l43 sig_type=std_logic lab=pb}
C {lab_pin.sym} -320 -500 0 0 {name=l44 sig_type=std_logic lab=x}
C {lab_pin.sym} -280 -470 0 1 {name=l45 sig_type=std_logic lab=nb}
C {lab_pin.sym} -280 -500 0 1 {name=l46 sig_type=std_logic lab=vss}
T {MS3: start-up kick: draws current from pb into nb while the core is off} -260 -520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 100 0 0 {name=MS4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -780 70 0 1 {name=l47 sig_type=std_logic lab=x}
C {lab_pin.sym} -820 100 0 0 {name=l48 sig_type=std_logic lab=enb}
C {lab_pin.sym} -780 130 0 1 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} -780 100 0 1 {name=l50 sig_type=std_logic lab=vss}
T {MS4: disabled: holds x low, no kick} -760 80 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -500 0 0 {name=ME1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -530 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 -500 0 0 {name=l52 sig_type=std_logic lab=en}
C {lab_pin.sym} 720 -470 0 1 {name=l53 sig_type=std_logic lab=pb}
C {lab_pin.sym} 720 -500 0 1 {name=l54 sig_type=std_logic lab=vdd}
T {ME1: disabled: pb to vdd, every PMOS off, zero output current} 740 -520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=ME2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l55 sig_type=std_logic lab=nb}
C {lab_pin.sym} -20 400 0 0 {name=l56 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 430 0 1 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l58 sig_type=std_logic lab=vss}
T {ME2: disabled: nb to vss, core off} 40 380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 -500 0 0 {name=MI1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -780 -530 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -820 -500 0 0 {name=l60 sig_type=std_logic lab=en}
C {lab_pin.sym} -780 -470 0 1 {name=l61 sig_type=std_logic lab=enb}
C {lab_pin.sym} -780 -500 0 1 {name=l62 sig_type=std_logic lab=vdd}
T {MI1: enable inverter, small, static} -760 -520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 -200 0 0 {name=MI2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -780 -230 0 1 {name=l63 sig_type=std_logic lab=enb}
C {lab_pin.sym} -820 -200 0 0 {name=l64 sig_type=std_logic lab=en}
C {lab_pin.sym} -780 -170 0 1 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} -780 -200 0 1 {name=l66 sig_type=std_logic lab=vss}
T {MI2: enable inverter, small, static} -760 -220 0 0 0.15 0.15 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=ibias_osc}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=ibias_dly}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=ibias_inj}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=ibias_sspd}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=en}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -280 0 0 {name=p7 lab=vss}
