v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=Ca0 w=5.8u l=5.8u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=tp}
C {lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=na0}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=Cb0 w=5.8u l=5.8u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 200 -30 0 1 {name=l3 sig_type=std_logic lab=nb0}
C {lab_pin.sym} 200 30 0 1 {name=l4 sig_type=std_logic lab=tn}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=Ms0 l=0.13u w=22u ng=11 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 sig_type=std_logic lab=na0}
C {lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=b0}
C {lab_pin.sym} 420 30 0 1 {name=l7 sig_type=std_logic lab=nb0}
C {lab_pin.sym} 420 0 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=Ra0 w=0.5u l=100u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 600 -30 0 1 {name=l9 sig_type=std_logic lab=na0}
C {lab_pin.sym} 600 30 0 1 {name=l10 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=Rb0 w=0.5u l=100u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l11 sig_type=std_logic lab=nb0}
C {lab_pin.sym} 800 30 0 1 {name=l12 sig_type=std_logic lab=vss}
T {bit 0: weight 1 = m=1 of the unit cell (MIMs, switch); pull-downs not scaled} 900 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=Ca1 w=5.8u l=5.8u m=2 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 170 0 1 {name=l13 sig_type=std_logic lab=tp}
C {lab_pin.sym} 0 230 0 1 {name=l14 sig_type=std_logic lab=na1}
C {sg13g2_pr/cap_cmim.sym} 200 200 0 0 {name=Cb1 w=5.8u l=5.8u m=2 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 200 170 0 1 {name=l15 sig_type=std_logic lab=nb1}
C {lab_pin.sym} 200 230 0 1 {name=l16 sig_type=std_logic lab=tn}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=Ms1 l=0.13u w=22u ng=11 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l17 sig_type=std_logic lab=na1}
C {lab_pin.sym} 380 200 0 0 {name=l18 sig_type=std_logic lab=b1}
C {lab_pin.sym} 420 230 0 1 {name=l19 sig_type=std_logic lab=nb1}
C {lab_pin.sym} 420 200 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 600 200 0 0 {name=Ra1 w=0.5u l=100u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 600 170 0 1 {name=l21 sig_type=std_logic lab=na1}
C {lab_pin.sym} 600 230 0 1 {name=l22 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 800 200 0 0 {name=Rb1 w=0.5u l=100u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 800 170 0 1 {name=l23 sig_type=std_logic lab=nb1}
C {lab_pin.sym} 800 230 0 1 {name=l24 sig_type=std_logic lab=vss}
T {bit 1: weight 2 = m=2 of the unit cell (MIMs, switch); pull-downs not scaled} 900 160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=Ca2 w=5.8u l=5.8u m=4 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 370 0 1 {name=l25 sig_type=std_logic lab=tp}
C {lab_pin.sym} 0 430 0 1 {name=l26 sig_type=std_logic lab=na2}
C {sg13g2_pr/cap_cmim.sym} 200 400 0 0 {name=Cb2 w=5.8u l=5.8u m=4 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 200 370 0 1 {name=l27 sig_type=std_logic lab=nb2}
C {lab_pin.sym} 200 430 0 1 {name=l28 sig_type=std_logic lab=tn}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=Ms2 l=0.13u w=22u ng=11 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l29 sig_type=std_logic lab=na2}
C {lab_pin.sym} 380 400 0 0 {name=l30 sig_type=std_logic lab=b2}
C {lab_pin.sym} 420 430 0 1 {name=l31 sig_type=std_logic lab=nb2}
C {lab_pin.sym} 420 400 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 600 400 0 0 {name=Ra2 w=0.5u l=100u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 600 370 0 1 {name=l33 sig_type=std_logic lab=na2}
C {lab_pin.sym} 600 430 0 1 {name=l34 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 800 400 0 0 {name=Rb2 w=0.5u l=100u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 800 370 0 1 {name=l35 sig_type=std_logic lab=nb2}
C {lab_pin.sym} 800 430 0 1 {name=l36 sig_type=std_logic lab=vss}
T {bit 2: weight 4 = m=4 of the unit cell (MIMs, switch); pull-downs not scaled} 900 360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=Ca3 w=5.8u l=5.8u m=8 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 570 0 1 {name=l37 sig_type=std_logic lab=tp}
C {lab_pin.sym} 0 630 0 1 {name=l38 sig_type=std_logic lab=na3}
C {sg13g2_pr/cap_cmim.sym} 200 600 0 0 {name=Cb3 w=5.8u l=5.8u m=8 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 200 570 0 1 {name=l39 sig_type=std_logic lab=nb3}
C {lab_pin.sym} 200 630 0 1 {name=l40 sig_type=std_logic lab=tn}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=Ms3 l=0.13u w=22u ng=11 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l41 sig_type=std_logic lab=na3}
C {lab_pin.sym} 380 600 0 0 {name=l42 sig_type=std_logic lab=b3}
C {lab_pin.sym} 420 630 0 1 {name=l43 sig_type=std_logic lab=nb3}
C {lab_pin.sym} 420 600 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 600 600 0 0 {name=Ra3 w=0.5u l=100u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 600 570 0 1 {name=l45 sig_type=std_logic lab=na3}
C {lab_pin.sym} 600 630 0 1 {name=l46 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 800 600 0 0 {name=Rb3 w=0.5u l=100u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 800 570 0 1 {name=l47 sig_type=std_logic lab=nb3}
C {lab_pin.sym} 800 630 0 1 {name=l48 sig_type=std_logic lab=vss}
T {bit 3: weight 8 = m=8 of the unit cell (MIMs, switch); pull-downs not scaled} 900 560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 800 0 0 {name=Ca4 w=5.8u l=5.8u m=16 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 770 0 1 {name=l49 sig_type=std_logic lab=tp}
C {lab_pin.sym} 0 830 0 1 {name=l50 sig_type=std_logic lab=na4}
C {sg13g2_pr/cap_cmim.sym} 200 800 0 0 {name=Cb4 w=5.8u l=5.8u m=16 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 200 770 0 1 {name=l51 sig_type=std_logic lab=nb4}
C {lab_pin.sym} 200 830 0 1 {name=l52 sig_type=std_logic lab=tn}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 800 0 0 {name=Ms4 l=0.13u w=22u ng=11 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 770 0 1 {name=l53 sig_type=std_logic lab=na4}
C {lab_pin.sym} 380 800 0 0 {name=l54 sig_type=std_logic lab=b4}
C {lab_pin.sym} 420 830 0 1 {name=l55 sig_type=std_logic lab=nb4}
C {lab_pin.sym} 420 800 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 600 800 0 0 {name=Ra4 w=0.5u l=100u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 600 770 0 1 {name=l57 sig_type=std_logic lab=na4}
C {lab_pin.sym} 600 830 0 1 {name=l58 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 800 800 0 0 {name=Rb4 w=0.5u l=100u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 800 770 0 1 {name=l59 sig_type=std_logic lab=nb4}
C {lab_pin.sym} 800 830 0 1 {name=l60 sig_type=std_logic lab=vss}
T {bit 4: weight 16 = m=16 of the unit cell (MIMs, switch); pull-downs not scaled} 900 760 0 0 0.2 0.2 {}
T {Unit cell (bit 0): tp - Ca (5.8u x 5.8u, 51.4 fF) - Ms - Cb (51.4 fF) - tn; on: 25.7 fF diff.} 900 20 0 0 0.2 0.2 {}
T {Ms unit w=22u (11 fingers of 2u) l=0.13u: Ron 32 ohm at Vgs 1.2 V (705 ohm.um), so the branch Q =} 900 40 0 0 0.2 0.2 {}
T {2/(w*Ron*Cu) ~ 60 at 3.2 GHz; off it leaves ~15 fF of junction+overlap per node, ~5.5 fF diff. in series} 900 60 0 0 0.2 0.2 {}
T {with the MIMs: net step ~20 fF diff. a code (~0.9 % of C, ~0.45 % = ~14 MHz of f). Larger w: more off cap,} 900 80 0 0 0.2 0.2 {}
T {less range; smaller: Q loss at code 31 where the tank is weakest.} 900 100 0 0 0.2 0.2 {}
T {Ra, Rb: rppd w=0.5u l=100u, ~52 kohm: hold the switch nodes at vss (off: the MIM would leave them floating;} 900 220 0 0 0.2 0.2 {}
T {on: Vgs = vdd). 10 of them load the tank with ~10 kohm diff. at most, ~2.5 % of Q (Rp ~265 ohm).} 900 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1100 0 0 {name=Cf w=15.73u l=15.73u m=4 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 1070 0 1 {name=l61 sig_type=std_logic lab=tp}
C {lab_pin.sym} 0 1130 0 1 {name=l62 sig_type=std_logic lab=tn}
T {Cf: fixed MIM tp-tn, 4 x 15.73u x 15.73u = 1.495 pF diff.; sets the band's centre (R11): chosen so the} 60 1060 0 0 0.2 0.2 {}
T {margins at slow (cap wcs, f_high) and fast (cap bcs, f_low) come out about equal.} 60 1080 0 0 0.2 0.2 {}
T {Code: b = sum bk*2^k; code up = more C = frequency down (code 0 highest).} -400 1200 0 0 0.2 0.2 {}
T {Tank capacitance budget, differential, tt (a node-to-vss C counts half): target ~2.06 pF at 1.2 nH mid-band.} -400 1220 0 0 0.2 0.2 {}
T {  fixed MIM Cf 1.495 pF | coil pi arms 2 x 30 fF -> 15 fF | wires (top netlist) 2 x 50 fF -> 25 fF} -400 1240 0 0 0.2 0.2 {}
T {  osc_core pair 2 x 60u: ~65 fF (w 40u -> 60u moved code 0 down ~20 MHz) | lbuf 3.7 fF | inj drains ~4 fF} -400 1260 0 0 0.2 0.2 {}
T {  sspd 6.9 fF + obuf 5.0 fF (small-signal AC at 3.2 GHz, build/work_tank/load.sp; lbuf there 3.7 fF): ~12 fF} -400 1280 0 0 0.2 0.2 {}
T {  bank off-state: 31 units x ~6 fF (switch junction/overlap in series with the MIMs) ~190 fF} -400 1300 0 0 0.2 0.2 {}
T {  sum at code 0 ~1.81 pF (bank bench tt: 3412.7 MHz at vctrl 0.3 V -> 1.812 pF with 1.2 nH);} -400 1320 0 0 0.2 0.2 {}
T {  switched: +20.1 fF a code -> code 31 2.437 pF (2943.4 MHz); mid code ~2.12 pF (3.17 GHz).} -400 1340 0 0 0.2 0.2 {}
T {  Centre (R11): MIM is -10/+10 % at fast/slow; Cf set so margin_low (fast) and margin_high (slow) come out about equal.} -400 1360 0 0 0.2 0.2 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=tp}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=tn}
C {iopin.sym} -400 -260 0 0 {name=p3 lab=b4}
C {iopin.sym} -400 -240 0 0 {name=p4 lab=b3}
C {iopin.sym} -400 -220 0 0 {name=p5 lab=b2}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=b1}
C {iopin.sym} -400 -180 0 0 {name=p7 lab=b0}
C {iopin.sym} -400 -160 0 0 {name=p8 lab=vss}
