v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=Ca0 w=6.2u l=6.2u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=tp}
C {lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=na0}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=Cb0 w=6.2u l=6.2u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 200 -30 0 1 {name=l3 sig_type=std_logic lab=tn}
C {lab_pin.sym} 200 30 0 1 {name=l4 sig_type=std_logic lab=nb0}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=Ms0 l=0.13u w=30u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 sig_type=std_logic lab=na0}
C {lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=b0}
C {lab_pin.sym} 420 30 0 1 {name=l7 sig_type=std_logic lab=nb0}
C {lab_pin.sym} 420 0 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=Ra0 w=0.5u l=80u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 600 -30 0 1 {name=l9 sig_type=std_logic lab=na0}
C {lab_pin.sym} 600 30 0 1 {name=l10 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=Rb0 w=0.5u l=80u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l11 sig_type=std_logic lab=nb0}
C {lab_pin.sym} 800 30 0 1 {name=l12 sig_type=std_logic lab=vss}
T {bit 0: m=1 unit cells, every device of the unit scaled together} 900 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=Ca1 w=6.2u l=6.2u m=2 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 170 0 1 {name=l13 sig_type=std_logic lab=tp}
C {lab_pin.sym} 0 230 0 1 {name=l14 sig_type=std_logic lab=na1}
C {sg13g2_pr/cap_cmim.sym} 200 200 0 0 {name=Cb1 w=6.2u l=6.2u m=2 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 200 170 0 1 {name=l15 sig_type=std_logic lab=tn}
C {lab_pin.sym} 200 230 0 1 {name=l16 sig_type=std_logic lab=nb1}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=Ms1 l=0.13u w=30u ng=15 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l17 sig_type=std_logic lab=na1}
C {lab_pin.sym} 380 200 0 0 {name=l18 sig_type=std_logic lab=b1}
C {lab_pin.sym} 420 230 0 1 {name=l19 sig_type=std_logic lab=nb1}
C {lab_pin.sym} 420 200 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 600 200 0 0 {name=Ra1 w=0.5u l=80u m=2 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 600 170 0 1 {name=l21 sig_type=std_logic lab=na1}
C {lab_pin.sym} 600 230 0 1 {name=l22 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 800 200 0 0 {name=Rb1 w=0.5u l=80u m=2 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 800 170 0 1 {name=l23 sig_type=std_logic lab=nb1}
C {lab_pin.sym} 800 230 0 1 {name=l24 sig_type=std_logic lab=vss}
T {bit 1: m=2 unit cells, every device of the unit scaled together} 900 160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=Ca2 w=6.2u l=6.2u m=4 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 370 0 1 {name=l25 sig_type=std_logic lab=tp}
C {lab_pin.sym} 0 430 0 1 {name=l26 sig_type=std_logic lab=na2}
C {sg13g2_pr/cap_cmim.sym} 200 400 0 0 {name=Cb2 w=6.2u l=6.2u m=4 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 200 370 0 1 {name=l27 sig_type=std_logic lab=tn}
C {lab_pin.sym} 200 430 0 1 {name=l28 sig_type=std_logic lab=nb2}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=Ms2 l=0.13u w=30u ng=15 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l29 sig_type=std_logic lab=na2}
C {lab_pin.sym} 380 400 0 0 {name=l30 sig_type=std_logic lab=b2}
C {lab_pin.sym} 420 430 0 1 {name=l31 sig_type=std_logic lab=nb2}
C {lab_pin.sym} 420 400 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 600 400 0 0 {name=Ra2 w=0.5u l=80u m=4 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 600 370 0 1 {name=l33 sig_type=std_logic lab=na2}
C {lab_pin.sym} 600 430 0 1 {name=l34 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 800 400 0 0 {name=Rb2 w=0.5u l=80u m=4 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 800 370 0 1 {name=l35 sig_type=std_logic lab=nb2}
C {lab_pin.sym} 800 430 0 1 {name=l36 sig_type=std_logic lab=vss}
T {bit 2: m=4 unit cells, every device of the unit scaled together} 900 360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=Ca3 w=6.2u l=6.2u m=8 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 570 0 1 {name=l37 sig_type=std_logic lab=tp}
C {lab_pin.sym} 0 630 0 1 {name=l38 sig_type=std_logic lab=na3}
C {sg13g2_pr/cap_cmim.sym} 200 600 0 0 {name=Cb3 w=6.2u l=6.2u m=8 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 200 570 0 1 {name=l39 sig_type=std_logic lab=tn}
C {lab_pin.sym} 200 630 0 1 {name=l40 sig_type=std_logic lab=nb3}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=Ms3 l=0.13u w=30u ng=15 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l41 sig_type=std_logic lab=na3}
C {lab_pin.sym} 380 600 0 0 {name=l42 sig_type=std_logic lab=b3}
C {lab_pin.sym} 420 630 0 1 {name=l43 sig_type=std_logic lab=nb3}
C {lab_pin.sym} 420 600 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 600 600 0 0 {name=Ra3 w=0.5u l=80u m=8 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 600 570 0 1 {name=l45 sig_type=std_logic lab=na3}
C {lab_pin.sym} 600 630 0 1 {name=l46 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 800 600 0 0 {name=Rb3 w=0.5u l=80u m=8 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 800 570 0 1 {name=l47 sig_type=std_logic lab=nb3}
C {lab_pin.sym} 800 630 0 1 {name=l48 sig_type=std_logic lab=vss}
T {bit 3: m=8 unit cells, every device of the unit scaled together} 900 560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 800 0 0 {name=Ca4 w=6.2u l=6.2u m=16 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 770 0 1 {name=l49 sig_type=std_logic lab=tp}
C {lab_pin.sym} 0 830 0 1 {name=l50 sig_type=std_logic lab=na4}
C {sg13g2_pr/cap_cmim.sym} 200 800 0 0 {name=Cb4 w=6.2u l=6.2u m=16 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 200 770 0 1 {name=l51 sig_type=std_logic lab=tn}
C {lab_pin.sym} 200 830 0 1 {name=l52 sig_type=std_logic lab=nb4}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 800 0 0 {name=Ms4 l=0.13u w=30u ng=15 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 770 0 1 {name=l53 sig_type=std_logic lab=na4}
C {lab_pin.sym} 380 800 0 0 {name=l54 sig_type=std_logic lab=b4}
C {lab_pin.sym} 420 830 0 1 {name=l55 sig_type=std_logic lab=nb4}
C {lab_pin.sym} 420 800 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 600 800 0 0 {name=Ra4 w=0.5u l=80u m=16 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 600 770 0 1 {name=l57 sig_type=std_logic lab=na4}
C {lab_pin.sym} 600 830 0 1 {name=l58 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 800 800 0 0 {name=Rb4 w=0.5u l=80u m=16 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 800 770 0 1 {name=l59 sig_type=std_logic lab=nb4}
C {lab_pin.sym} 800 830 0 1 {name=l60 sig_type=std_logic lab=vss}
T {bit 4: m=16 unit cells, every device of the unit scaled together} 900 760 0 0 0.2 0.2 {}
T {Ca, Cb 6.2u x 6.2u (58.7 fF): bottom plate (MINUS) on the switch node at both sides, so the} 900 20 0 0 0.2 0.2 {}
T {plate's parasitic is in series with the MIM when off and at the virtual ground when on, and tp, tn stay alike.} 900 40 0 0 0.2 0.2 {}
T {Unit step 20.9 fF diff. at tt (29.4 on, 8.5 off): 31 steps span the corners' spread of the band plus a step of margin.} 900 60 0 0 0.2 0.2 {}
T {Ms w=30u ng=15 l=0.13u: ~24 ohm on, branch Q ~70 at 3.2 GHz. Code 31 at slow loads the tank with 0.38 mS (24u: 0.47).} 900 220 0 0 0.2 0.2 {}
T {Off it leaves 8.5 fF a unit (junctions, overlap and the resistors, in series with the MIMs).} 900 240 0 0 0.2 0.2 {}
T {Ra, Rb rppd w=0.5u l=80u (~42 kohm), m scaled with the bit: they hold the switch nodes at vss.} 900 420 0 0 0.2 0.2 {}
T {The switch's channel charge kicks those nodes by ~0.2 V at every code change. One bias resistor per bit} 900 440 0 0 0.2 0.2 {}
T {gave bit 4 a 50 ns recovery and steps of 9.5 to 23 MHz. Scaled, every bit settles with 3.2 ns (10 cycles).} 900 460 0 0 0.2 0.2 {}
T {Shorter costs Q at code 0, where the off units load the tank through them (0.2 mS diff. here).} 900 480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1100 0 0 {name=Cf w=14.92u l=14.92u m=4 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 1070 0 1 {name=l61 sig_type=std_logic lab=tp}
C {lab_pin.sym} 0 1130 0 1 {name=l62 sig_type=std_logic lab=tn}
T {Cf 4 x 14.92u x 14.92u (~1.34 pF diff.): fixed MIM, sets the band's centre (see the budget below).} 60 1060 0 0 0.2 0.2 {}
T {Code: b = sum bk*2^k, code up = more C = frequency down.} -400 1200 0 0 0.2 0.2 {}
T {Tank capacitance, differential, tt (a node-to-vss C counts half): Cf ~1.34 pF, off units 31 x 8.5 fF,} -400 1220 0 0 0.2 0.2 {}
T {coil arms 15 fF, wires 25 fF, pair ~65 fF, clamp ~33 fF, the other cells the rest, +20.9 fF a code.} -400 1240 0 0 0.2 0.2 {}
T {Centre: set by Cf so that f_high at slow and f_low at fast keep about equal margins beyond one step.} -400 1260 0 0 0.2 0.2 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=tp}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=tn}
C {iopin.sym} -400 -260 0 0 {name=p3 lab=b4}
C {iopin.sym} -400 -240 0 0 {name=p4 lab=b3}
C {iopin.sym} -400 -220 0 0 {name=p5 lab=b2}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=b1}
C {iopin.sym} -400 -180 0 0 {name=p7 lab=b0}
C {iopin.sym} -400 -160 0 0 {name=p8 lab=vss}
