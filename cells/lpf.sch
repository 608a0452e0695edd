v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=1u l=30.5u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l_R1_P sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 0 30 0 1 {name=l_R1_M sig_type=std_logic lab=c1n}
T {R1: R = 8k (R6): zero at fc/5 with C1; rppd like the cgm bias R so pump Gm*R is process-free (R7)} 50 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=C1 w=90u l=90u m=4 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 400 -30 0 1 {name=l_C1_c0 sig_type=std_logic lab=c1n}
C {lab_pin.sym} 400 30 0 1 {name=l_C1_c1 sig_type=std_logic lab=vss}
T {C1: C1 = 4 x 12.4pF = 50pF: zero 1/(2pi R C1) = 0.4MHz = fc/5} 450 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=C2 w=36u l=36u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l_C2_c0 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 800 30 0 1 {name=l_C2_c1 sig_type=std_logic lab=vss}
T {C2: C2 = 2pF: pole 1/(2pi R C2) ~ 10MHz = 5fc (with C1 in series)} 850 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=IPRn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l_IPRn_D sig_type=std_logic lab=preb}
C {lab_pin.sym} 1180 0 0 0 {name=l_IPRn_G sig_type=std_logic lab=pre}
C {lab_pin.sym} 1220 30 0 1 {name=l_IPRn_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l_IPRn_B sig_type=std_logic lab=vss}
T {IPRn: preb for the PMOS halves of the preset switches} 1250 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=IPRp l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 1 {name=l_IPRp_D sig_type=std_logic lab=preb}
C {lab_pin.sym} 1580 0 0 0 {name=l_IPRp_G sig_type=std_logic lab=pre}
C {lab_pin.sym} 1620 -30 0 1 {name=l_IPRp_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 0 0 1 {name=l_IPRp_B sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MTVN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l_MTVN_D sig_type=std_logic lab=lad}
C {lab_pin.sym} 1980 0 0 0 {name=l_MTVN_G sig_type=std_logic lab=pre}
C {lab_pin.sym} 2020 30 0 1 {name=l_MTVN_S sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 2020 0 0 1 {name=l_MTVN_B sig_type=std_logic lab=vss}
T {MTVN: preset TG to vctrl: ~150 Ohm << ladder 1k} 2050 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=MTVP l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 30 0 1 {name=l_MTVP_D sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 2380 0 0 0 {name=l_MTVP_G sig_type=std_logic lab=preb}
C {lab_pin.sym} 2420 -30 0 1 {name=l_MTVP_S sig_type=std_logic lab=lad}
C {lab_pin.sym} 2420 0 0 1 {name=l_MTVP_B sig_type=std_logic lab=vdd}
T {MTVP: PMOS half (levels up to 0.9V)} 2450 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 0 0 0 {name=MTCN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 1 {name=l_MTCN_D sig_type=std_logic lab=lad}
C {lab_pin.sym} 2780 0 0 0 {name=l_MTCN_G sig_type=std_logic lab=pre}
C {lab_pin.sym} 2820 30 0 1 {name=l_MTCN_S sig_type=std_logic lab=c1n}
C {lab_pin.sym} 2820 0 0 1 {name=l_MTCN_B sig_type=std_logic lab=vss}
T {MTCN: preset TG to C1's node directly: C1 never recharges through R after standby} 2850 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MTCP l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l_MTCP_D sig_type=std_logic lab=c1n}
C {lab_pin.sym} -20 300 0 0 {name=l_MTCP_G sig_type=std_logic lab=preb}
C {lab_pin.sym} 20 270 0 1 {name=l_MTCP_S sig_type=std_logic lab=lad}
C {lab_pin.sym} 20 300 0 1 {name=l_MTCP_B sig_type=std_logic lab=vdd}
T {MTCP: PMOS half} 50 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=NB0n0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l_NB0n0_D sig_type=std_logic lab=fb0}
C {lab_pin.sym} 380 300 0 0 {name=l_NB0n0_G sig_type=std_logic lab=f0}
C {lab_pin.sym} 420 330 0 1 {name=l_NB0n0_S sig_type=std_logic lab=NB0_s0}
C {lab_pin.sym} 420 300 0 1 {name=l_NB0n0_B sig_type=std_logic lab=vss}
T {NB0n0: bit gated by pre: the ladder draws no current out of preset} 450 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=NB0p0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 330 0 1 {name=l_NB0p0_D sig_type=std_logic lab=fb0}
C {lab_pin.sym} 780 300 0 0 {name=l_NB0p0_G sig_type=std_logic lab=f0}
C {lab_pin.sym} 820 270 0 1 {name=l_NB0p0_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 300 0 1 {name=l_NB0p0_B sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=NB0n1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l_NB0n1_D sig_type=std_logic lab=NB0_s0}
C {lab_pin.sym} 1180 300 0 0 {name=l_NB0n1_G sig_type=std_logic lab=pre}
C {lab_pin.sym} 1220 330 0 1 {name=l_NB0n1_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 300 0 1 {name=l_NB0n1_B sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 300 0 0 {name=NB0p1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 330 0 1 {name=l_NB0p1_D sig_type=std_logic lab=fb0}
C {lab_pin.sym} 1580 300 0 0 {name=l_NB0p1_G sig_type=std_logic lab=pre}
C {lab_pin.sym} 1620 270 0 1 {name=l_NB0p1_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 300 0 1 {name=l_NB0p1_B sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 300 0 0 {name=IB0n l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 270 0 1 {name=l_IB0n_D sig_type=std_logic lab=fd0}
C {lab_pin.sym} 1980 300 0 0 {name=l_IB0n_G sig_type=std_logic lab=fb0}
C {lab_pin.sym} 2020 330 0 1 {name=l_IB0n_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 300 0 1 {name=l_IB0n_B sig_type=std_logic lab=vss}
T {IB0n: driver ~60 Ohm << 2R = 2k: weight error ~3%, DNL < 1/2 LSB at the MSB} 2050 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 300 0 0 {name=IB0p l=0.13u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 330 0 1 {name=l_IB0p_D sig_type=std_logic lab=fd0}
C {lab_pin.sym} 2380 300 0 0 {name=l_IB0p_G sig_type=std_logic lab=fb0}
C {lab_pin.sym} 2420 270 0 1 {name=l_IB0p_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 300 0 1 {name=l_IB0p_B sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 2800 300 0 0 {name=R2B0 w=1u l=7.6u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 2800 270 0 1 {name=l_R2B0_P sig_type=std_logic lab=fd0}
C {lab_pin.sym} 2800 330 0 1 {name=l_R2B0_M sig_type=std_logic lab=l0}
T {R2B0: 2R = 2k; the MSB node (k=5) is the ladder output lad} 2850 240 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=RS0 w=1u l=3.9u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 0 570 0 1 {name=l_RS0_P sig_type=std_logic lab=l0}
C {lab_pin.sym} 0 630 0 1 {name=l_RS0_M sig_type=std_logic lab=l1}
T {RS0: R = 1k (+ half a driver's Ron); ladder Thevenin 1k: preset tau = 1.2k*52pF = 62ns, 5 tau = 0.3us} 50 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=NB1n0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l_NB1n0_D sig_type=std_logic lab=fb1}
C {lab_pin.sym} 380 600 0 0 {name=l_NB1n0_G sig_type=std_logic lab=f1}
C {lab_pin.sym} 420 630 0 1 {name=l_NB1n0_S sig_type=std_logic lab=NB1_s0}
C {lab_pin.sym} 420 600 0 1 {name=l_NB1n0_B sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=NB1p0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 630 0 1 {name=l_NB1p0_D sig_type=std_logic lab=fb1}
C {lab_pin.sym} 780 600 0 0 {name=l_NB1p0_G sig_type=std_logic lab=f1}
C {lab_pin.sym} 820 570 0 1 {name=l_NB1p0_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 600 0 1 {name=l_NB1p0_B sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=NB1n1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l_NB1n1_D sig_type=std_logic lab=NB1_s0}
C {lab_pin.sym} 1180 600 0 0 {name=l_NB1n1_G sig_type=std_logic lab=pre}
C {lab_pin.sym} 1220 630 0 1 {name=l_NB1n1_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 600 0 1 {name=l_NB1n1_B sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 600 0 0 {name=NB1p1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 630 0 1 {name=l_NB1p1_D sig_type=std_logic lab=fb1}
C {lab_pin.sym} 1580 600 0 0 {name=l_NB1p1_G sig_type=std_logic lab=pre}
C {lab_pin.sym} 1620 570 0 1 {name=l_NB1p1_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 600 0 1 {name=l_NB1p1_B sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 600 0 0 {name=IB1n l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 570 0 1 {name=l_IB1n_D sig_type=std_logic lab=fd1}
C {lab_pin.sym} 1980 600 0 0 {name=l_IB1n_G sig_type=std_logic lab=fb1}
C {lab_pin.sym} 2020 630 0 1 {name=l_IB1n_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 600 0 1 {name=l_IB1n_B sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 600 0 0 {name=IB1p l=0.13u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 630 0 1 {name=l_IB1p_D sig_type=std_logic lab=fd1}
C {lab_pin.sym} 2380 600 0 0 {name=l_IB1p_G sig_type=std_logic lab=fb1}
C {lab_pin.sym} 2420 570 0 1 {name=l_IB1p_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 600 0 1 {name=l_IB1p_B sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 2800 600 0 0 {name=R2B1 w=1u l=7.6u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 2800 570 0 1 {name=l_R2B1_P sig_type=std_logic lab=fd1}
C {lab_pin.sym} 2800 630 0 1 {name=l_R2B1_M sig_type=std_logic lab=l1}
C {sg13g2_pr/rppd.sym} 0 900 0 0 {name=RS1 w=1u l=3.9u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 0 870 0 1 {name=l_RS1_P sig_type=std_logic lab=l1}
C {lab_pin.sym} 0 930 0 1 {name=l_RS1_M sig_type=std_logic lab=l2}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 900 0 0 {name=NB2n0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 870 0 1 {name=l_NB2n0_D sig_type=std_logic lab=fb2}
C {lab_pin.sym} 380 900 0 0 {name=l_NB2n0_G sig_type=std_logic lab=f2}
C {lab_pin.sym} 420 930 0 1 {name=l_NB2n0_S sig_type=std_logic lab=NB2_s0}
C {lab_pin.sym} 420 900 0 1 {name=l_NB2n0_B sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 900 0 0 {name=NB2p0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 930 0 1 {name=l_NB2p0_D sig_type=std_logic lab=fb2}
C {lab_pin.sym} 780 900 0 0 {name=l_NB2p0_G sig_type=std_logic lab=f2}
C {lab_pin.sym} 820 870 0 1 {name=l_NB2p0_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 900 0 1 {name=l_NB2p0_B sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 900 0 0 {name=NB2n1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 870 0 1 {name=l_NB2n1_D sig_type=std_logic lab=NB2_s0}
C {lab_pin.sym} 1180 900 0 0 {name=l_NB2n1_G sig_type=std_logic lab=pre}
C {lab_pin.sym} 1220 930 0 1 {name=l_NB2n1_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 900 0 1 {name=l_NB2n1_B sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 900 0 0 {name=NB2p1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 930 0 1 {name=l_NB2p1_D sig_type=std_logic lab=fb2}
C {lab_pin.sym} 1580 900 0 0 {name=l_NB2p1_G sig_type=std_logic lab=pre}
C {lab_pin.sym} 1620 870 0 1 {name=l_NB2p1_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 900 0 1 {name=l_NB2p1_B sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 900 0 0 {name=IB2n l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 870 0 1 {name=l_IB2n_D sig_type=std_logic lab=fd2}
C {lab_pin.sym} 1980 900 0 0 {name=l_IB2n_G sig_type=std_logic lab=fb2}
C {lab_pin.sym} 2020 930 0 1 {name=l_IB2n_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 900 0 1 {name=l_IB2n_B sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 900 0 0 {name=IB2p l=0.13u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 930 0 1 {name=l_IB2p_D sig_type=std_logic lab=fd2}
C {lab_pin.sym} 2380 900 0 0 {name=l_IB2p_G sig_type=std_logic lab=fb2}
C {lab_pin.sym} 2420 870 0 1 {name=l_IB2p_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 900 0 1 {name=l_IB2p_B sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 2800 900 0 0 {name=R2B2 w=1u l=7.6u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 2800 870 0 1 {name=l_R2B2_P sig_type=std_logic lab=fd2}
C {lab_pin.sym} 2800 930 0 1 {name=l_R2B2_M sig_type=std_logic lab=l2}
C {sg13g2_pr/rppd.sym} 0 1200 0 0 {name=RS2 w=1u l=3.9u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 0 1170 0 1 {name=l_RS2_P sig_type=std_logic lab=l2}
C {lab_pin.sym} 0 1230 0 1 {name=l_RS2_M sig_type=std_logic lab=l3}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1200 0 0 {name=NB3n0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 1 {name=l_NB3n0_D sig_type=std_logic lab=fb3}
C {lab_pin.sym} 380 1200 0 0 {name=l_NB3n0_G sig_type=std_logic lab=f3}
C {lab_pin.sym} 420 1230 0 1 {name=l_NB3n0_S sig_type=std_logic lab=NB3_s0}
C {lab_pin.sym} 420 1200 0 1 {name=l_NB3n0_B sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1200 0 0 {name=NB3p0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1230 0 1 {name=l_NB3p0_D sig_type=std_logic lab=fb3}
C {lab_pin.sym} 780 1200 0 0 {name=l_NB3p0_G sig_type=std_logic lab=f3}
C {lab_pin.sym} 820 1170 0 1 {name=l_NB3p0_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 1200 0 1 {name=l_NB3p0_B sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=NB3n1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 1 {name=l_NB3n1_D sig_type=std_logic lab=NB3_s0}
C {lab_pin.sym} 1180 1200 0 0 {name=l_NB3n1_G sig_type=std_logic lab=pre}
C {lab_pin.sym} 1220 1230 0 1 {name=l_NB3n1_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 1200 0 1 {name=l_NB3n1_B sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1200 0 0 {name=NB3p1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1230 0 1 {name=l_NB3p1_D sig_type=std_logic lab=fb3}
C {lab_pin.sym} 1580 1200 0 0 {name=l_NB3p1_G sig_type=std_logic lab=pre}
C {lab_pin.sym} 1620 1170 0 1 {name=l_NB3p1_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 1200 0 1 {name=l_NB3p1_B sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1200 0 0 {name=IB3n l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 1 {name=l_IB3n_D sig_type=std_logic lab=fd3}
C {lab_pin.sym} 1980 1200 0 0 {name=l_IB3n_G sig_type=std_logic lab=fb3}
C {lab_pin.sym} 2020 1230 0 1 {name=l_IB3n_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 1200 0 1 {name=l_IB3n_B sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1200 0 0 {name=IB3p l=0.13u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1230 0 1 {name=l_IB3p_D sig_type=std_logic lab=fd3}
C {lab_pin.sym} 2380 1200 0 0 {name=l_IB3p_G sig_type=std_logic lab=fb3}
C {lab_pin.sym} 2420 1170 0 1 {name=l_IB3p_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 1200 0 1 {name=l_IB3p_B sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 2800 1200 0 0 {name=R2B3 w=1u l=7.6u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 2800 1170 0 1 {name=l_R2B3_P sig_type=std_logic lab=fd3}
C {lab_pin.sym} 2800 1230 0 1 {name=l_R2B3_M sig_type=std_logic lab=l3}
C {sg13g2_pr/rppd.sym} 0 1500 0 0 {name=RS3 w=1u l=3.9u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 0 1470 0 1 {name=l_RS3_P sig_type=std_logic lab=l3}
C {lab_pin.sym} 0 1530 0 1 {name=l_RS3_M sig_type=std_logic lab=l4}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1500 0 0 {name=NB4n0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1470 0 1 {name=l_NB4n0_D sig_type=std_logic lab=fb4}
C {lab_pin.sym} 380 1500 0 0 {name=l_NB4n0_G sig_type=std_logic lab=f4}
C {lab_pin.sym} 420 1530 0 1 {name=l_NB4n0_S sig_type=std_logic lab=NB4_s0}
C {lab_pin.sym} 420 1500 0 1 {name=l_NB4n0_B sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1500 0 0 {name=NB4p0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1530 0 1 {name=l_NB4p0_D sig_type=std_logic lab=fb4}
C {lab_pin.sym} 780 1500 0 0 {name=l_NB4p0_G sig_type=std_logic lab=f4}
C {lab_pin.sym} 820 1470 0 1 {name=l_NB4p0_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 1500 0 1 {name=l_NB4p0_B sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1500 0 0 {name=NB4n1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 1 {name=l_NB4n1_D sig_type=std_logic lab=NB4_s0}
C {lab_pin.sym} 1180 1500 0 0 {name=l_NB4n1_G sig_type=std_logic lab=pre}
C {lab_pin.sym} 1220 1530 0 1 {name=l_NB4n1_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 1500 0 1 {name=l_NB4n1_B sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1500 0 0 {name=NB4p1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1530 0 1 {name=l_NB4p1_D sig_type=std_logic lab=fb4}
C {lab_pin.sym} 1580 1500 0 0 {name=l_NB4p1_G sig_type=std_logic lab=pre}
C {lab_pin.sym} 1620 1470 0 1 {name=l_NB4p1_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 1500 0 1 {name=l_NB4p1_B sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1500 0 0 {name=IB4n l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1470 0 1 {name=l_IB4n_D sig_type=std_logic lab=fd4}
C {lab_pin.sym} 1980 1500 0 0 {name=l_IB4n_G sig_type=std_logic lab=fb4}
C {lab_pin.sym} 2020 1530 0 1 {name=l_IB4n_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 1500 0 1 {name=l_IB4n_B sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1500 0 0 {name=IB4p l=0.13u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1530 0 1 {name=l_IB4p_D sig_type=std_logic lab=fd4}
C {lab_pin.sym} 2380 1500 0 0 {name=l_IB4p_G sig_type=std_logic lab=fb4}
C {lab_pin.sym} 2420 1470 0 1 {name=l_IB4p_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 1500 0 1 {name=l_IB4p_B sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 2800 1500 0 0 {name=R2B4 w=1u l=7.6u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 2800 1470 0 1 {name=l_R2B4_P sig_type=std_logic lab=fd4}
C {lab_pin.sym} 2800 1530 0 1 {name=l_R2B4_M sig_type=std_logic lab=l4}
C {sg13g2_pr/rppd.sym} 0 1800 0 0 {name=RS4 w=1u l=3.9u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 0 1770 0 1 {name=l_RS4_P sig_type=std_logic lab=l4}
C {lab_pin.sym} 0 1830 0 1 {name=l_RS4_M sig_type=std_logic lab=lad}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1800 0 0 {name=NB5n0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1770 0 1 {name=l_NB5n0_D sig_type=std_logic lab=fb5}
C {lab_pin.sym} 380 1800 0 0 {name=l_NB5n0_G sig_type=std_logic lab=f5}
C {lab_pin.sym} 420 1830 0 1 {name=l_NB5n0_S sig_type=std_logic lab=NB5_s0}
C {lab_pin.sym} 420 1800 0 1 {name=l_NB5n0_B sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1800 0 0 {name=NB5p0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1830 0 1 {name=l_NB5p0_D sig_type=std_logic lab=fb5}
C {lab_pin.sym} 780 1800 0 0 {name=l_NB5p0_G sig_type=std_logic lab=f5}
C {lab_pin.sym} 820 1770 0 1 {name=l_NB5p0_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 1800 0 1 {name=l_NB5p0_B sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1800 0 0 {name=NB5n1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1770 0 1 {name=l_NB5n1_D sig_type=std_logic lab=NB5_s0}
C {lab_pin.sym} 1180 1800 0 0 {name=l_NB5n1_G sig_type=std_logic lab=pre}
C {lab_pin.sym} 1220 1830 0 1 {name=l_NB5n1_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 1800 0 1 {name=l_NB5n1_B sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1800 0 0 {name=NB5p1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1830 0 1 {name=l_NB5p1_D sig_type=std_logic lab=fb5}
C {lab_pin.sym} 1580 1800 0 0 {name=l_NB5p1_G sig_type=std_logic lab=pre}
C {lab_pin.sym} 1620 1770 0 1 {name=l_NB5p1_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 1800 0 1 {name=l_NB5p1_B sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1800 0 0 {name=IB5n l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1770 0 1 {name=l_IB5n_D sig_type=std_logic lab=fd5}
C {lab_pin.sym} 1980 1800 0 0 {name=l_IB5n_G sig_type=std_logic lab=fb5}
C {lab_pin.sym} 2020 1830 0 1 {name=l_IB5n_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 1800 0 1 {name=l_IB5n_B sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1800 0 0 {name=IB5p l=0.13u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1830 0 1 {name=l_IB5p_D sig_type=std_logic lab=fd5}
C {lab_pin.sym} 2380 1800 0 0 {name=l_IB5p_G sig_type=std_logic lab=fb5}
C {lab_pin.sym} 2420 1770 0 1 {name=l_IB5p_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 1800 0 1 {name=l_IB5p_B sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 2800 1800 0 0 {name=R2B5 w=1u l=7.6u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 2800 1770 0 1 {name=l_R2B5_P sig_type=std_logic lab=fd5}
C {lab_pin.sym} 2800 1830 0 1 {name=l_R2B5_M sig_type=std_logic lab=lad}
C {sg13g2_pr/rppd.sym} 0 2100 0 0 {name=RT w=1u l=7.6u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 0 2070 0 1 {name=l_RT_P sig_type=std_logic lab=l0}
C {lab_pin.sym} 0 2130 0 1 {name=l_RT_M sig_type=std_logic lab=vss}
T {RT: termination 2R} 50 2040 0 0 0.15 0.15 {}
C {iopin.sym} -400 -300 0 0 {name=p0 lab=vctrl}
C {iopin.sym} -400 -280 0 0 {name=p1 lab=pre}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=f5}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=f4}
C {iopin.sym} -400 -220 0 0 {name=p4 lab=f3}
C {iopin.sym} -400 -200 0 0 {name=p5 lab=f2}
C {iopin.sym} -400 -180 0 0 {name=p6 lab=f1}
C {iopin.sym} -400 -160 0 0 {name=p7 lab=f0}
C {iopin.sym} -400 -140 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 -120 0 0 {name=p9 lab=vss}
