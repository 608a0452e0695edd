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
T {M1: input pair, gates on the tank (its common mode vdd biases the pair, no coupling cap): ~3 fF on each tank node; 0.6 V peak differential switches it fully} 60 -20 0 0 0.2 0.2 {}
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
T {M3: tail ~1.4 mA, gate at en (the cell has no bias pin), so it is also the enable} 1260 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 0 0 0 {name=R1 w=1u l=3u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1800 30 0 1 {name=l14 sig_type=std_logic lab=xn}
T {R1: load ~0.75 kOhm: ~1 V swing below vdd, centred near the inverter threshold; RC ~12 ps with the output inverter's gate} 1860 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 0 0 0 {name=R2 w=1u l=3u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 2400 -30 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2400 30 0 1 {name=l16 sig_type=std_logic lab=xp}
T {R2: as R1} 2460 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 0 0 0 {name=M4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 1 {name=l17 sig_type=std_logic lab=op}
C {lab_pin.sym} 2980 0 0 0 {name=l18 sig_type=std_logic lab=xn}
C {lab_pin.sym} 3020 30 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3020 0 0 1 {name=l20 sig_type=std_logic lab=vss}
T {M4: output inverter: drives 20 fF wire + dly input + div2 clock (~35 fF); tp -> xn (inverted) -> op, so op is in phase with tp} 3060 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=M5 l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 300 0 0 {name=l22 sig_type=std_logic lab=xn}
C {lab_pin.sym} 20 330 0 1 {name=l23 sig_type=std_logic lab=op}
C {lab_pin.sym} 20 300 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {M5: output inverter PMOS, 2.5x NMOS: threshold ~0.63 V, the CML swing centre; 10u so op reaches ~1.05 V in the loop (7u left dly static)} 60 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=M6 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l25 sig_type=std_logic lab=on}
C {lab_pin.sym} 580 300 0 0 {name=l26 sig_type=std_logic lab=xp}
C {lab_pin.sym} 620 330 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 300 0 1 {name=l28 sig_type=std_logic lab=vss}
T {M6: as M4, tn side} 660 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=M7 l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 300 0 0 {name=l30 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1220 330 0 1 {name=l31 sig_type=std_logic lab=on}
C {lab_pin.sym} 1220 300 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {M7: as M5} 1260 280 0 0 0.2 0.2 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=tp}
C {iopin.sym} -400 20 0 0 {name=p2 lab=tn}
C {iopin.sym} -400 40 0 0 {name=p3 lab=op}
C {iopin.sym} -400 60 0 0 {name=p4 lab=on}
C {iopin.sym} -400 80 0 0 {name=p5 lab=en}
C {iopin.sym} -400 100 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 120 0 0 {name=p7 lab=vss}
T {lbuf: limiting buffer, tank to rail-to-rail differential: one NMOS CML stage on the tank, one inverter.} -400 180 0 0 0.25 0.25 {}
T {The tank's common mode (vdd) biases the pair directly, so no AC coupling is needed (a coupling cap plus a} -400 210 0 0 0.25 0.25 {}
T {self-biased inverter was tried first: 0.22 V at its input, ~55 ps a stage at tt).} -400 240 0 0 0.25 0.25 {}
T {en low: tail off, xp/xn at vdd, op/on low, no static current.} -400 270 0 0 0.25 0.25 {}
