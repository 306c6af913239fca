v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lz_fbnet: R_END 50.5k (25 rppd unit segments) || three branches of 8, 9 and 7 back-to-back NMOS units (W=2u L=1u, bulk VSS); 0.5k with all on, R_END alone once every gate sits at the end level} 0 -400 0 0 0.3 0.3 {}
C {devices/iopin.sym} -300 -300 0 0 {name=p1 lab=IN}
C {devices/iopin.sym} -300 -270 0 0 {name=p2 lab=OUT}
C {devices/ipin.sym} -300 -240 0 0 {name=p3 lab=VG1}
C {devices/ipin.sym} -300 -210 0 0 {name=p4 lab=VG2}
C {devices/ipin.sym} -300 -180 0 0 {name=p5 lab=VG3}
C {devices/iopin.sym} -300 -150 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RE1 w=1e-6 l=7.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=IN}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=r1}
T {R_END: 25 rppd unit segments w=1u l=7.6u (2.02k each) in series, 50.5k; the replica reference is 2 of the same segments (25:2 = R_END / (8 x R_start), with 3 replica units against 24); always in: maximum gain and the DC path} 40 40 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=RE2 w=1e-6 l=7.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l3 lab=r1}
C {devices/lab_pin.sym} 400 30 0 0 {name=l4 lab=r2}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=RE3 w=1e-6 l=7.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l5 lab=r2}
C {devices/lab_pin.sym} 800 30 0 0 {name=l6 lab=r3}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=RE4 w=1e-6 l=7.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l7 lab=r3}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l8 lab=r4}
C {sg13g2_pr/rppd.sym} 1600 0 0 0 {name=RE5 w=1e-6 l=7.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1600 -30 0 0 {name=l9 lab=r4}
C {devices/lab_pin.sym} 1600 30 0 0 {name=l10 lab=r5}
C {sg13g2_pr/rppd.sym} 2000 0 0 0 {name=RE6 w=1e-6 l=7.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2000 -30 0 0 {name=l11 lab=r5}
C {devices/lab_pin.sym} 2000 30 0 0 {name=l12 lab=r6}
C {sg13g2_pr/rppd.sym} 2400 0 0 0 {name=RE7 w=1e-6 l=7.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2400 -30 0 0 {name=l13 lab=r6}
C {devices/lab_pin.sym} 2400 30 0 0 {name=l14 lab=r7}
C {sg13g2_pr/rppd.sym} 2800 0 0 0 {name=RE8 w=1e-6 l=7.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2800 -30 0 0 {name=l15 lab=r7}
C {devices/lab_pin.sym} 2800 30 0 0 {name=l16 lab=r8}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=RE9 w=1e-6 l=7.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 270 0 0 {name=l17 lab=r8}
C {devices/lab_pin.sym} 0 330 0 0 {name=l18 lab=r9}
C {sg13g2_pr/rppd.sym} 400 300 0 0 {name=RE10 w=1e-6 l=7.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 270 0 0 {name=l19 lab=r9}
C {devices/lab_pin.sym} 400 330 0 0 {name=l20 lab=r10}
C {sg13g2_pr/rppd.sym} 800 300 0 0 {name=RE11 w=1e-6 l=7.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 270 0 0 {name=l21 lab=r10}
C {devices/lab_pin.sym} 800 330 0 0 {name=l22 lab=r11}
C {sg13g2_pr/rppd.sym} 1200 300 0 0 {name=RE12 w=1e-6 l=7.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 270 0 0 {name=l23 lab=r11}
C {devices/lab_pin.sym} 1200 330 0 0 {name=l24 lab=r12}
C {sg13g2_pr/rppd.sym} 1600 300 0 0 {name=RE13 w=1e-6 l=7.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1600 270 0 0 {name=l25 lab=r12}
C {devices/lab_pin.sym} 1600 330 0 0 {name=l26 lab=r13}
C {sg13g2_pr/rppd.sym} 2000 300 0 0 {name=RE14 w=1e-6 l=7.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2000 270 0 0 {name=l27 lab=r13}
C {devices/lab_pin.sym} 2000 330 0 0 {name=l28 lab=r14}
C {sg13g2_pr/rppd.sym} 2400 300 0 0 {name=RE15 w=1e-6 l=7.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2400 270 0 0 {name=l29 lab=r14}
C {devices/lab_pin.sym} 2400 330 0 0 {name=l30 lab=r15}
C {sg13g2_pr/rppd.sym} 2800 300 0 0 {name=RE16 w=1e-6 l=7.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2800 270 0 0 {name=l31 lab=r15}
C {devices/lab_pin.sym} 2800 330 0 0 {name=l32 lab=r16}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=RE17 w=1e-6 l=7.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 570 0 0 {name=l33 lab=r16}
C {devices/lab_pin.sym} 0 630 0 0 {name=l34 lab=r17}
C {sg13g2_pr/rppd.sym} 400 600 0 0 {name=RE18 w=1e-6 l=7.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 570 0 0 {name=l35 lab=r17}
C {devices/lab_pin.sym} 400 630 0 0 {name=l36 lab=r18}
C {sg13g2_pr/rppd.sym} 800 600 0 0 {name=RE19 w=1e-6 l=7.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 570 0 0 {name=l37 lab=r18}
C {devices/lab_pin.sym} 800 630 0 0 {name=l38 lab=r19}
C {sg13g2_pr/rppd.sym} 1200 600 0 0 {name=RE20 w=1e-6 l=7.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 570 0 0 {name=l39 lab=r19}
C {devices/lab_pin.sym} 1200 630 0 0 {name=l40 lab=r20}
C {sg13g2_pr/rppd.sym} 1600 600 0 0 {name=RE21 w=1e-6 l=7.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1600 570 0 0 {name=l41 lab=r20}
C {devices/lab_pin.sym} 1600 630 0 0 {name=l42 lab=r21}
C {sg13g2_pr/rppd.sym} 2000 600 0 0 {name=RE22 w=1e-6 l=7.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2000 570 0 0 {name=l43 lab=r21}
C {devices/lab_pin.sym} 2000 630 0 0 {name=l44 lab=r22}
C {sg13g2_pr/rppd.sym} 2400 600 0 0 {name=RE23 w=1e-6 l=7.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2400 570 0 0 {name=l45 lab=r22}
C {devices/lab_pin.sym} 2400 630 0 0 {name=l46 lab=r23}
C {sg13g2_pr/rppd.sym} 2800 600 0 0 {name=RE24 w=1e-6 l=7.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2800 570 0 0 {name=l47 lab=r23}
C {devices/lab_pin.sym} 2800 630 0 0 {name=l48 lab=r24}
C {sg13g2_pr/rppd.sym} 0 900 0 0 {name=RE25 w=1e-6 l=7.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 870 0 0 {name=l49 lab=r24}
C {devices/lab_pin.sym} 0 930 0 0 {name=l50 lab=OUT}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 900 0 0 {name=M1_1a l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 870 0 1 {name=l51 lab=IN}
C {devices/lab_pin.sym} 380 900 0 0 {name=l52 lab=VG1}
C {devices/lab_pin.sym} 420 930 0 1 {name=l53 lab=m1_1}
C {devices/lab_pin.sym} 420 900 0 1 {name=l54 lab=VSS}
T {branch 1 (fastest): 8 units; unit W=2u L=1u (W/L 2 a device): 24 units take the start level to ~0.94 V at ss_cold and ss_hot (VDD - 0.12 V is 0.96 V), as high as the headroom lets, for the largest overdrive: HD3 of the network alone falls ~3 dB a unit less; at most 9 units a gate, so no node takes more than ~1.6 nA of gate current at the start at ff_hot} 440 940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 900 0 0 {name=M1_1b l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 870 0 1 {name=l55 lab=OUT}
C {devices/lab_pin.sym} 780 900 0 0 {name=l56 lab=VG1}
C {devices/lab_pin.sym} 820 930 0 1 {name=l57 lab=m1_1}
C {devices/lab_pin.sym} 820 900 0 1 {name=l58 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 900 0 0 {name=M1_2a l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 870 0 1 {name=l59 lab=IN}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l60 lab=VG1}
C {devices/lab_pin.sym} 1220 930 0 1 {name=l61 lab=m1_2}
C {devices/lab_pin.sym} 1220 900 0 1 {name=l62 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 900 0 0 {name=M1_2b l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 870 0 1 {name=l63 lab=OUT}
C {devices/lab_pin.sym} 1580 900 0 0 {name=l64 lab=VG1}
C {devices/lab_pin.sym} 1620 930 0 1 {name=l65 lab=m1_2}
C {devices/lab_pin.sym} 1620 900 0 1 {name=l66 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 900 0 0 {name=M1_3a l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 870 0 1 {name=l67 lab=IN}
C {devices/lab_pin.sym} 1980 900 0 0 {name=l68 lab=VG1}
C {devices/lab_pin.sym} 2020 930 0 1 {name=l69 lab=m1_3}
C {devices/lab_pin.sym} 2020 900 0 1 {name=l70 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 900 0 0 {name=M1_3b l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 870 0 1 {name=l71 lab=OUT}
C {devices/lab_pin.sym} 2380 900 0 0 {name=l72 lab=VG1}
C {devices/lab_pin.sym} 2420 930 0 1 {name=l73 lab=m1_3}
C {devices/lab_pin.sym} 2420 900 0 1 {name=l74 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 900 0 0 {name=M1_4a l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 870 0 1 {name=l75 lab=IN}
C {devices/lab_pin.sym} 2780 900 0 0 {name=l76 lab=VG1}
C {devices/lab_pin.sym} 2820 930 0 1 {name=l77 lab=m1_4}
C {devices/lab_pin.sym} 2820 900 0 1 {name=l78 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=M1_4b l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l79 lab=OUT}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l80 lab=VG1}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l81 lab=m1_4}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l82 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1200 0 0 {name=M1_5a l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1170 0 1 {name=l83 lab=IN}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l84 lab=VG1}
C {devices/lab_pin.sym} 420 1230 0 1 {name=l85 lab=m1_5}
C {devices/lab_pin.sym} 420 1200 0 1 {name=l86 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1200 0 0 {name=M1_5b l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1170 0 1 {name=l87 lab=OUT}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l88 lab=VG1}
C {devices/lab_pin.sym} 820 1230 0 1 {name=l89 lab=m1_5}
C {devices/lab_pin.sym} 820 1200 0 1 {name=l90 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=M1_6a l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1170 0 1 {name=l91 lab=IN}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l92 lab=VG1}
C {devices/lab_pin.sym} 1220 1230 0 1 {name=l93 lab=m1_6}
C {devices/lab_pin.sym} 1220 1200 0 1 {name=l94 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1200 0 0 {name=M1_6b l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 1170 0 1 {name=l95 lab=OUT}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l96 lab=VG1}
C {devices/lab_pin.sym} 1620 1230 0 1 {name=l97 lab=m1_6}
C {devices/lab_pin.sym} 1620 1200 0 1 {name=l98 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1200 0 0 {name=M1_7a l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 1170 0 1 {name=l99 lab=IN}
C {devices/lab_pin.sym} 1980 1200 0 0 {name=l100 lab=VG1}
C {devices/lab_pin.sym} 2020 1230 0 1 {name=l101 lab=m1_7}
C {devices/lab_pin.sym} 2020 1200 0 1 {name=l102 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1200 0 0 {name=M1_7b l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 1170 0 1 {name=l103 lab=OUT}
C {devices/lab_pin.sym} 2380 1200 0 0 {name=l104 lab=VG1}
C {devices/lab_pin.sym} 2420 1230 0 1 {name=l105 lab=m1_7}
C {devices/lab_pin.sym} 2420 1200 0 1 {name=l106 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1200 0 0 {name=M1_8a l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 1170 0 1 {name=l107 lab=IN}
C {devices/lab_pin.sym} 2780 1200 0 0 {name=l108 lab=VG1}
C {devices/lab_pin.sym} 2820 1230 0 1 {name=l109 lab=m1_8}
C {devices/lab_pin.sym} 2820 1200 0 1 {name=l110 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=M1_8b l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l111 lab=OUT}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l112 lab=VG1}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l113 lab=m1_8}
C {devices/lab_pin.sym} 20 1500 0 1 {name=l114 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1500 0 0 {name=M2_1a l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1470 0 1 {name=l115 lab=IN}
C {devices/lab_pin.sym} 380 1500 0 0 {name=l116 lab=VG2}
C {devices/lab_pin.sym} 420 1530 0 1 {name=l117 lab=m2_1}
C {devices/lab_pin.sym} 420 1500 0 1 {name=l118 lab=VSS}
T {branch 2: 9 units, same unit} 440 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1500 0 0 {name=M2_1b l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1470 0 1 {name=l119 lab=OUT}
C {devices/lab_pin.sym} 780 1500 0 0 {name=l120 lab=VG2}
C {devices/lab_pin.sym} 820 1530 0 1 {name=l121 lab=m2_1}
C {devices/lab_pin.sym} 820 1500 0 1 {name=l122 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1500 0 0 {name=M2_2a l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1470 0 1 {name=l123 lab=IN}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l124 lab=VG2}
C {devices/lab_pin.sym} 1220 1530 0 1 {name=l125 lab=m2_2}
C {devices/lab_pin.sym} 1220 1500 0 1 {name=l126 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1500 0 0 {name=M2_2b l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 1470 0 1 {name=l127 lab=OUT}
C {devices/lab_pin.sym} 1580 1500 0 0 {name=l128 lab=VG2}
C {devices/lab_pin.sym} 1620 1530 0 1 {name=l129 lab=m2_2}
C {devices/lab_pin.sym} 1620 1500 0 1 {name=l130 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1500 0 0 {name=M2_3a l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 1470 0 1 {name=l131 lab=IN}
C {devices/lab_pin.sym} 1980 1500 0 0 {name=l132 lab=VG2}
C {devices/lab_pin.sym} 2020 1530 0 1 {name=l133 lab=m2_3}
C {devices/lab_pin.sym} 2020 1500 0 1 {name=l134 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1500 0 0 {name=M2_3b l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 1470 0 1 {name=l135 lab=OUT}
C {devices/lab_pin.sym} 2380 1500 0 0 {name=l136 lab=VG2}
C {devices/lab_pin.sym} 2420 1530 0 1 {name=l137 lab=m2_3}
C {devices/lab_pin.sym} 2420 1500 0 1 {name=l138 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1500 0 0 {name=M2_4a l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 1470 0 1 {name=l139 lab=IN}
C {devices/lab_pin.sym} 2780 1500 0 0 {name=l140 lab=VG2}
C {devices/lab_pin.sym} 2820 1530 0 1 {name=l141 lab=m2_4}
C {devices/lab_pin.sym} 2820 1500 0 1 {name=l142 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=M2_4b l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1770 0 1 {name=l143 lab=OUT}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l144 lab=VG2}
C {devices/lab_pin.sym} 20 1830 0 1 {name=l145 lab=m2_4}
C {devices/lab_pin.sym} 20 1800 0 1 {name=l146 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1800 0 0 {name=M2_5a l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1770 0 1 {name=l147 lab=IN}
C {devices/lab_pin.sym} 380 1800 0 0 {name=l148 lab=VG2}
C {devices/lab_pin.sym} 420 1830 0 1 {name=l149 lab=m2_5}
C {devices/lab_pin.sym} 420 1800 0 1 {name=l150 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1800 0 0 {name=M2_5b l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1770 0 1 {name=l151 lab=OUT}
C {devices/lab_pin.sym} 780 1800 0 0 {name=l152 lab=VG2}
C {devices/lab_pin.sym} 820 1830 0 1 {name=l153 lab=m2_5}
C {devices/lab_pin.sym} 820 1800 0 1 {name=l154 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1800 0 0 {name=M2_6a l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1770 0 1 {name=l155 lab=IN}
C {devices/lab_pin.sym} 1180 1800 0 0 {name=l156 lab=VG2}
C {devices/lab_pin.sym} 1220 1830 0 1 {name=l157 lab=m2_6}
C {devices/lab_pin.sym} 1220 1800 0 1 {name=l158 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1800 0 0 {name=M2_6b l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 1770 0 1 {name=l159 lab=OUT}
C {devices/lab_pin.sym} 1580 1800 0 0 {name=l160 lab=VG2}
C {devices/lab_pin.sym} 1620 1830 0 1 {name=l161 lab=m2_6}
C {devices/lab_pin.sym} 1620 1800 0 1 {name=l162 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1800 0 0 {name=M2_7a l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 1770 0 1 {name=l163 lab=IN}
C {devices/lab_pin.sym} 1980 1800 0 0 {name=l164 lab=VG2}
C {devices/lab_pin.sym} 2020 1830 0 1 {name=l165 lab=m2_7}
C {devices/lab_pin.sym} 2020 1800 0 1 {name=l166 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1800 0 0 {name=M2_7b l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 1770 0 1 {name=l167 lab=OUT}
C {devices/lab_pin.sym} 2380 1800 0 0 {name=l168 lab=VG2}
C {devices/lab_pin.sym} 2420 1830 0 1 {name=l169 lab=m2_7}
C {devices/lab_pin.sym} 2420 1800 0 1 {name=l170 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1800 0 0 {name=M2_8a l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 1770 0 1 {name=l171 lab=IN}
C {devices/lab_pin.sym} 2780 1800 0 0 {name=l172 lab=VG2}
C {devices/lab_pin.sym} 2820 1830 0 1 {name=l173 lab=m2_8}
C {devices/lab_pin.sym} 2820 1800 0 1 {name=l174 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2100 0 0 {name=M2_8b l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2070 0 1 {name=l175 lab=OUT}
C {devices/lab_pin.sym} -20 2100 0 0 {name=l176 lab=VG2}
C {devices/lab_pin.sym} 20 2130 0 1 {name=l177 lab=m2_8}
C {devices/lab_pin.sym} 20 2100 0 1 {name=l178 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2100 0 0 {name=M2_9a l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 2070 0 1 {name=l179 lab=IN}
C {devices/lab_pin.sym} 380 2100 0 0 {name=l180 lab=VG2}
C {devices/lab_pin.sym} 420 2130 0 1 {name=l181 lab=m2_9}
C {devices/lab_pin.sym} 420 2100 0 1 {name=l182 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2100 0 0 {name=M2_9b l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 2070 0 1 {name=l183 lab=OUT}
C {devices/lab_pin.sym} 780 2100 0 0 {name=l184 lab=VG2}
C {devices/lab_pin.sym} 820 2130 0 1 {name=l185 lab=m2_9}
C {devices/lab_pin.sym} 820 2100 0 1 {name=l186 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2100 0 0 {name=M3_1a l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 2070 0 1 {name=l187 lab=IN}
C {devices/lab_pin.sym} 1180 2100 0 0 {name=l188 lab=VG3}
C {devices/lab_pin.sym} 1220 2130 0 1 {name=l189 lab=m3_1}
C {devices/lab_pin.sym} 1220 2100 0 1 {name=l190 lab=VSS}
T {branch 3 (slowest, the last off): 7 units, same unit} 1240 2140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2100 0 0 {name=M3_1b l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 2070 0 1 {name=l191 lab=OUT}
C {devices/lab_pin.sym} 1580 2100 0 0 {name=l192 lab=VG3}
C {devices/lab_pin.sym} 1620 2130 0 1 {name=l193 lab=m3_1}
C {devices/lab_pin.sym} 1620 2100 0 1 {name=l194 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2100 0 0 {name=M3_2a l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 2070 0 1 {name=l195 lab=IN}
C {devices/lab_pin.sym} 1980 2100 0 0 {name=l196 lab=VG3}
C {devices/lab_pin.sym} 2020 2130 0 1 {name=l197 lab=m3_2}
C {devices/lab_pin.sym} 2020 2100 0 1 {name=l198 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 2100 0 0 {name=M3_2b l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 2070 0 1 {name=l199 lab=OUT}
C {devices/lab_pin.sym} 2380 2100 0 0 {name=l200 lab=VG3}
C {devices/lab_pin.sym} 2420 2130 0 1 {name=l201 lab=m3_2}
C {devices/lab_pin.sym} 2420 2100 0 1 {name=l202 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 2100 0 0 {name=M3_3a l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 2070 0 1 {name=l203 lab=IN}
C {devices/lab_pin.sym} 2780 2100 0 0 {name=l204 lab=VG3}
C {devices/lab_pin.sym} 2820 2130 0 1 {name=l205 lab=m3_3}
C {devices/lab_pin.sym} 2820 2100 0 1 {name=l206 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2400 0 0 {name=M3_3b l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2370 0 1 {name=l207 lab=OUT}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l208 lab=VG3}
C {devices/lab_pin.sym} 20 2430 0 1 {name=l209 lab=m3_3}
C {devices/lab_pin.sym} 20 2400 0 1 {name=l210 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2400 0 0 {name=M3_4a l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 2370 0 1 {name=l211 lab=IN}
C {devices/lab_pin.sym} 380 2400 0 0 {name=l212 lab=VG3}
C {devices/lab_pin.sym} 420 2430 0 1 {name=l213 lab=m3_4}
C {devices/lab_pin.sym} 420 2400 0 1 {name=l214 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2400 0 0 {name=M3_4b l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 2370 0 1 {name=l215 lab=OUT}
C {devices/lab_pin.sym} 780 2400 0 0 {name=l216 lab=VG3}
C {devices/lab_pin.sym} 820 2430 0 1 {name=l217 lab=m3_4}
C {devices/lab_pin.sym} 820 2400 0 1 {name=l218 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2400 0 0 {name=M3_5a l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 2370 0 1 {name=l219 lab=IN}
C {devices/lab_pin.sym} 1180 2400 0 0 {name=l220 lab=VG3}
C {devices/lab_pin.sym} 1220 2430 0 1 {name=l221 lab=m3_5}
C {devices/lab_pin.sym} 1220 2400 0 1 {name=l222 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2400 0 0 {name=M3_5b l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 2370 0 1 {name=l223 lab=OUT}
C {devices/lab_pin.sym} 1580 2400 0 0 {name=l224 lab=VG3}
C {devices/lab_pin.sym} 1620 2430 0 1 {name=l225 lab=m3_5}
C {devices/lab_pin.sym} 1620 2400 0 1 {name=l226 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2400 0 0 {name=M3_6a l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 2370 0 1 {name=l227 lab=IN}
C {devices/lab_pin.sym} 1980 2400 0 0 {name=l228 lab=VG3}
C {devices/lab_pin.sym} 2020 2430 0 1 {name=l229 lab=m3_6}
C {devices/lab_pin.sym} 2020 2400 0 1 {name=l230 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 2400 0 0 {name=M3_6b l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 2370 0 1 {name=l231 lab=OUT}
C {devices/lab_pin.sym} 2380 2400 0 0 {name=l232 lab=VG3}
C {devices/lab_pin.sym} 2420 2430 0 1 {name=l233 lab=m3_6}
C {devices/lab_pin.sym} 2420 2400 0 1 {name=l234 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 2400 0 0 {name=M3_7a l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 2370 0 1 {name=l235 lab=IN}
C {devices/lab_pin.sym} 2780 2400 0 0 {name=l236 lab=VG3}
C {devices/lab_pin.sym} 2820 2430 0 1 {name=l237 lab=m3_7}
C {devices/lab_pin.sym} 2820 2400 0 1 {name=l238 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2700 0 0 {name=M3_7b l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2670 0 1 {name=l239 lab=OUT}
C {devices/lab_pin.sym} -20 2700 0 0 {name=l240 lab=VG3}
C {devices/lab_pin.sym} 20 2730 0 1 {name=l241 lab=m3_7}
C {devices/lab_pin.sym} 20 2700 0 1 {name=l242 lab=VSS}
