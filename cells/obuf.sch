v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=Cp w=6u l=6u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=tp}
C {lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=a}
T {Cp: AC coupling ~58 fF, several times the input stage gate, so a keeps ~90% of the tank swing} 40 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=Rp w=0.5u l=20u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l3 sig_type=std_logic lab=a}
C {lab_pin.sym} 300 30 0 1 {name=l4 sig_type=std_logic lab=s1}
T {Rp: self-bias 10.3 kOhm: a sits at the trip point of P1/N1, high-pass corner ~270 MHz} 340 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -400 0 0 {name=E1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -430 0 1 {name=l5 sig_type=std_logic lab=a}
C {lab_pin.sym} 280 -400 0 0 {name=l6 sig_type=std_logic lab=enb}
C {lab_pin.sym} 320 -370 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 -400 0 1 {name=l8 sig_type=std_logic lab=vss}
T {E1: disabled: a to vss. With H1 off s1 goes low, so clk_out is low and no current flows} 340 -420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 0 {name=H1 l=0.13u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -330 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 -300 0 0 {name=l10 sig_type=std_logic lab=enb}
C {lab_pin.sym} 620 -270 0 1 {name=l11 sig_type=std_logic lab=h}
C {lab_pin.sym} 620 -300 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {H1: enable header of the input stage, 12u keeps its drop small, P1 5u restores duty 50 %} 640 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -400 0 0 {name=I1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -430 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -420 -400 0 0 {name=l14 sig_type=std_logic lab=en}
C {lab_pin.sym} -380 -370 0 1 {name=l15 sig_type=std_logic lab=enb}
C {lab_pin.sym} -380 -400 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {I1: enable inverter, small} -360 -420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -100 0 0 {name=I2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -130 0 1 {name=l17 sig_type=std_logic lab=enb}
C {lab_pin.sym} -420 -100 0 0 {name=l18 sig_type=std_logic lab=en}
C {lab_pin.sym} -380 -70 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} -380 -100 0 1 {name=l20 sig_type=std_logic lab=vss}
T {I2: enable inverter, small} -360 -120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=P1 l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l21 sig_type=std_logic lab=h}
C {lab_pin.sym} 580 0 0 0 {name=l22 sig_type=std_logic lab=a}
C {lab_pin.sym} 620 30 0 1 {name=l23 sig_type=std_logic lab=s1}
C {lab_pin.sym} 620 0 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {P1: self-biased input stage: gain ~2 at 3.2 GHz into P2/N2, 5u with header H1 sets duty 50 %} 640 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=N1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l25 sig_type=std_logic lab=s1}
C {lab_pin.sym} 580 300 0 0 {name=l26 sig_type=std_logic lab=a}
C {lab_pin.sym} 620 330 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 300 0 1 {name=l28 sig_type=std_logic lab=vss}
T {N1: self-biased input stage, see P1} 640 280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=P2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 0 0 0 {name=l30 sig_type=std_logic lab=s1}
C {lab_pin.sym} 920 30 0 1 {name=l31 sig_type=std_logic lab=s2}
C {lab_pin.sym} 920 0 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {P2: fan-out 1 from the input stage: restores the edges to rail} 940 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 300 0 0 {name=N2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 270 0 1 {name=l33 sig_type=std_logic lab=s2}
C {lab_pin.sym} 880 300 0 0 {name=l34 sig_type=std_logic lab=s1}
C {lab_pin.sym} 920 330 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 300 0 1 {name=l36 sig_type=std_logic lab=vss}
T {N2: see P2} 940 280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=P3 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l38 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1220 30 0 1 {name=l39 sig_type=std_logic lab=s3}
C {lab_pin.sym} 1220 0 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {P3: taper 1.5} 1240 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=N3 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l41 sig_type=std_logic lab=s3}
C {lab_pin.sym} 1180 300 0 0 {name=l42 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1220 330 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 300 0 1 {name=l44 sig_type=std_logic lab=vss}
T {N3: taper 1.5} 1240 280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=P4 l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 0 0 0 {name=l46 sig_type=std_logic lab=s3}
C {lab_pin.sym} 1520 30 0 1 {name=l47 sig_type=std_logic lab=s4}
C {lab_pin.sym} 1520 0 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {P4: taper 1.7} 1540 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 300 0 0 {name=N4 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 270 0 1 {name=l49 sig_type=std_logic lab=s4}
C {lab_pin.sym} 1480 300 0 0 {name=l50 sig_type=std_logic lab=s3}
C {lab_pin.sym} 1520 330 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 300 0 1 {name=l52 sig_type=std_logic lab=vss}
T {N4: taper 1.7} 1540 280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=P5 l=0.13u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 0 0 0 {name=l54 sig_type=std_logic lab=s4}
C {lab_pin.sym} 1820 30 0 1 {name=l55 sig_type=std_logic lab=clk_out}
C {lab_pin.sym} 1820 0 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {P5: driver: fan-out ~4 into 100 fF plus wire, P/N 2 balances rise and fall, duty 50 +- 1% over corners} 1840 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 300 0 0 {name=N5 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 270 0 1 {name=l57 sig_type=std_logic lab=clk_out}
C {lab_pin.sym} 1780 300 0 0 {name=l58 sig_type=std_logic lab=s4}
C {lab_pin.sym} 1820 330 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 300 0 1 {name=l60 sig_type=std_logic lab=vss}
T {N5: driver, see P5} 1840 280 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 700 0 0 {name=Cn w=6u l=6u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 670 0 0 {name=l61 sig_type=std_logic lab=tn}
C {lab_pin.sym} 0 730 0 1 {name=l62 sig_type=std_logic lab=an}
T {Cn: dummy path on tn: same coupling, input stage and load as on tp, so the tank load is symmetric} 40 680 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 300 700 0 0 {name=Rn w=0.5u l=20u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 300 670 0 0 {name=l63 sig_type=std_logic lab=an}
C {lab_pin.sym} 300 730 0 1 {name=l64 sig_type=std_logic lab=s1n}
T {Rn: as Rp} 340 680 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=E1d l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 1 {name=l65 sig_type=std_logic lab=an}
C {lab_pin.sym} 280 400 0 0 {name=l66 sig_type=std_logic lab=enb}
C {lab_pin.sym} 320 430 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 400 0 1 {name=l68 sig_type=std_logic lab=vss}
T {E1d: as E1} 340 380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 400 0 0 {name=H1d l=0.13u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 400 0 0 {name=l70 sig_type=std_logic lab=enb}
C {lab_pin.sym} 620 430 0 1 {name=l71 sig_type=std_logic lab=hn}
C {lab_pin.sym} 620 400 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {H1d: as H1} 640 380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 700 0 0 {name=P1d l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 670 0 1 {name=l73 sig_type=std_logic lab=hn}
C {lab_pin.sym} 580 700 0 0 {name=l74 sig_type=std_logic lab=an}
C {lab_pin.sym} 620 730 0 1 {name=l75 sig_type=std_logic lab=s1n}
C {lab_pin.sym} 620 700 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {P1d: as P1} 640 680 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1000 0 0 {name=N1d l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 970 0 1 {name=l77 sig_type=std_logic lab=s1n}
C {lab_pin.sym} 580 1000 0 0 {name=l78 sig_type=std_logic lab=an}
C {lab_pin.sym} 620 1030 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 1000 0 1 {name=l80 sig_type=std_logic lab=vss}
T {N1d: as N1} 640 980 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 700 0 0 {name=P2d l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 670 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 700 0 0 {name=l82 sig_type=std_logic lab=s1n}
C {lab_pin.sym} 920 730 0 1 {name=l83 sig_type=std_logic lab=s2n}
C {lab_pin.sym} 920 700 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {P2d: as P2: gives the dummy input stage the same load as on tp} 940 680 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1000 0 0 {name=N2d l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 970 0 1 {name=l85 sig_type=std_logic lab=s2n}
C {lab_pin.sym} 880 1000 0 0 {name=l86 sig_type=std_logic lab=s1n}
C {lab_pin.sym} 920 1030 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 1000 0 1 {name=l88 sig_type=std_logic lab=vss}
T {N2d: as N2} 940 980 0 0 0.15 0.15 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=tp}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=tn}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=clk_out}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=en}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=vss}
