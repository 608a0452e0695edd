v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MB0 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l_MB0_D sig_type=std_logic lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l_MB0_G sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 30 0 1 {name=l_MB0_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l_MB0_B sig_type=std_logic lab=vss}
T {MB0: ibias 50uA diode, L=0.5u for mirror accuracy (Vgs~0.48V)} 50 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MB1 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l_MB1_D sig_type=std_logic lab=pb}
C {lab_pin.sym} 380 0 0 0 {name=l_MB1_G sig_type=std_logic lab=ibias}
C {lab_pin.sym} 420 30 0 1 {name=l_MB1_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=l_MB1_B sig_type=std_logic lab=vss}
T {MB1: 1:1 mirror, 50uA into the PMOS diode} 450 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MB2 l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 1 {name=l_MB2_D sig_type=std_logic lab=pb}
C {lab_pin.sym} 780 0 0 0 {name=l_MB2_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 820 -30 0 1 {name=l_MB2_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 0 0 1 {name=l_MB2_B sig_type=std_logic lab=vdd}
T {MB2: PMOS diode 50uA, tails mirror it 1:2} 850 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=RV1 w=0.5u l=103u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 1 {name=l_RV1_P sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 30 0 1 {name=l_RV1_M sig_type=std_logic lab=vb}
T {RV1: 54k: vb = vdd/4 ~0.3V, 17uA, where the NMOS switches conduct} 1250 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1600 0 0 0 {name=RV2 w=0.5u l=34.5u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 1 {name=l_RV2_P sig_type=std_logic lab=vb}
C {lab_pin.sym} 1600 30 0 1 {name=l_RV2_M sig_type=std_logic lab=vss}
T {RV2: 18k: lower leg of the vb divider} 1650 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2000 0 0 0 {name=CVB w=20u l=20u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 1 {name=l_CVB_c0 sig_type=std_logic lab=vb}
C {lab_pin.sym} 2000 30 0 1 {name=l_CVB_c1 sig_type=std_logic lab=vss}
T {CVB: 0.6pF: decouples vb (divider 13.5k Thevenin)} 2050 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2400 0 0 0 {name=CCP w=8u l=8u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2400 -30 0 1 {name=l_CCP_c0 sig_type=std_logic lab=tp}
C {lab_pin.sym} 2400 30 0 1 {name=l_CCP_c1 sig_type=std_logic lab=ap}
T {CCP: 100fF coupling >= 5*Cs: k ~ Cc/(Cc+Cs+Cp) ~ 0.8, tank sees ~20fF, constant} 2450 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2800 0 0 0 {name=CCN w=8u l=8u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2800 -30 0 1 {name=l_CCN_c0 sig_type=std_logic lab=tn}
C {lab_pin.sym} 2800 30 0 1 {name=l_CCN_c1 sig_type=std_logic lab=an}
T {CCN: as CCP} 2850 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=RBP w=0.5u l=38u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 0 270 0 1 {name=l_RBP_P sig_type=std_logic lab=ap}
C {lab_pin.sym} 0 330 0 1 {name=l_RBP_M sig_type=std_logic lab=vb}
T {RBP: 20k bias: >> 1/(wCc)=500 Ohm, so the tank loss is < 1% of its Rp} 50 240 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 400 300 0 0 {name=RBN w=0.5u l=38u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 400 270 0 1 {name=l_RBN_P sig_type=std_logic lab=an}
C {lab_pin.sym} 400 330 0 1 {name=l_RBN_M sig_type=std_logic lab=vb}
T {RBN: as RBP} 450 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=MSP l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l_MSP_D sig_type=std_logic lab=ap}
C {lab_pin.sym} 780 300 0 0 {name=l_MSP_G sig_type=std_logic lab=trk}
C {lab_pin.sym} 820 330 0 1 {name=l_MSP_S sig_type=std_logic lab=hp}
C {lab_pin.sym} 820 300 0 1 {name=l_MSP_B sig_type=std_logic lab=vss}
T {MSP: main switch: Ron ~0.9k at 0.3V, tau ~20ps << track 150ps} 850 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=MSN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l_MSN_D sig_type=std_logic lab=an}
C {lab_pin.sym} 1180 300 0 0 {name=l_MSN_G sig_type=std_logic lab=trk}
C {lab_pin.sym} 1220 330 0 1 {name=l_MSN_S sig_type=std_logic lab=hn}
C {lab_pin.sym} 1220 300 0 1 {name=l_MSN_B sig_type=std_logic lab=vss}
T {MSN: as MSP} 1250 240 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1600 300 0 0 {name=CSP w=1.2u l=1.2u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1600 270 0 1 {name=l_CSP_c0 sig_type=std_logic lab=hp}
C {lab_pin.sym} 1600 330 0 1 {name=l_CSP_c1 sig_type=std_logic lab=vss}
T {CSP: Cs: ~3fF MIM + ~5fF pump gate + switch = ~10fF: kT/C 0.6mV = 0.06ps, kick ~ Cs*k*A ~ 2fC} 1650 240 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2000 300 0 0 {name=CSN w=1.2u l=1.2u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2000 270 0 1 {name=l_CSN_c0 sig_type=std_logic lab=hn}
C {lab_pin.sym} 2000 330 0 1 {name=l_CSN_c1 sig_type=std_logic lab=vss}
T {CSN: as CSP} 2050 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 300 0 0 {name=MDP l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 270 0 1 {name=l_MDP_D sig_type=std_logic lab=ap}
C {lab_pin.sym} 2380 300 0 0 {name=l_MDP_G sig_type=std_logic lab=trkb}
C {lab_pin.sym} 2420 330 0 1 {name=l_MDP_S sig_type=std_logic lab=dp}
C {lab_pin.sym} 2420 300 0 1 {name=l_MDP_B sig_type=std_logic lab=vss}
T {MDP: antiphase dummy switch, same size: absorbs channel charge, keeps the load} 2450 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 300 0 0 {name=MDN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 270 0 1 {name=l_MDN_D sig_type=std_logic lab=an}
C {lab_pin.sym} 2780 300 0 0 {name=l_MDN_G sig_type=std_logic lab=trkb}
C {lab_pin.sym} 2820 330 0 1 {name=l_MDN_S sig_type=std_logic lab=dn}
C {lab_pin.sym} 2820 300 0 1 {name=l_MDN_B sig_type=std_logic lab=vss}
T {MDN: as MDP} 2850 240 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=CDP w=2.1u l=2.1u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 570 0 1 {name=l_CDP_c0 sig_type=std_logic lab=dp}
C {lab_pin.sym} 0 630 0 1 {name=l_CDP_c1 sig_type=std_logic lab=vss}
T {CDP: dummy Cs ~7fF MIM: equals main MIM + pump gate (tuned on the bench load figure)} 50 540 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 400 600 0 0 {name=CDN w=2.1u l=2.1u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 400 570 0 1 {name=l_CDN_c0 sig_type=std_logic lab=dn}
C {lab_pin.sym} 400 630 0 1 {name=l_CDN_c1 sig_type=std_logic lab=vss}
T {CDN: as CDP} 450 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=I1n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l_I1n_D sig_type=std_logic lab=r1}
C {lab_pin.sym} 780 600 0 0 {name=l_I1n_G sig_type=std_logic lab=ref}
C {lab_pin.sym} 820 630 0 1 {name=l_I1n_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 600 0 1 {name=l_I1n_B sig_type=std_logic lab=vss}
T {I1n: delay stage 1 of 3 (loaded) sets the track width ~150ps} 850 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=I1p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 630 0 1 {name=l_I1p_D sig_type=std_logic lab=r1}
C {lab_pin.sym} 1180 600 0 0 {name=l_I1p_G sig_type=std_logic lab=ref}
C {lab_pin.sym} 1220 570 0 1 {name=l_I1p_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 600 0 1 {name=l_I1p_B sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1600 600 0 0 {name=CR1 w=1.3u l=1.3u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1600 570 0 1 {name=l_CR1_c0 sig_type=std_logic lab=r1}
C {lab_pin.sym} 1600 630 0 1 {name=l_CR1_c1 sig_type=std_logic lab=vss}
T {CR1: 7fF delay load with its drawn wiring (1.3u MIM about 2.7fF + 4.2fF): track 254ps drawn at tt (381 slow, 169 fast) = 6-10 switch time constants. At 2u the drawn pulse ran 325ps at tt and 500ps at slow} 1650 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 600 0 0 {name=I2n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 570 0 1 {name=l_I2n_D sig_type=std_logic lab=r2}
C {lab_pin.sym} 1980 600 0 0 {name=l_I2n_G sig_type=std_logic lab=r1}
C {lab_pin.sym} 2020 630 0 1 {name=l_I2n_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 600 0 1 {name=l_I2n_B sig_type=std_logic lab=vss}
T {I2n: delay stage 2} 2050 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 600 0 0 {name=I2p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 630 0 1 {name=l_I2p_D sig_type=std_logic lab=r2}
C {lab_pin.sym} 2380 600 0 0 {name=l_I2p_G sig_type=std_logic lab=r1}
C {lab_pin.sym} 2420 570 0 1 {name=l_I2p_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 600 0 1 {name=l_I2p_B sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 2800 600 0 0 {name=CR2 w=1.3u l=1.3u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2800 570 0 1 {name=l_CR2_c0 sig_type=std_logic lab=r2}
C {lab_pin.sym} 2800 630 0 1 {name=l_CR2_c1 sig_type=std_logic lab=vss}
T {CR2: as CR1 (4.5fF of drawn wiring)} 2850 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=I3n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l_I3n_D sig_type=std_logic lab=rd}
C {lab_pin.sym} -20 900 0 0 {name=l_I3n_G sig_type=std_logic lab=r2}
C {lab_pin.sym} 20 930 0 1 {name=l_I3n_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 900 0 1 {name=l_I3n_B sig_type=std_logic lab=vss}
T {I3n: delay stage 3: rd = NOT ref delayed} 50 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 900 0 0 {name=I3p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 930 0 1 {name=l_I3p_D sig_type=std_logic lab=rd}
C {lab_pin.sym} 380 900 0 0 {name=l_I3p_G sig_type=std_logic lab=r2}
C {lab_pin.sym} 420 870 0 1 {name=l_I3p_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 900 0 1 {name=l_I3p_B sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 900 0 0 {name=ND1n0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 870 0 1 {name=l_ND1n0_D sig_type=std_logic lab=trkb}
C {lab_pin.sym} 780 900 0 0 {name=l_ND1n0_G sig_type=std_logic lab=ref}
C {lab_pin.sym} 820 930 0 1 {name=l_ND1n0_S sig_type=std_logic lab=ND1_s0}
C {lab_pin.sym} 820 900 0 1 {name=l_ND1n0_B sig_type=std_logic lab=vss}
T {ND1n0: trkb drives the two dummy switches (4um gate)} 850 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 900 0 0 {name=ND1p0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 930 0 1 {name=l_ND1p0_D sig_type=std_logic lab=trkb}
C {lab_pin.sym} 1180 900 0 0 {name=l_ND1p0_G sig_type=std_logic lab=ref}
C {lab_pin.sym} 1220 870 0 1 {name=l_ND1p0_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 900 0 1 {name=l_ND1p0_B sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 900 0 0 {name=ND1n1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 870 0 1 {name=l_ND1n1_D sig_type=std_logic lab=ND1_s0}
C {lab_pin.sym} 1580 900 0 0 {name=l_ND1n1_G sig_type=std_logic lab=rd}
C {lab_pin.sym} 1620 930 0 1 {name=l_ND1n1_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 900 0 1 {name=l_ND1n1_B sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 900 0 0 {name=ND1p1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 930 0 1 {name=l_ND1p1_D sig_type=std_logic lab=trkb}
C {lab_pin.sym} 1980 900 0 0 {name=l_ND1p1_G sig_type=std_logic lab=rd}
C {lab_pin.sym} 2020 870 0 1 {name=l_ND1p1_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 900 0 1 {name=l_ND1p1_B sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 900 0 0 {name=I4n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 870 0 1 {name=l_I4n_D sig_type=std_logic lab=trk}
C {lab_pin.sym} 2380 900 0 0 {name=l_I4n_G sig_type=std_logic lab=trkb}
C {lab_pin.sym} 2420 930 0 1 {name=l_I4n_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 900 0 1 {name=l_I4n_B sig_type=std_logic lab=vss}
T {I4n: trk drives the two main switches} 2450 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 900 0 0 {name=I4p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 930 0 1 {name=l_I4p_D sig_type=std_logic lab=trk}
C {lab_pin.sym} 2780 900 0 0 {name=l_I4p_G sig_type=std_logic lab=trkb}
C {lab_pin.sym} 2820 870 0 1 {name=l_I4p_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2820 900 0 1 {name=l_I4p_B sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=I5n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l_I5n_D sig_type=std_logic lab=h0}
C {lab_pin.sym} -20 1200 0 0 {name=l_I5n_G sig_type=std_logic lab=rd}
C {lab_pin.sym} 20 1230 0 1 {name=l_I5n_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1200 0 1 {name=l_I5n_B sig_type=std_logic lab=vss}
T {I5n: h0 = ref delayed: high from the sampling instant} 50 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1200 0 0 {name=I5p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1230 0 1 {name=l_I5p_D sig_type=std_logic lab=h0}
C {lab_pin.sym} 380 1200 0 0 {name=l_I5p_G sig_type=std_logic lab=rd}
C {lab_pin.sym} 420 1170 0 1 {name=l_I5p_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 1200 0 1 {name=l_I5p_B sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 800 1200 0 0 {name=CH0 w=1.3u l=1.3u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 800 1170 0 1 {name=l_CH0_c0 sig_type=std_logic lab=h0}
C {lab_pin.sym} 800 1230 0 1 {name=l_CH0_c1 sig_type=std_logic lab=vss}
T {CH0: 7fF with its drawn wiring (1.3u MIM + 3.9fF): h lags the sample ~150ps, so a ck2 edge locked near the sample (lbuf+div2 ~50ps) is not at the DFF's setup edge} 850 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=I5bn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 1 {name=l_I5bn_D sig_type=std_logic lab=h1}
C {lab_pin.sym} 1180 1200 0 0 {name=l_I5bn_G sig_type=std_logic lab=h0}
C {lab_pin.sym} 1220 1230 0 1 {name=l_I5bn_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 1200 0 1 {name=l_I5bn_B sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1200 0 0 {name=I5bp l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1230 0 1 {name=l_I5bp_D sig_type=std_logic lab=h1}
C {lab_pin.sym} 1580 1200 0 0 {name=l_I5bp_G sig_type=std_logic lab=h0}
C {lab_pin.sym} 1620 1170 0 1 {name=l_I5bp_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 1200 0 1 {name=l_I5bp_B sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 2000 1200 0 0 {name=CH1 w=1.3u l=1.3u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2000 1170 0 1 {name=l_CH1_c0 sig_type=std_logic lab=h1}
C {lab_pin.sym} 2000 1230 0 1 {name=l_CH1_c1 sig_type=std_logic lab=vss}
T {CH1: as CH0 (4.7fF of drawn wiring)} 2050 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1200 0 0 {name=I5cn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1170 0 1 {name=l_I5cn_D sig_type=std_logic lab=h}
C {lab_pin.sym} 2380 1200 0 0 {name=l_I5cn_G sig_type=std_logic lab=h1}
C {lab_pin.sym} 2420 1230 0 1 {name=l_I5cn_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 1200 0 1 {name=l_I5cn_B sig_type=std_logic lab=vss}
T {I5cn: h = ref delayed ~150ps after the sample: the DFF's D} 2450 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1200 0 0 {name=I5cp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1230 0 1 {name=l_I5cp_D sig_type=std_logic lab=h}
C {lab_pin.sym} 2780 1200 0 0 {name=l_I5cp_G sig_type=std_logic lab=h1}
C {lab_pin.sym} 2820 1170 0 1 {name=l_I5cp_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2820 1200 0 1 {name=l_I5cp_B sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=F1P1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 1 {name=l_F1P1_D sig_type=std_logic lab=F1n1}
C {lab_pin.sym} -20 1500 0 0 {name=l_F1P1_G sig_type=std_logic lab=h}
C {lab_pin.sym} 20 1470 0 1 {name=l_F1P1_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1500 0 1 {name=l_F1P1_B sig_type=std_logic lab=vdd}
T {F1P1: TSPC DFF clocked by ck2 (1.6GHz): Qb = NOT D after ck2 rise} 50 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1500 0 0 {name=F1P2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1530 0 1 {name=l_F1P2_D sig_type=std_logic lab=F1x}
C {lab_pin.sym} 380 1500 0 0 {name=l_F1P2_G sig_type=std_logic lab=ck2}
C {lab_pin.sym} 420 1470 0 1 {name=l_F1P2_S sig_type=std_logic lab=F1n1}
C {lab_pin.sym} 420 1500 0 1 {name=l_F1P2_B sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1500 0 0 {name=F1N1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1470 0 1 {name=l_F1N1_D sig_type=std_logic lab=F1x}
C {lab_pin.sym} 780 1500 0 0 {name=l_F1N1_G sig_type=std_logic lab=h}
C {lab_pin.sym} 820 1530 0 1 {name=l_F1N1_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 1500 0 1 {name=l_F1N1_B sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1500 0 0 {name=F1P3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1530 0 1 {name=l_F1P3_D sig_type=std_logic lab=F1y}
C {lab_pin.sym} 1180 1500 0 0 {name=l_F1P3_G sig_type=std_logic lab=ck2}
C {lab_pin.sym} 1220 1470 0 1 {name=l_F1P3_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 1500 0 1 {name=l_F1P3_B sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1500 0 0 {name=F1N2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1470 0 1 {name=l_F1N2_D sig_type=std_logic lab=F1y}
C {lab_pin.sym} 1580 1500 0 0 {name=l_F1N2_G sig_type=std_logic lab=F1x}
C {lab_pin.sym} 1620 1530 0 1 {name=l_F1N2_S sig_type=std_logic lab=F1n2}
C {lab_pin.sym} 1620 1500 0 1 {name=l_F1N2_B sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1500 0 0 {name=F1N3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1470 0 1 {name=l_F1N3_D sig_type=std_logic lab=F1n2}
C {lab_pin.sym} 1980 1500 0 0 {name=l_F1N3_G sig_type=std_logic lab=ck2}
C {lab_pin.sym} 2020 1530 0 1 {name=l_F1N3_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 1500 0 1 {name=l_F1N3_B sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1500 0 0 {name=F1P4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1530 0 1 {name=l_F1P4_D sig_type=std_logic lab=q1b}
C {lab_pin.sym} 2380 1500 0 0 {name=l_F1P4_G sig_type=std_logic lab=F1y}
C {lab_pin.sym} 2420 1470 0 1 {name=l_F1P4_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 1500 0 1 {name=l_F1P4_B sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1500 0 0 {name=F1N4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1470 0 1 {name=l_F1N4_D sig_type=std_logic lab=q1b}
C {lab_pin.sym} 2780 1500 0 0 {name=l_F1N4_G sig_type=std_logic lab=F1y}
C {lab_pin.sym} 2820 1530 0 1 {name=l_F1N4_S sig_type=std_logic lab=F1n3}
C {lab_pin.sym} 2820 1500 0 1 {name=l_F1N4_B sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=F1N5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l_F1N5_D sig_type=std_logic lab=F1n3}
C {lab_pin.sym} -20 1800 0 0 {name=l_F1N5_G sig_type=std_logic lab=ck2}
C {lab_pin.sym} 20 1830 0 1 {name=l_F1N5_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1800 0 1 {name=l_F1N5_B sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1800 0 0 {name=F2P1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1830 0 1 {name=l_F2P1_D sig_type=std_logic lab=F2n1}
C {lab_pin.sym} 380 1800 0 0 {name=l_F2P1_G sig_type=std_logic lab=q1}
C {lab_pin.sym} 420 1770 0 1 {name=l_F2P1_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 1800 0 1 {name=l_F2P1_B sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1800 0 0 {name=F2P2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1830 0 1 {name=l_F2P2_D sig_type=std_logic lab=F2x}
C {lab_pin.sym} 780 1800 0 0 {name=l_F2P2_G sig_type=std_logic lab=ck2}
C {lab_pin.sym} 820 1770 0 1 {name=l_F2P2_S sig_type=std_logic lab=F2n1}
C {lab_pin.sym} 820 1800 0 1 {name=l_F2P2_B sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1800 0 0 {name=F2N1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1770 0 1 {name=l_F2N1_D sig_type=std_logic lab=F2x}
C {lab_pin.sym} 1180 1800 0 0 {name=l_F2N1_G sig_type=std_logic lab=q1}
C {lab_pin.sym} 1220 1830 0 1 {name=l_F2N1_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 1800 0 1 {name=l_F2N1_B sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1800 0 0 {name=F2P3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1830 0 1 {name=l_F2P3_D sig_type=std_logic lab=F2y}
C {lab_pin.sym} 1580 1800 0 0 {name=l_F2P3_G sig_type=std_logic lab=ck2}
C {lab_pin.sym} 1620 1770 0 1 {name=l_F2P3_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 1800 0 1 {name=l_F2P3_B sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1800 0 0 {name=F2N2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1770 0 1 {name=l_F2N2_D sig_type=std_logic lab=F2y}
C {lab_pin.sym} 1980 1800 0 0 {name=l_F2N2_G sig_type=std_logic lab=F2x}
C {lab_pin.sym} 2020 1830 0 1 {name=l_F2N2_S sig_type=std_logic lab=F2n2}
C {lab_pin.sym} 2020 1800 0 1 {name=l_F2N2_B sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1800 0 0 {name=F2N3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1770 0 1 {name=l_F2N3_D sig_type=std_logic lab=F2n2}
C {lab_pin.sym} 2380 1800 0 0 {name=l_F2N3_G sig_type=std_logic lab=ck2}
C {lab_pin.sym} 2420 1830 0 1 {name=l_F2N3_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 1800 0 1 {name=l_F2N3_B sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1800 0 0 {name=F2P4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1830 0 1 {name=l_F2P4_D sig_type=std_logic lab=q2b}
C {lab_pin.sym} 2780 1800 0 0 {name=l_F2P4_G sig_type=std_logic lab=F2y}
C {lab_pin.sym} 2820 1770 0 1 {name=l_F2P4_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2820 1800 0 1 {name=l_F2P4_B sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2100 0 0 {name=F2N4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2070 0 1 {name=l_F2N4_D sig_type=std_logic lab=q2b}
C {lab_pin.sym} -20 2100 0 0 {name=l_F2N4_G sig_type=std_logic lab=F2y}
C {lab_pin.sym} 20 2130 0 1 {name=l_F2N4_S sig_type=std_logic lab=F2n3}
C {lab_pin.sym} 20 2100 0 1 {name=l_F2N4_B sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2100 0 0 {name=F2N5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2070 0 1 {name=l_F2N5_D sig_type=std_logic lab=F2n3}
C {lab_pin.sym} 380 2100 0 0 {name=l_F2N5_G sig_type=std_logic lab=ck2}
C {lab_pin.sym} 420 2130 0 1 {name=l_F2N5_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 2100 0 1 {name=l_F2N5_B sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2100 0 0 {name=I6n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2070 0 1 {name=l_I6n_D sig_type=std_logic lab=q1}
C {lab_pin.sym} 780 2100 0 0 {name=l_I6n_G sig_type=std_logic lab=q1b}
C {lab_pin.sym} 820 2130 0 1 {name=l_I6n_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 2100 0 1 {name=l_I6n_B sig_type=std_logic lab=vss}
T {I6n: q1 high from the first ck2 rise after h} 850 2040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2100 0 0 {name=I6p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2130 0 1 {name=l_I6p_D sig_type=std_logic lab=q1}
C {lab_pin.sym} 1180 2100 0 0 {name=l_I6p_G sig_type=std_logic lab=q1b}
C {lab_pin.sym} 1220 2070 0 1 {name=l_I6p_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 2100 0 1 {name=l_I6p_B sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2100 0 0 {name=ND2n0 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2070 0 1 {name=l_ND2n0_D sig_type=std_logic lab=wab}
C {lab_pin.sym} 1580 2100 0 0 {name=l_ND2n0_G sig_type=std_logic lab=q1}
C {lab_pin.sym} 1620 2130 0 1 {name=l_ND2n0_S sig_type=std_logic lab=ND2_s0}
C {lab_pin.sym} 1620 2100 0 1 {name=l_ND2n0_B sig_type=std_logic lab=vss}
T {ND2n0: window = q1 AND NOT q2 AND en: one ck2 period. Sized for the drawn gate track (about 30 fF): at 1u the 3-high stack fell slowly, the PMOS legs conducted shorter than the NMOS legs and the extracted pump gave +13 fC a cycle at zero input} 1650 2040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2100 0 0 {name=ND2p0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 2130 0 1 {name=l_ND2p0_D sig_type=std_logic lab=wab}
C {lab_pin.sym} 1980 2100 0 0 {name=l_ND2p0_G sig_type=std_logic lab=q1}
C {lab_pin.sym} 2020 2070 0 1 {name=l_ND2p0_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 2100 0 1 {name=l_ND2p0_B sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 2100 0 0 {name=ND2n1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 2070 0 1 {name=l_ND2n1_D sig_type=std_logic lab=ND2_s0}
C {lab_pin.sym} 2380 2100 0 0 {name=l_ND2n1_G sig_type=std_logic lab=q2b}
C {lab_pin.sym} 2420 2130 0 1 {name=l_ND2n1_S sig_type=std_logic lab=ND2_s1}
C {lab_pin.sym} 2420 2100 0 1 {name=l_ND2n1_B sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 2100 0 0 {name=ND2p1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 2130 0 1 {name=l_ND2p1_D sig_type=std_logic lab=wab}
C {lab_pin.sym} 2780 2100 0 0 {name=l_ND2p1_G sig_type=std_logic lab=q2b}
C {lab_pin.sym} 2820 2070 0 1 {name=l_ND2p1_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2820 2100 0 1 {name=l_ND2p1_B sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2400 0 0 {name=ND2n2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=l_ND2n2_D sig_type=std_logic lab=ND2_s1}
C {lab_pin.sym} -20 2400 0 0 {name=l_ND2n2_G sig_type=std_logic lab=en}
C {lab_pin.sym} 20 2430 0 1 {name=l_ND2n2_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2400 0 1 {name=l_ND2n2_B sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2400 0 0 {name=ND2p2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2430 0 1 {name=l_ND2p2_D sig_type=std_logic lab=wab}
C {lab_pin.sym} 380 2400 0 0 {name=l_ND2p2_G sig_type=std_logic lab=en}
C {lab_pin.sym} 420 2370 0 1 {name=l_ND2p2_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 2400 0 1 {name=l_ND2p2_B sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2400 0 0 {name=I7n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2370 0 1 {name=l_I7n_D sig_type=std_logic lab=wa}
C {lab_pin.sym} 780 2400 0 0 {name=l_I7n_G sig_type=std_logic lab=wab}
C {lab_pin.sym} 820 2430 0 1 {name=l_I7n_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 2400 0 1 {name=l_I7n_B sig_type=std_logic lab=vss}
T {I7n: unit A on in the window, 2u/4u, like the NANDs, for the drawn gate track} 850 2340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2400 0 0 {name=I7p l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2430 0 1 {name=l_I7p_D sig_type=std_logic lab=wa}
C {lab_pin.sym} 1180 2400 0 0 {name=l_I7p_G sig_type=std_logic lab=wab}
C {lab_pin.sym} 1220 2370 0 1 {name=l_I7p_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 2400 0 1 {name=l_I7p_B sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2400 0 0 {name=ND3n0 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2370 0 1 {name=l_ND3n0_D sig_type=std_logic lab=wbb}
C {lab_pin.sym} 1580 2400 0 0 {name=l_ND3n0_G sig_type=std_logic lab=wa}
C {lab_pin.sym} 1620 2430 0 1 {name=l_ND3n0_S sig_type=std_logic lab=ND3_s0}
C {lab_pin.sym} 1620 2400 0 1 {name=l_ND3n0_B sig_type=std_logic lab=vss}
T {ND3n0: unit B (x0.5) adds with g0, NMOS 3u, PMOS 2u for the drawn gate track (about 9 fF on wbb)} 1650 2340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2400 0 0 {name=ND3p0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 2430 0 1 {name=l_ND3p0_D sig_type=std_logic lab=wbb}
C {lab_pin.sym} 1980 2400 0 0 {name=l_ND3p0_G sig_type=std_logic lab=wa}
C {lab_pin.sym} 2020 2370 0 1 {name=l_ND3p0_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 2400 0 1 {name=l_ND3p0_B sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 2400 0 0 {name=ND3n1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 2370 0 1 {name=l_ND3n1_D sig_type=std_logic lab=ND3_s0}
C {lab_pin.sym} 2380 2400 0 0 {name=l_ND3n1_G sig_type=std_logic lab=g0}
C {lab_pin.sym} 2420 2430 0 1 {name=l_ND3n1_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 2400 0 1 {name=l_ND3n1_B sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 2400 0 0 {name=ND3p1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 2430 0 1 {name=l_ND3p1_D sig_type=std_logic lab=wbb}
C {lab_pin.sym} 2780 2400 0 0 {name=l_ND3p1_G sig_type=std_logic lab=g0}
C {lab_pin.sym} 2820 2370 0 1 {name=l_ND3p1_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2820 2400 0 1 {name=l_ND3p1_B sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2700 0 0 {name=I8n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {I8n: unit B's NMOS gate, 2u/4u as I7} 50 2640 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 2670 0 1 {name=l_I8n_D sig_type=std_logic lab=wb}
C {lab_pin.sym} -20 2700 0 0 {name=l_I8n_G sig_type=std_logic lab=wbb}
C {lab_pin.sym} 20 2730 0 1 {name=l_I8n_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2700 0 1 {name=l_I8n_B sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2700 0 0 {name=I8p l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2730 0 1 {name=l_I8p_D sig_type=std_logic lab=wb}
C {lab_pin.sym} 380 2700 0 0 {name=l_I8p_G sig_type=std_logic lab=wbb}
C {lab_pin.sym} 420 2670 0 1 {name=l_I8p_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 2700 0 1 {name=l_I8p_B sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2700 0 0 {name=ND4n0 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2670 0 1 {name=l_ND4n0_D sig_type=std_logic lab=wcb}
C {lab_pin.sym} 780 2700 0 0 {name=l_ND4n0_G sig_type=std_logic lab=wa}
C {lab_pin.sym} 820 2730 0 1 {name=l_ND4n0_S sig_type=std_logic lab=ND4_s0}
C {lab_pin.sym} 820 2700 0 1 {name=l_ND4n0_B sig_type=std_logic lab=vss}
T {ND4n0: unit C (x1) adds with g1: units = 1+g, sized as ND3} 850 2640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2700 0 0 {name=ND4p0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2730 0 1 {name=l_ND4p0_D sig_type=std_logic lab=wcb}
C {lab_pin.sym} 1180 2700 0 0 {name=l_ND4p0_G sig_type=std_logic lab=wa}
C {lab_pin.sym} 1220 2670 0 1 {name=l_ND4p0_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 2700 0 1 {name=l_ND4p0_B sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2700 0 0 {name=ND4n1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2670 0 1 {name=l_ND4n1_D sig_type=std_logic lab=ND4_s0}
C {lab_pin.sym} 1580 2700 0 0 {name=l_ND4n1_G sig_type=std_logic lab=g1}
C {lab_pin.sym} 1620 2730 0 1 {name=l_ND4n1_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 2700 0 1 {name=l_ND4n1_B sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2700 0 0 {name=ND4p1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 2730 0 1 {name=l_ND4p1_D sig_type=std_logic lab=wcb}
C {lab_pin.sym} 1980 2700 0 0 {name=l_ND4p1_G sig_type=std_logic lab=g1}
C {lab_pin.sym} 2020 2670 0 1 {name=l_ND4p1_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 2700 0 1 {name=l_ND4p1_B sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 2700 0 0 {name=I9n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {I9n: unit C's NMOS gate, 2u/4u as I7} 2450 2640 0 0 0.15 0.15 {}
C {lab_pin.sym} 2420 2670 0 1 {name=l_I9n_D sig_type=std_logic lab=wc}
C {lab_pin.sym} 2380 2700 0 0 {name=l_I9n_G sig_type=std_logic lab=wcb}
C {lab_pin.sym} 2420 2730 0 1 {name=l_I9n_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 2700 0 1 {name=l_I9n_B sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 2700 0 0 {name=I9p l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 2730 0 1 {name=l_I9p_D sig_type=std_logic lab=wc}
C {lab_pin.sym} 2780 2700 0 0 {name=l_I9p_G sig_type=std_logic lab=wcb}
C {lab_pin.sym} 2820 2670 0 1 {name=l_I9p_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2820 2700 0 1 {name=l_I9p_B sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3000 0 0 {name=MT1 l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3030 0 1 {name=l_MT1_D sig_type=std_logic lab=s1}
C {lab_pin.sym} -20 3000 0 0 {name=l_MT1_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 20 2970 0 1 {name=l_MT1_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 3000 0 1 {name=l_MT1_B sig_type=std_logic lab=vdd}
T {MT1: tail 25uA each side, separate tails so Rdeg carries no DC} 50 2940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 3000 0 0 {name=MT2 l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 3030 0 1 {name=l_MT2_D sig_type=std_logic lab=s2}
C {lab_pin.sym} 380 3000 0 0 {name=l_MT2_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 420 2970 0 1 {name=l_MT2_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 3000 0 1 {name=l_MT2_B sig_type=std_logic lab=vdd}
T {MT2: as MT1} 450 2940 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 800 3000 0 0 {name=RDG w=0.5u l=24u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 800 2970 0 1 {name=l_RDG_P sig_type=std_logic lab=s1}
C {lab_pin.sym} 800 3030 0 1 {name=l_RDG_M sig_type=std_logic lab=s2}
T {RDG: Rdeg 12.5k: Gm = 1/(Rdeg/2+1/gm) ~ 0.14mS, mostly set by rppd like the filter R. Gm x 625ps = 89 fC/V for 2MHz at Kpd 9.2mV/ps} 850 2940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 3000 0 0 {name=M1 l=0.2u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 3030 0 1 {name=l_M1_D sig_type=std_logic lab=d1}
C {lab_pin.sym} 1180 3000 0 0 {name=l_M1_G sig_type=std_logic lab=hp}
C {lab_pin.sym} 1220 2970 0 1 {name=l_M1_S sig_type=std_logic lab=s1}
C {lab_pin.sym} 1220 3000 0 1 {name=l_M1_B sig_type=std_logic lab=vdd}
T {M1: input pair: gate ~8fF is part of Cs, gate at 0.3V, source ~0.8V} 1250 2940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 3000 0 0 {name=M2 l=0.2u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 3030 0 1 {name=l_M2_D sig_type=std_logic lab=d2}
C {lab_pin.sym} 1580 3000 0 0 {name=l_M2_G sig_type=std_logic lab=hn}
C {lab_pin.sym} 1620 2970 0 1 {name=l_M2_S sig_type=std_logic lab=s2}
C {lab_pin.sym} 1620 3000 0 1 {name=l_M2_B sig_type=std_logic lab=vdd}
T {M2: as M1} 1650 2940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 3000 0 0 {name=MD1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 2970 0 1 {name=l_MD1_D sig_type=std_logic lab=d1}
C {lab_pin.sym} 1980 3000 0 0 {name=l_MD1_G sig_type=std_logic lab=d1}
C {lab_pin.sym} 2020 3030 0 1 {name=l_MD1_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 3000 0 1 {name=l_MD1_B sig_type=std_logic lab=vss}
T {MD1: diode load 25uA, mirrored to the sink units} 2050 2940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 3000 0 0 {name=MD2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 2970 0 1 {name=l_MD2_D sig_type=std_logic lab=d2}
C {lab_pin.sym} 2380 3000 0 0 {name=l_MD2_G sig_type=std_logic lab=d2}
C {lab_pin.sym} 2420 3030 0 1 {name=l_MD2_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 3000 0 1 {name=l_MD2_B sig_type=std_logic lab=vss}
T {MD2: diode load 25uA, mirrored to the PMOS diode} 2450 2940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 3000 0 0 {name=MM2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 2970 0 1 {name=l_MM2_D sig_type=std_logic lab=pm}
C {lab_pin.sym} 2780 3000 0 0 {name=l_MM2_G sig_type=std_logic lab=d2}
C {lab_pin.sym} 2820 3030 0 1 {name=l_MM2_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 2820 3000 0 1 {name=l_MM2_B sig_type=std_logic lab=vss}
T {MM2: 1:1} 2850 2940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3300 0 0 {name=MPD l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3330 0 1 {name=l_MPD_D sig_type=std_logic lab=pm}
C {lab_pin.sym} -20 3300 0 0 {name=l_MPD_G sig_type=std_logic lab=pm}
C {lab_pin.sym} 20 3270 0 1 {name=l_MPD_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 3300 0 1 {name=l_MPD_B sig_type=std_logic lab=vdd}
T {MPD: PMOS diode 25uA, mirrored to the source units} 50 3240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 3300 0 0 {name=MNA l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 3270 0 1 {name=l_MNA_D sig_type=std_logic lab=xnA}
C {lab_pin.sym} 380 3300 0 0 {name=l_MNA_G sig_type=std_logic lab=d1}
C {lab_pin.sym} 420 3330 0 1 {name=l_MNA_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 3300 0 1 {name=l_MNA_B sig_type=std_logic lab=vss}
T {MNA: sink unit A: ratio 1 of MD1 (g=1: 2 units, Gm*D sized on the measured Kpd)} 450 3240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 3300 0 0 {name=MSNA l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 3270 0 1 {name=l_MSNA_D sig_type=std_logic lab=out}
C {lab_pin.sym} 780 3300 0 0 {name=l_MSNA_G sig_type=std_logic lab=wa}
C {lab_pin.sym} 820 3330 0 1 {name=l_MSNA_S sig_type=std_logic lab=xnA}
C {lab_pin.sym} 820 3300 0 1 {name=l_MSNA_B sig_type=std_logic lab=vss}
T {MSNA: series switch, on in the window} 850 3240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 3300 0 0 {name=MPA l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 3330 0 1 {name=l_MPA_D sig_type=std_logic lab=xpA}
C {lab_pin.sym} 1180 3300 0 0 {name=l_MPA_G sig_type=std_logic lab=pm}
C {lab_pin.sym} 1220 3270 0 1 {name=l_MPA_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 3300 0 1 {name=l_MPA_B sig_type=std_logic lab=vdd}
T {MPA: source unit A: ratio 1 of MPD} 1250 3240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 3300 0 0 {name=MSPA l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 3330 0 1 {name=l_MSPA_D sig_type=std_logic lab=out}
C {lab_pin.sym} 1580 3300 0 0 {name=l_MSPA_G sig_type=std_logic lab=wab}
C {lab_pin.sym} 1620 3270 0 1 {name=l_MSPA_S sig_type=std_logic lab=xpA}
C {lab_pin.sym} 1620 3300 0 1 {name=l_MSPA_B sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 3300 0 0 {name=MNB l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 3270 0 1 {name=l_MNB_D sig_type=std_logic lab=xnB}
C {lab_pin.sym} 1980 3300 0 0 {name=l_MNB_G sig_type=std_logic lab=d1}
C {lab_pin.sym} 2020 3330 0 1 {name=l_MNB_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 3300 0 1 {name=l_MNB_B sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 3300 0 0 {name=MSNB l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 3270 0 1 {name=l_MSNB_D sig_type=std_logic lab=out}
C {lab_pin.sym} 2380 3300 0 0 {name=l_MSNB_G sig_type=std_logic lab=wb}
C {lab_pin.sym} 2420 3330 0 1 {name=l_MSNB_S sig_type=std_logic lab=xnB}
C {lab_pin.sym} 2420 3300 0 1 {name=l_MSNB_B sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 3300 0 0 {name=MPB l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 3330 0 1 {name=l_MPB_D sig_type=std_logic lab=xpB}
C {lab_pin.sym} 2780 3300 0 0 {name=l_MPB_G sig_type=std_logic lab=pm}
C {lab_pin.sym} 2820 3270 0 1 {name=l_MPB_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2820 3300 0 1 {name=l_MPB_B sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3600 0 0 {name=MSPB l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3630 0 1 {name=l_MSPB_D sig_type=std_logic lab=out}
C {lab_pin.sym} -20 3600 0 0 {name=l_MSPB_G sig_type=std_logic lab=wbb}
C {lab_pin.sym} 20 3570 0 1 {name=l_MSPB_S sig_type=std_logic lab=xpB}
C {lab_pin.sym} 20 3600 0 1 {name=l_MSPB_B sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 3600 0 0 {name=MNC l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 3570 0 1 {name=l_MNC_D sig_type=std_logic lab=xnC}
C {lab_pin.sym} 380 3600 0 0 {name=l_MNC_G sig_type=std_logic lab=d1}
C {lab_pin.sym} 420 3630 0 1 {name=l_MNC_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 3600 0 1 {name=l_MNC_B sig_type=std_logic lab=vss}
T {MNC: sink unit C: ratio 2 of MD1 (g=1: 2 units, Gm*D sized on the measured Kpd)} 450 3540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 3600 0 0 {name=MSNC l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 3570 0 1 {name=l_MSNC_D sig_type=std_logic lab=out}
C {lab_pin.sym} 780 3600 0 0 {name=l_MSNC_G sig_type=std_logic lab=wc}
C {lab_pin.sym} 820 3630 0 1 {name=l_MSNC_S sig_type=std_logic lab=xnC}
C {lab_pin.sym} 820 3600 0 1 {name=l_MSNC_B sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 3600 0 0 {name=MPC l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 3630 0 1 {name=l_MPC_D sig_type=std_logic lab=xpC}
C {lab_pin.sym} 1180 3600 0 0 {name=l_MPC_G sig_type=std_logic lab=pm}
C {lab_pin.sym} 1220 3570 0 1 {name=l_MPC_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 3600 0 1 {name=l_MPC_B sig_type=std_logic lab=vdd}
T {MPC: source unit C: ratio 2 of MPD} 1250 3540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 3600 0 0 {name=MSPC l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 3630 0 1 {name=l_MSPC_D sig_type=std_logic lab=out}
C {lab_pin.sym} 1580 3600 0 0 {name=l_MSPC_G sig_type=std_logic lab=wcb}
C {lab_pin.sym} 1620 3570 0 1 {name=l_MSPC_S sig_type=std_logic lab=xpC}
C {lab_pin.sym} 1620 3600 0 1 {name=l_MSPC_B sig_type=std_logic lab=vdd}
C {iopin.sym} -400 -300 0 0 {name=p0 lab=tp}
C {iopin.sym} -400 -280 0 0 {name=p1 lab=tn}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=ref}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=ck2}
C {iopin.sym} -400 -220 0 0 {name=p4 lab=out}
C {iopin.sym} -400 -200 0 0 {name=p5 lab=g1}
C {iopin.sym} -400 -180 0 0 {name=p6 lab=g0}
C {iopin.sym} -400 -160 0 0 {name=p7 lab=ibias}
C {iopin.sym} -400 -140 0 0 {name=p8 lab=en}
C {iopin.sym} -400 -120 0 0 {name=p9 lab=vdd}
C {iopin.sym} -400 -100 0 0 {name=p10 lab=vss}
