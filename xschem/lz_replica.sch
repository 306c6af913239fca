v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lz_replica: replica threshold V0, end level VEND (V0 - 6 n UT), start servo (1/8 replica of the 24 branch units against 2 rppd unit segments), followers VPRE1..3, VPRED} 0 -400 0 0 0.3 0.3 {}
C {devices/iopin.sym} -300 -300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -270 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -300 -240 0 0 {name=p3 lab=VCMR}
C {devices/iopin.sym} -300 -210 0 0 {name=p4 lab=IB}
C {devices/opin.sym} -300 -180 0 0 {name=p5 lab=V0}
C {devices/opin.sym} -300 -150 0 0 {name=p6 lab=VPRE1}
C {devices/opin.sym} -300 -120 0 0 {name=p7 lab=VPRE2}
C {devices/opin.sym} -300 -90 0 0 {name=p8 lab=VPRE3}
C {devices/opin.sym} -300 -60 0 0 {name=p9 lab=VPRED}
C {devices/opin.sym} -300 -30 0 0 {name=p10 lab=VEND}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP0 l=2u w=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=IB}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=IB}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {IB diode: 2 PMOS units carry the 5 uA that lz_bias sinks; every source below is a unit (2.5 uA)} 40 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MP1 l=2u w=2u ng=1 m=3 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 30 0 1 {name=l5 lab=VA}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=IB}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 420 0 0 1 {name=l8 lab=VDD}
T {reference leg 7.5 uA} 440 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MP2 l=2u w=2u ng=1 m=3 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 30 0 1 {name=l9 lab=VB}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=IB}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 820 0 0 1 {name=l12 lab=VDD}
T {replica leg 7.5 uA (same as reference)} 840 40 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=R1 w=1e-6 l=7.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l13 lab=VA}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l14 lab=MA}
T {R_ref upper half: one rppd unit segment (2.02k), the segment R_END is built from (25 of them); R_ref = 4.04k = 8 x 505 Ohm: the span is a ratio of segments} 1240 40 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1600 0 0 0 {name=R2 w=1e-6 l=7.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1600 -30 0 0 {name=l15 lab=MA}
C {devices/lab_pin.sym} 1600 30 0 0 {name=l16 lab=C}
T {R_ref lower half, second unit segment; midpoint MA is held at VCMR, so the replica sits symmetric about VCM (no VDS/2 error)} 1640 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MR1a l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l17 lab=VB}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l18 lab=VPRE1}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l19 lab=r1}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l20 lab=VSS}
T {replica: 3 network units in parallel (24/8), one on each follower; W=2u L=1u like every branch unit} 2040 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=MR1b l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 -30 0 1 {name=l21 lab=C}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l22 lab=VPRE1}
C {devices/lab_pin.sym} 2420 30 0 1 {name=l23 lab=r1}
C {devices/lab_pin.sym} 2420 0 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 0 0 0 {name=MR2a l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 -30 0 1 {name=l25 lab=VB}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l26 lab=VPRE2}
C {devices/lab_pin.sym} 2820 30 0 1 {name=l27 lab=r2}
C {devices/lab_pin.sym} 2820 0 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MR2b l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l29 lab=C}
C {devices/lab_pin.sym} -20 300 0 0 {name=l30 lab=VPRE2}
C {devices/lab_pin.sym} 20 330 0 1 {name=l31 lab=r2}
C {devices/lab_pin.sym} 20 300 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=MR3a l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 1 {name=l33 lab=VB}
C {devices/lab_pin.sym} 380 300 0 0 {name=l34 lab=VPRE3}
C {devices/lab_pin.sym} 420 330 0 1 {name=l35 lab=r3}
C {devices/lab_pin.sym} 420 300 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=MR3b l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 1 {name=l37 lab=C}
C {devices/lab_pin.sym} 780 300 0 0 {name=l38 lab=VPRE3}
C {devices/lab_pin.sym} 820 330 0 1 {name=l39 lab=r3}
C {devices/lab_pin.sym} 820 300 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=MC0 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l41 lab=TC}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l42 lab=IB}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l44 lab=VDD}
T {C buffer tail 2.5 uA} 1240 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 300 0 0 {name=MC1 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 330 0 1 {name=l45 lab=XC}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l46 lab=VCMR}
C {devices/lab_pin.sym} 1620 270 0 1 {name=l47 lab=TC}
C {devices/lab_pin.sym} 1620 300 0 1 {name=l48 lab=TC}
T {C buffer pair: VCMR gate (no DC load) against MA} 1640 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 300 0 0 {name=MC2 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 330 0 1 {name=l49 lab=YC}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l50 lab=MA}
C {devices/lab_pin.sym} 2020 270 0 1 {name=l51 lab=TC}
C {devices/lab_pin.sym} 2020 300 0 1 {name=l52 lab=TC}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 300 0 0 {name=MC3 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 270 0 1 {name=l53 lab=YC}
C {devices/lab_pin.sym} 2380 300 0 0 {name=l54 lab=YC}
C {devices/lab_pin.sym} 2420 330 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 2420 300 0 1 {name=l56 lab=VSS}
T {mirror load} 2440 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 300 0 0 {name=MC4 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 270 0 1 {name=l57 lab=XC}
C {devices/lab_pin.sym} 2780 300 0 0 {name=l58 lab=YC}
C {devices/lab_pin.sym} 2820 330 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 2820 300 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MC5 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l61 lab=C}
C {devices/lab_pin.sym} -20 600 0 0 {name=l62 lab=XC}
C {devices/lab_pin.sym} 20 630 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 20 600 0 1 {name=l64 lab=VSS}
T {sink for both legs and the V0 and VEND units (15 uA)} 40 640 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 400 600 0 0 {name=CC1 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 570 0 0 {name=l65 lab=C}
C {devices/lab_pin.sym} 400 630 0 0 {name=l66 lab=XC}
T {Miller 0.6 pF: C-buffer UGF ~8 MHz, sink pole far above} 440 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=MT0 l=40u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 630 0 1 {name=l67 lab=V0}
C {devices/lab_pin.sym} 780 600 0 0 {name=l68 lab=IB}
C {devices/lab_pin.sym} 820 570 0 1 {name=l69 lab=VDD}
C {devices/lab_pin.sym} 820 600 0 1 {name=l70 lab=VDD}
T {threshold current ~19 nA (~10 nA per unit W/L, as the first cut): V0 = VCMR + VGS of a unit at threshold, ~0.52 V at tt} 840 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MT1a l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l71 lab=V0}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l72 lab=V0}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l73 lab=t1}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l74 lab=VSS}
T {replica threshold: one network unit, diode-connected, source on MA (= VCM); the knee reference of the ramps' turn-off} 1240 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=MT1b l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 570 0 1 {name=l75 lab=MA}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l76 lab=V0}
C {devices/lab_pin.sym} 1620 630 0 1 {name=l77 lab=t1}
C {devices/lab_pin.sym} 1620 600 0 1 {name=l78 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2000 600 0 0 {name=CT1 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 570 0 0 {name=l79 lab=V0}
C {devices/lab_pin.sym} 2000 630 0 0 {name=l80 lab=VSS}
T {V0 filter 1 pF (V0 feeds gates only)} 2040 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 600 0 0 {name=MEU l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 570 0 1 {name=l81 lab=VDD}
C {devices/lab_pin.sym} 2380 600 0 0 {name=l82 lab=V0}
C {devices/lab_pin.sym} 2420 630 0 1 {name=l83 lab=VEND}
C {devices/lab_pin.sym} 2420 600 0 1 {name=l84 lab=VSS}
T {start-up follower from V0: lifts VEND at power-up (1.4 nA alone would take ~0.5 ms); at the end level, 6 n UT under its gate, it passes ~1 % of VEND's current} 2440 640 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2800 600 0 0 {name=CE1 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2800 570 0 0 {name=l85 lab=VEND}
C {devices/lab_pin.sym} 2800 630 0 0 {name=l86 lab=VSS}
T {VEND filter 0.15 pF: VEND feeds gates only (the VD clamp bias); small, so VEND settles on its diodes within ~30 us of power-up} 2840 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=ME0 l=40u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 930 0 1 {name=l87 lab=NE}
C {devices/lab_pin.sym} -20 900 0 0 {name=l88 lab=IB}
C {devices/lab_pin.sym} 20 870 0 1 {name=l89 lab=VDD}
C {devices/lab_pin.sym} 20 900 0 1 {name=l90 lab=VDD}
T {~20 nA for the VEND source} 40 940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 900 0 0 {name=ME1 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 870 0 1 {name=l91 lab=NE}
C {devices/lab_pin.sym} 380 900 0 0 {name=l92 lab=NE}
C {devices/lab_pin.sym} 420 930 0 1 {name=l93 lab=VSS}
C {devices/lab_pin.sym} 420 900 0 1 {name=l94 lab=VSS}
T {NMOS sink unit diode} 440 940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 900 0 0 {name=ME2 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 870 0 1 {name=l95 lab=PE}
C {devices/lab_pin.sym} 780 900 0 0 {name=l96 lab=NE}
C {devices/lab_pin.sym} 820 930 0 1 {name=l97 lab=VSS}
C {devices/lab_pin.sym} 820 900 0 1 {name=l98 lab=VSS}
T {20 nA out of the PMOS divider diode} 840 940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 900 0 0 {name=ME3 l=2u w=1u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 930 0 1 {name=l99 lab=PE}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l100 lab=PE}
C {devices/lab_pin.sym} 1220 870 0 1 {name=l101 lab=VDD}
C {devices/lab_pin.sym} 1220 900 0 1 {name=l102 lab=VDD}
T {divider diode: 16 PMOS mirror units (W=1u L=2u)} 1240 940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 900 0 0 {name=ME4a l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 930 0 1 {name=l103 lab=e1}
C {devices/lab_pin.sym} 1580 900 0 0 {name=l104 lab=PE}
C {devices/lab_pin.sym} 1620 870 0 1 {name=l105 lab=VDD}
C {devices/lab_pin.sym} 1620 900 0 1 {name=l106 lab=VDD}
T {two PMOS units in series: ~1.2 nA into the VEND diodes (1/32 of 23 nA, and the stack holds it against VEND); the stack holds its current against VEND (one unit alone ran 1.6 nA on its drain-induced barrier lowering)} 1640 940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 900 0 0 {name=ME4b l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 930 0 1 {name=l107 lab=VEND}
C {devices/lab_pin.sym} 1980 900 0 0 {name=l108 lab=PE}
C {devices/lab_pin.sym} 2020 870 0 1 {name=l109 lab=e1}
C {devices/lab_pin.sym} 2020 900 0 1 {name=l110 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 900 0 0 {name=MV1a l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 870 0 1 {name=l111 lab=VEND}
C {devices/lab_pin.sym} 2380 900 0 0 {name=l112 lab=VEND}
C {devices/lab_pin.sym} 2420 930 0 1 {name=l113 lab=v1}
C {devices/lab_pin.sym} 2420 900 0 1 {name=l114 lab=VSS}
T {end level: 24 network units in parallel, diode-connected, source on MA, at ~1.2 nA: about 1/380 of the V0 unit's current density, so VEND = V0 - n UT ln 380, about V0 - 5.9 n UT (0.19 V at 27 C, 0.22 V at 85 C), with V0's device, body bias and process; the branches together conduct < 1 % of 1/R_END there. VEND is the trim's end level and the VD clamp's bias (gates only)} 2440 940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 900 0 0 {name=MV1b l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 870 0 1 {name=l115 lab=MA}
C {devices/lab_pin.sym} 2780 900 0 0 {name=l116 lab=VEND}
C {devices/lab_pin.sym} 2820 930 0 1 {name=l117 lab=v1}
C {devices/lab_pin.sym} 2820 900 0 1 {name=l118 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MV2a l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l119 lab=VEND}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l120 lab=VEND}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l121 lab=v2}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l122 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1200 0 0 {name=MV2b l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1170 0 1 {name=l123 lab=MA}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l124 lab=VEND}
C {devices/lab_pin.sym} 420 1230 0 1 {name=l125 lab=v2}
C {devices/lab_pin.sym} 420 1200 0 1 {name=l126 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1200 0 0 {name=MV3a l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1170 0 1 {name=l127 lab=VEND}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l128 lab=VEND}
C {devices/lab_pin.sym} 820 1230 0 1 {name=l129 lab=v3}
C {devices/lab_pin.sym} 820 1200 0 1 {name=l130 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=MV3b l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1170 0 1 {name=l131 lab=MA}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l132 lab=VEND}
C {devices/lab_pin.sym} 1220 1230 0 1 {name=l133 lab=v3}
C {devices/lab_pin.sym} 1220 1200 0 1 {name=l134 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1200 0 0 {name=MV4a l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 1170 0 1 {name=l135 lab=VEND}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l136 lab=VEND}
C {devices/lab_pin.sym} 1620 1230 0 1 {name=l137 lab=v4}
C {devices/lab_pin.sym} 1620 1200 0 1 {name=l138 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1200 0 0 {name=MV4b l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 1170 0 1 {name=l139 lab=MA}
C {devices/lab_pin.sym} 1980 1200 0 0 {name=l140 lab=VEND}
C {devices/lab_pin.sym} 2020 1230 0 1 {name=l141 lab=v4}
C {devices/lab_pin.sym} 2020 1200 0 1 {name=l142 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1200 0 0 {name=MV5a l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 1170 0 1 {name=l143 lab=VEND}
C {devices/lab_pin.sym} 2380 1200 0 0 {name=l144 lab=VEND}
C {devices/lab_pin.sym} 2420 1230 0 1 {name=l145 lab=v5}
C {devices/lab_pin.sym} 2420 1200 0 1 {name=l146 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1200 0 0 {name=MV5b l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 1170 0 1 {name=l147 lab=MA}
C {devices/lab_pin.sym} 2780 1200 0 0 {name=l148 lab=VEND}
C {devices/lab_pin.sym} 2820 1230 0 1 {name=l149 lab=v5}
C {devices/lab_pin.sym} 2820 1200 0 1 {name=l150 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=MV6a l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l151 lab=VEND}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l152 lab=VEND}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l153 lab=v6}
C {devices/lab_pin.sym} 20 1500 0 1 {name=l154 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1500 0 0 {name=MV6b l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1470 0 1 {name=l155 lab=MA}
C {devices/lab_pin.sym} 380 1500 0 0 {name=l156 lab=VEND}
C {devices/lab_pin.sym} 420 1530 0 1 {name=l157 lab=v6}
C {devices/lab_pin.sym} 420 1500 0 1 {name=l158 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1500 0 0 {name=MV7a l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1470 0 1 {name=l159 lab=VEND}
C {devices/lab_pin.sym} 780 1500 0 0 {name=l160 lab=VEND}
C {devices/lab_pin.sym} 820 1530 0 1 {name=l161 lab=v7}
C {devices/lab_pin.sym} 820 1500 0 1 {name=l162 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1500 0 0 {name=MV7b l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1470 0 1 {name=l163 lab=MA}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l164 lab=VEND}
C {devices/lab_pin.sym} 1220 1530 0 1 {name=l165 lab=v7}
C {devices/lab_pin.sym} 1220 1500 0 1 {name=l166 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1500 0 0 {name=MV8a l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 1470 0 1 {name=l167 lab=VEND}
C {devices/lab_pin.sym} 1580 1500 0 0 {name=l168 lab=VEND}
C {devices/lab_pin.sym} 1620 1530 0 1 {name=l169 lab=v8}
C {devices/lab_pin.sym} 1620 1500 0 1 {name=l170 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1500 0 0 {name=MV8b l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 1470 0 1 {name=l171 lab=MA}
C {devices/lab_pin.sym} 1980 1500 0 0 {name=l172 lab=VEND}
C {devices/lab_pin.sym} 2020 1530 0 1 {name=l173 lab=v8}
C {devices/lab_pin.sym} 2020 1500 0 1 {name=l174 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1500 0 0 {name=MV9a l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 1470 0 1 {name=l175 lab=VEND}
C {devices/lab_pin.sym} 2380 1500 0 0 {name=l176 lab=VEND}
C {devices/lab_pin.sym} 2420 1530 0 1 {name=l177 lab=v9}
C {devices/lab_pin.sym} 2420 1500 0 1 {name=l178 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1500 0 0 {name=MV9b l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 1470 0 1 {name=l179 lab=MA}
C {devices/lab_pin.sym} 2780 1500 0 0 {name=l180 lab=VEND}
C {devices/lab_pin.sym} 2820 1530 0 1 {name=l181 lab=v9}
C {devices/lab_pin.sym} 2820 1500 0 1 {name=l182 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=MV10a l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1770 0 1 {name=l183 lab=VEND}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l184 lab=VEND}
C {devices/lab_pin.sym} 20 1830 0 1 {name=l185 lab=v10}
C {devices/lab_pin.sym} 20 1800 0 1 {name=l186 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1800 0 0 {name=MV10b l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1770 0 1 {name=l187 lab=MA}
C {devices/lab_pin.sym} 380 1800 0 0 {name=l188 lab=VEND}
C {devices/lab_pin.sym} 420 1830 0 1 {name=l189 lab=v10}
C {devices/lab_pin.sym} 420 1800 0 1 {name=l190 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1800 0 0 {name=MV11a l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1770 0 1 {name=l191 lab=VEND}
C {devices/lab_pin.sym} 780 1800 0 0 {name=l192 lab=VEND}
C {devices/lab_pin.sym} 820 1830 0 1 {name=l193 lab=v11}
C {devices/lab_pin.sym} 820 1800 0 1 {name=l194 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1800 0 0 {name=MV11b l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1770 0 1 {name=l195 lab=MA}
C {devices/lab_pin.sym} 1180 1800 0 0 {name=l196 lab=VEND}
C {devices/lab_pin.sym} 1220 1830 0 1 {name=l197 lab=v11}
C {devices/lab_pin.sym} 1220 1800 0 1 {name=l198 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1800 0 0 {name=MV12a l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 1770 0 1 {name=l199 lab=VEND}
C {devices/lab_pin.sym} 1580 1800 0 0 {name=l200 lab=VEND}
C {devices/lab_pin.sym} 1620 1830 0 1 {name=l201 lab=v12}
C {devices/lab_pin.sym} 1620 1800 0 1 {name=l202 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1800 0 0 {name=MV12b l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 1770 0 1 {name=l203 lab=MA}
C {devices/lab_pin.sym} 1980 1800 0 0 {name=l204 lab=VEND}
C {devices/lab_pin.sym} 2020 1830 0 1 {name=l205 lab=v12}
C {devices/lab_pin.sym} 2020 1800 0 1 {name=l206 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1800 0 0 {name=MV13a l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 1770 0 1 {name=l207 lab=VEND}
C {devices/lab_pin.sym} 2380 1800 0 0 {name=l208 lab=VEND}
C {devices/lab_pin.sym} 2420 1830 0 1 {name=l209 lab=v13}
C {devices/lab_pin.sym} 2420 1800 0 1 {name=l210 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1800 0 0 {name=MV13b l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 1770 0 1 {name=l211 lab=MA}
C {devices/lab_pin.sym} 2780 1800 0 0 {name=l212 lab=VEND}
C {devices/lab_pin.sym} 2820 1830 0 1 {name=l213 lab=v13}
C {devices/lab_pin.sym} 2820 1800 0 1 {name=l214 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2100 0 0 {name=MV14a l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2070 0 1 {name=l215 lab=VEND}
C {devices/lab_pin.sym} -20 2100 0 0 {name=l216 lab=VEND}
C {devices/lab_pin.sym} 20 2130 0 1 {name=l217 lab=v14}
C {devices/lab_pin.sym} 20 2100 0 1 {name=l218 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2100 0 0 {name=MV14b l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 2070 0 1 {name=l219 lab=MA}
C {devices/lab_pin.sym} 380 2100 0 0 {name=l220 lab=VEND}
C {devices/lab_pin.sym} 420 2130 0 1 {name=l221 lab=v14}
C {devices/lab_pin.sym} 420 2100 0 1 {name=l222 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2100 0 0 {name=MV15a l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 2070 0 1 {name=l223 lab=VEND}
C {devices/lab_pin.sym} 780 2100 0 0 {name=l224 lab=VEND}
C {devices/lab_pin.sym} 820 2130 0 1 {name=l225 lab=v15}
C {devices/lab_pin.sym} 820 2100 0 1 {name=l226 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2100 0 0 {name=MV15b l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 2070 0 1 {name=l227 lab=MA}
C {devices/lab_pin.sym} 1180 2100 0 0 {name=l228 lab=VEND}
C {devices/lab_pin.sym} 1220 2130 0 1 {name=l229 lab=v15}
C {devices/lab_pin.sym} 1220 2100 0 1 {name=l230 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2100 0 0 {name=MV16a l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 2070 0 1 {name=l231 lab=VEND}
C {devices/lab_pin.sym} 1580 2100 0 0 {name=l232 lab=VEND}
C {devices/lab_pin.sym} 1620 2130 0 1 {name=l233 lab=v16}
C {devices/lab_pin.sym} 1620 2100 0 1 {name=l234 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2100 0 0 {name=MV16b l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 2070 0 1 {name=l235 lab=MA}
C {devices/lab_pin.sym} 1980 2100 0 0 {name=l236 lab=VEND}
C {devices/lab_pin.sym} 2020 2130 0 1 {name=l237 lab=v16}
C {devices/lab_pin.sym} 2020 2100 0 1 {name=l238 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 2100 0 0 {name=MV17a l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 2070 0 1 {name=l239 lab=VEND}
C {devices/lab_pin.sym} 2380 2100 0 0 {name=l240 lab=VEND}
C {devices/lab_pin.sym} 2420 2130 0 1 {name=l241 lab=v17}
C {devices/lab_pin.sym} 2420 2100 0 1 {name=l242 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 2100 0 0 {name=MV17b l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 2070 0 1 {name=l243 lab=MA}
C {devices/lab_pin.sym} 2780 2100 0 0 {name=l244 lab=VEND}
C {devices/lab_pin.sym} 2820 2130 0 1 {name=l245 lab=v17}
C {devices/lab_pin.sym} 2820 2100 0 1 {name=l246 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2400 0 0 {name=MV18a l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2370 0 1 {name=l247 lab=VEND}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l248 lab=VEND}
C {devices/lab_pin.sym} 20 2430 0 1 {name=l249 lab=v18}
C {devices/lab_pin.sym} 20 2400 0 1 {name=l250 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2400 0 0 {name=MV18b l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 2370 0 1 {name=l251 lab=MA}
C {devices/lab_pin.sym} 380 2400 0 0 {name=l252 lab=VEND}
C {devices/lab_pin.sym} 420 2430 0 1 {name=l253 lab=v18}
C {devices/lab_pin.sym} 420 2400 0 1 {name=l254 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2400 0 0 {name=MV19a l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 2370 0 1 {name=l255 lab=VEND}
C {devices/lab_pin.sym} 780 2400 0 0 {name=l256 lab=VEND}
C {devices/lab_pin.sym} 820 2430 0 1 {name=l257 lab=v19}
C {devices/lab_pin.sym} 820 2400 0 1 {name=l258 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2400 0 0 {name=MV19b l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 2370 0 1 {name=l259 lab=MA}
C {devices/lab_pin.sym} 1180 2400 0 0 {name=l260 lab=VEND}
C {devices/lab_pin.sym} 1220 2430 0 1 {name=l261 lab=v19}
C {devices/lab_pin.sym} 1220 2400 0 1 {name=l262 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2400 0 0 {name=MV20a l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 2370 0 1 {name=l263 lab=VEND}
C {devices/lab_pin.sym} 1580 2400 0 0 {name=l264 lab=VEND}
C {devices/lab_pin.sym} 1620 2430 0 1 {name=l265 lab=v20}
C {devices/lab_pin.sym} 1620 2400 0 1 {name=l266 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2400 0 0 {name=MV20b l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 2370 0 1 {name=l267 lab=MA}
C {devices/lab_pin.sym} 1980 2400 0 0 {name=l268 lab=VEND}
C {devices/lab_pin.sym} 2020 2430 0 1 {name=l269 lab=v20}
C {devices/lab_pin.sym} 2020 2400 0 1 {name=l270 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 2400 0 0 {name=MV21a l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 2370 0 1 {name=l271 lab=VEND}
C {devices/lab_pin.sym} 2380 2400 0 0 {name=l272 lab=VEND}
C {devices/lab_pin.sym} 2420 2430 0 1 {name=l273 lab=v21}
C {devices/lab_pin.sym} 2420 2400 0 1 {name=l274 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 2400 0 0 {name=MV21b l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 2370 0 1 {name=l275 lab=MA}
C {devices/lab_pin.sym} 2780 2400 0 0 {name=l276 lab=VEND}
C {devices/lab_pin.sym} 2820 2430 0 1 {name=l277 lab=v21}
C {devices/lab_pin.sym} 2820 2400 0 1 {name=l278 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2700 0 0 {name=MV22a l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2670 0 1 {name=l279 lab=VEND}
C {devices/lab_pin.sym} -20 2700 0 0 {name=l280 lab=VEND}
C {devices/lab_pin.sym} 20 2730 0 1 {name=l281 lab=v22}
C {devices/lab_pin.sym} 20 2700 0 1 {name=l282 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2700 0 0 {name=MV22b l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 2670 0 1 {name=l283 lab=MA}
C {devices/lab_pin.sym} 380 2700 0 0 {name=l284 lab=VEND}
C {devices/lab_pin.sym} 420 2730 0 1 {name=l285 lab=v22}
C {devices/lab_pin.sym} 420 2700 0 1 {name=l286 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2700 0 0 {name=MV23a l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 2670 0 1 {name=l287 lab=VEND}
C {devices/lab_pin.sym} 780 2700 0 0 {name=l288 lab=VEND}
C {devices/lab_pin.sym} 820 2730 0 1 {name=l289 lab=v23}
C {devices/lab_pin.sym} 820 2700 0 1 {name=l290 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2700 0 0 {name=MV23b l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 2670 0 1 {name=l291 lab=MA}
C {devices/lab_pin.sym} 1180 2700 0 0 {name=l292 lab=VEND}
C {devices/lab_pin.sym} 1220 2730 0 1 {name=l293 lab=v23}
C {devices/lab_pin.sym} 1220 2700 0 1 {name=l294 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2700 0 0 {name=MV24a l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 2670 0 1 {name=l295 lab=VEND}
C {devices/lab_pin.sym} 1580 2700 0 0 {name=l296 lab=VEND}
C {devices/lab_pin.sym} 1620 2730 0 1 {name=l297 lab=v24}
C {devices/lab_pin.sym} 1620 2700 0 1 {name=l298 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2700 0 0 {name=MV24b l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 2670 0 1 {name=l299 lab=MA}
C {devices/lab_pin.sym} 1980 2700 0 0 {name=l300 lab=VEND}
C {devices/lab_pin.sym} 2020 2730 0 1 {name=l301 lab=v24}
C {devices/lab_pin.sym} 2020 2700 0 1 {name=l302 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 2700 0 0 {name=MS0 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 2730 0 1 {name=l303 lab=TS}
C {devices/lab_pin.sym} 2380 2700 0 0 {name=l304 lab=IB}
C {devices/lab_pin.sym} 2420 2670 0 1 {name=l305 lab=VDD}
C {devices/lab_pin.sym} 2420 2700 0 1 {name=l306 lab=VDD}
T {servo tail 2.5 uA} 2440 2740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 2700 0 0 {name=MS1 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 2730 0 1 {name=l307 lab=YS}
C {devices/lab_pin.sym} 2780 2700 0 0 {name=l308 lab=VA}
C {devices/lab_pin.sym} 2820 2670 0 1 {name=l309 lab=TS}
C {devices/lab_pin.sym} 2820 2700 0 1 {name=l310 lab=TS}
T {servo pair: VA on the mirror side; with the inverting second stage S rises when the replica reads high} 2840 2740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3000 0 0 {name=MS2 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 3030 0 1 {name=l311 lab=XS}
C {devices/lab_pin.sym} -20 3000 0 0 {name=l312 lab=VB}
C {devices/lab_pin.sym} 20 2970 0 1 {name=l313 lab=TS}
C {devices/lab_pin.sym} 20 3000 0 1 {name=l314 lab=TS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 3000 0 0 {name=MS3 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 2970 0 1 {name=l315 lab=YS}
C {devices/lab_pin.sym} 380 3000 0 0 {name=l316 lab=YS}
C {devices/lab_pin.sym} 420 3030 0 1 {name=l317 lab=VSS}
C {devices/lab_pin.sym} 420 3000 0 1 {name=l318 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 3000 0 0 {name=MS4 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 2970 0 1 {name=l319 lab=XS}
C {devices/lab_pin.sym} 780 3000 0 0 {name=l320 lab=YS}
C {devices/lab_pin.sym} 820 3030 0 1 {name=l321 lab=VSS}
C {devices/lab_pin.sym} 820 3000 0 1 {name=l322 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 3000 0 0 {name=MS5 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 3030 0 1 {name=l323 lab=S}
C {devices/lab_pin.sym} 1180 3000 0 0 {name=l324 lab=IB}
C {devices/lab_pin.sym} 1220 2970 0 1 {name=l325 lab=VDD}
C {devices/lab_pin.sym} 1220 3000 0 1 {name=l326 lab=VDD}
T {second stage load 1.25 uA} 1240 3040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 3000 0 0 {name=MS6 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 2970 0 1 {name=l327 lab=S}
C {devices/lab_pin.sym} 1580 3000 0 0 {name=l328 lab=XS}
C {devices/lab_pin.sym} 1620 3030 0 1 {name=l329 lab=VSS}
C {devices/lab_pin.sym} 1620 3000 0 1 {name=l330 lab=VSS}
T {second stage: DC loop gain ~1000, the start error < 0.1 %} 1640 3040 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2000 3000 0 0 {name=CS1 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 2970 0 0 {name=l331 lab=S}
C {devices/lab_pin.sym} 2000 3030 0 0 {name=l332 lab=XS}
T {servo Miller 1 pF: loop UGF well under the follower and mirror poles} 2040 3040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 3000 0 0 {name=MF1s l=1u w=16u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 3030 0 1 {name=l333 lab=VPRE1}
C {devices/lab_pin.sym} 2380 3000 0 0 {name=l334 lab=FB}
C {devices/lab_pin.sym} 2420 2970 0 1 {name=l335 lab=VDD}
C {devices/lab_pin.sym} 2420 3000 0 1 {name=l336 lab=VDD}
T {follower source: 2 x W=16u L=1u from the FB diode, 1.5 to 1.9 uA: moderate inversion, vdss 0.13 V at ss_hot where VDD - VPRE is 0.132 V (a W=2u L=2u unit on IB needed 0.25 V). Two devices: the kit's model gives one of W=32u a higher VSG than W=16u at the same current} 2440 3040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 3000 0 0 {name=MF1 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 3030 0 1 {name=l337 lab=VSS}
C {devices/lab_pin.sym} 2780 3000 0 0 {name=l338 lab=S}
C {devices/lab_pin.sym} 2820 2970 0 1 {name=l339 lab=VPRE1}
C {devices/lab_pin.sym} 2820 3000 0 1 {name=l340 lab=VPRE1}
T {PMOS source follower (own well): precharge current never from the servo node S} 2840 3040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3300 0 0 {name=MF2s l=1u w=16u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 3330 0 1 {name=l341 lab=VPRE2}
C {devices/lab_pin.sym} -20 3300 0 0 {name=l342 lab=FB}
C {devices/lab_pin.sym} 20 3270 0 1 {name=l343 lab=VDD}
C {devices/lab_pin.sym} 20 3300 0 1 {name=l344 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 3300 0 0 {name=MF2 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 3330 0 1 {name=l345 lab=VSS}
C {devices/lab_pin.sym} 380 3300 0 0 {name=l346 lab=S}
C {devices/lab_pin.sym} 420 3270 0 1 {name=l347 lab=VPRE2}
C {devices/lab_pin.sym} 420 3300 0 1 {name=l348 lab=VPRE2}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 3300 0 0 {name=MF3s l=1u w=16u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 3330 0 1 {name=l349 lab=VPRE3}
C {devices/lab_pin.sym} 780 3300 0 0 {name=l350 lab=FB}
C {devices/lab_pin.sym} 820 3270 0 1 {name=l351 lab=VDD}
C {devices/lab_pin.sym} 820 3300 0 1 {name=l352 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 3300 0 0 {name=MF3 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 3330 0 1 {name=l353 lab=VSS}
C {devices/lab_pin.sym} 1180 3300 0 0 {name=l354 lab=S}
C {devices/lab_pin.sym} 1220 3270 0 1 {name=l355 lab=VPRE3}
C {devices/lab_pin.sym} 1220 3300 0 1 {name=l356 lab=VPRE3}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 3300 0 0 {name=MD0 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 3330 0 1 {name=l357 lab=SAR}
C {devices/lab_pin.sym} 1580 3300 0 0 {name=l358 lab=IB}
C {devices/lab_pin.sym} 1620 3270 0 1 {name=l359 lab=VDD}
C {devices/lab_pin.sym} 1620 3300 0 1 {name=l360 lab=VDD}
T {2.5 uA: 1.25 uA for the follower MD1, 1.25 uA for the MD replica MD5} 1640 3340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 3300 0 0 {name=MD1 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 3330 0 1 {name=l361 lab=VSS}
C {devices/lab_pin.sym} 1980 3300 0 0 {name=l362 lab=VCMR}
C {devices/lab_pin.sym} 2020 3270 0 1 {name=l363 lab=SAR}
C {devices/lab_pin.sym} 2020 3300 0 1 {name=l364 lab=SAR}
T {SAR = VCMR + VSG of the VGA pair: W/L 2.5u/0.13u at 1.25 uA is the pair unit (120u/0.13u at 60 uA) at the same current density, well at its source like the pair: a copy of the VGAs' source node SA} 2040 3340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 3300 0 0 {name=MD2 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 3330 0 1 {name=l365 lab=ND}
C {devices/lab_pin.sym} 2380 3300 0 0 {name=l366 lab=IB}
C {devices/lab_pin.sym} 2420 3270 0 1 {name=l367 lab=VDD}
C {devices/lab_pin.sym} 2420 3300 0 1 {name=l368 lab=VDD}
T {1.25 uA into the NMOS diode} 2440 3340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 3300 0 0 {name=MD3 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 3270 0 1 {name=l369 lab=ND}
C {devices/lab_pin.sym} 2780 3300 0 0 {name=l370 lab=ND}
C {devices/lab_pin.sym} 2820 3330 0 1 {name=l371 lab=VSS}
C {devices/lab_pin.sym} 2820 3300 0 1 {name=l372 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3600 0 0 {name=MD4 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 3570 0 1 {name=l373 lab=D}
C {devices/lab_pin.sym} -20 3600 0 0 {name=l374 lab=ND}
C {devices/lab_pin.sym} 20 3630 0 1 {name=l375 lab=VSS}
C {devices/lab_pin.sym} 20 3600 0 1 {name=l376 lab=VSS}
T {2.5 uA out of D: 1.25 uA through MD5, 1.25 uA from MD6 through RS} 40 3640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 3600 0 0 {name=MD5 l=0.5u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 3630 0 1 {name=l377 lab=D}
C {devices/lab_pin.sym} 380 3600 0 0 {name=l378 lab=D}
C {devices/lab_pin.sym} 420 3570 0 1 {name=l379 lab=SAR}
C {devices/lab_pin.sym} 420 3600 0 1 {name=l380 lab=SAR}
T {MD5: a replica of the VGA degeneration device MD (L = 0.5u, well at its source), diode-connected at 1.25 uA: D = SA - VSG,MD(1.25 uA) follows MD's threshold over process and temperature (doc/notes/lz_replica_vpred_tracking.md)} 440 3640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 3600 0 0 {name=MD6 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 3630 0 1 {name=l381 lab=VPRED}
C {devices/lab_pin.sym} 780 3600 0 0 {name=l382 lab=IB}
C {devices/lab_pin.sym} 820 3570 0 1 {name=l383 lab=VDD}
C {devices/lab_pin.sym} 820 3600 0 1 {name=l384 lab=VDD}
T {MD6: 1.25 uA into VPRED, through RS to D} 840 3640 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1200 3600 0 0 {name=RS w=0.5e-6 l=400e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 3570 0 0 {name=l385 lab=VPRED}
C {devices/lab_pin.sym} 1200 3630 0 0 {name=l386 lab=D}
T {RS ~0.21 MOhm: VPRED = D + 1.25 uA x RS, ~0.26 V at tt, so MD starts ~0.16 V of gate drive below the replica's (VPRED 0.63 V at tt); the constant-gm current makes the step PTAT, against MD's n UT; VPRED is a 0.2 MOhm node, which only the VD precharge path loads} 1240 3640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 3900 0 0 {name=MFB l=1u w=16u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 3930 0 1 {name=l387 lab=FB}
C {devices/lab_pin.sym} 1580 3900 0 0 {name=l388 lab=FB}
C {devices/lab_pin.sym} 1620 3870 0 1 {name=l389 lab=VDD}
C {devices/lab_pin.sym} 1620 3900 0 1 {name=l390 lab=VDD}
T {follower sources' diode, same device} 1640 3940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 3900 0 0 {name=MFN l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 3870 0 1 {name=l391 lab=FB}
C {devices/lab_pin.sym} 1980 3900 0 0 {name=l392 lab=ND}
C {devices/lab_pin.sym} 2020 3930 0 1 {name=l393 lab=VSS}
C {devices/lab_pin.sym} 2020 3900 0 1 {name=l394 lab=VSS}
T {copy of MD3: 1.5 to 1.9 uA into the diode} 2040 3940 0 0 0.15 0.15 {}
