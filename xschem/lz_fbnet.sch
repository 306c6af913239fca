v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lz_fbnet: R_END 50.5k (25 rppd unit segments) || three branches of 16, 19 and 5 back-to-back NMOS units (W=2u L=0.5u, bulk VSS); 0.5k with all on, R_END alone once every gate sits at the end level} 0 -400 0 0 0.3 0.3 {}
C {devices/iopin.sym} -300 -300 0 0 {name=p1 lab=IN}
C {devices/iopin.sym} -300 -270 0 0 {name=p2 lab=OUT}
C {devices/ipin.sym} -300 -240 0 0 {name=p3 lab=VG1}
C {devices/ipin.sym} -300 -210 0 0 {name=p4 lab=VG2}
C {devices/ipin.sym} -300 -180 0 0 {name=p5 lab=VG3}
C {devices/iopin.sym} -300 -150 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RE1 w=1e-6 l=7.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=IN}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=r1}
T {R_END: 25 rppd unit segments w=1u l=7.6u (2.02k each) in series, 50.5k; the replica reference is 2 of the same segments (25:2 = R_END / (8 x R_start)); always in: maximum gain and the DC path} 40 40 0 0 0.15 0.15 {}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 400 900 0 0 {name=M1_1a l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 870 0 1 {name=l51 lab=IN}
C {devices/lab_pin.sym} 380 900 0 0 {name=l52 lab=VG1}
C {devices/lab_pin.sym} 420 930 0 1 {name=l53 lab=m1_1}
C {devices/lab_pin.sym} 420 900 0 1 {name=l54 lab=VSS}
T {branch 1 (fastest): 16 units; unit W=2u L=0.5u: W/L 4 per device, so 40 units start at V* ~0.18 V (0.22 V at ss_hot) and the start level stays >= 0.1 V under VDD - 0.12 V; gate area 1 um2 a device keeps the gate leakage under 2 % of each sink at ff_hot} 440 940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 900 0 0 {name=M1_1b l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 870 0 1 {name=l55 lab=OUT}
C {devices/lab_pin.sym} 780 900 0 0 {name=l56 lab=VG1}
C {devices/lab_pin.sym} 820 930 0 1 {name=l57 lab=m1_1}
C {devices/lab_pin.sym} 820 900 0 1 {name=l58 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 900 0 0 {name=M1_2a l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 870 0 1 {name=l59 lab=IN}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l60 lab=VG1}
C {devices/lab_pin.sym} 1220 930 0 1 {name=l61 lab=m1_2}
C {devices/lab_pin.sym} 1220 900 0 1 {name=l62 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 900 0 0 {name=M1_2b l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 870 0 1 {name=l63 lab=OUT}
C {devices/lab_pin.sym} 1580 900 0 0 {name=l64 lab=VG1}
C {devices/lab_pin.sym} 1620 930 0 1 {name=l65 lab=m1_2}
C {devices/lab_pin.sym} 1620 900 0 1 {name=l66 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 900 0 0 {name=M1_3a l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 870 0 1 {name=l67 lab=IN}
C {devices/lab_pin.sym} 1980 900 0 0 {name=l68 lab=VG1}
C {devices/lab_pin.sym} 2020 930 0 1 {name=l69 lab=m1_3}
C {devices/lab_pin.sym} 2020 900 0 1 {name=l70 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 900 0 0 {name=M1_3b l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 870 0 1 {name=l71 lab=OUT}
C {devices/lab_pin.sym} 2380 900 0 0 {name=l72 lab=VG1}
C {devices/lab_pin.sym} 2420 930 0 1 {name=l73 lab=m1_3}
C {devices/lab_pin.sym} 2420 900 0 1 {name=l74 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 900 0 0 {name=M1_4a l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 870 0 1 {name=l75 lab=IN}
C {devices/lab_pin.sym} 2780 900 0 0 {name=l76 lab=VG1}
C {devices/lab_pin.sym} 2820 930 0 1 {name=l77 lab=m1_4}
C {devices/lab_pin.sym} 2820 900 0 1 {name=l78 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=M1_4b l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l79 lab=OUT}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l80 lab=VG1}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l81 lab=m1_4}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l82 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1200 0 0 {name=M1_5a l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1170 0 1 {name=l83 lab=IN}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l84 lab=VG1}
C {devices/lab_pin.sym} 420 1230 0 1 {name=l85 lab=m1_5}
C {devices/lab_pin.sym} 420 1200 0 1 {name=l86 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1200 0 0 {name=M1_5b l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1170 0 1 {name=l87 lab=OUT}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l88 lab=VG1}
C {devices/lab_pin.sym} 820 1230 0 1 {name=l89 lab=m1_5}
C {devices/lab_pin.sym} 820 1200 0 1 {name=l90 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=M1_6a l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1170 0 1 {name=l91 lab=IN}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l92 lab=VG1}
C {devices/lab_pin.sym} 1220 1230 0 1 {name=l93 lab=m1_6}
C {devices/lab_pin.sym} 1220 1200 0 1 {name=l94 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1200 0 0 {name=M1_6b l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 1170 0 1 {name=l95 lab=OUT}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l96 lab=VG1}
C {devices/lab_pin.sym} 1620 1230 0 1 {name=l97 lab=m1_6}
C {devices/lab_pin.sym} 1620 1200 0 1 {name=l98 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1200 0 0 {name=M1_7a l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 1170 0 1 {name=l99 lab=IN}
C {devices/lab_pin.sym} 1980 1200 0 0 {name=l100 lab=VG1}
C {devices/lab_pin.sym} 2020 1230 0 1 {name=l101 lab=m1_7}
C {devices/lab_pin.sym} 2020 1200 0 1 {name=l102 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1200 0 0 {name=M1_7b l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 1170 0 1 {name=l103 lab=OUT}
C {devices/lab_pin.sym} 2380 1200 0 0 {name=l104 lab=VG1}
C {devices/lab_pin.sym} 2420 1230 0 1 {name=l105 lab=m1_7}
C {devices/lab_pin.sym} 2420 1200 0 1 {name=l106 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1200 0 0 {name=M1_8a l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 1170 0 1 {name=l107 lab=IN}
C {devices/lab_pin.sym} 2780 1200 0 0 {name=l108 lab=VG1}
C {devices/lab_pin.sym} 2820 1230 0 1 {name=l109 lab=m1_8}
C {devices/lab_pin.sym} 2820 1200 0 1 {name=l110 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=M1_8b l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l111 lab=OUT}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l112 lab=VG1}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l113 lab=m1_8}
C {devices/lab_pin.sym} 20 1500 0 1 {name=l114 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1500 0 0 {name=M1_9a l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1470 0 1 {name=l115 lab=IN}
C {devices/lab_pin.sym} 380 1500 0 0 {name=l116 lab=VG1}
C {devices/lab_pin.sym} 420 1530 0 1 {name=l117 lab=m1_9}
C {devices/lab_pin.sym} 420 1500 0 1 {name=l118 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1500 0 0 {name=M1_9b l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1470 0 1 {name=l119 lab=OUT}
C {devices/lab_pin.sym} 780 1500 0 0 {name=l120 lab=VG1}
C {devices/lab_pin.sym} 820 1530 0 1 {name=l121 lab=m1_9}
C {devices/lab_pin.sym} 820 1500 0 1 {name=l122 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1500 0 0 {name=M1_10a l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1470 0 1 {name=l123 lab=IN}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l124 lab=VG1}
C {devices/lab_pin.sym} 1220 1530 0 1 {name=l125 lab=m1_10}
C {devices/lab_pin.sym} 1220 1500 0 1 {name=l126 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1500 0 0 {name=M1_10b l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 1470 0 1 {name=l127 lab=OUT}
C {devices/lab_pin.sym} 1580 1500 0 0 {name=l128 lab=VG1}
C {devices/lab_pin.sym} 1620 1530 0 1 {name=l129 lab=m1_10}
C {devices/lab_pin.sym} 1620 1500 0 1 {name=l130 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1500 0 0 {name=M1_11a l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 1470 0 1 {name=l131 lab=IN}
C {devices/lab_pin.sym} 1980 1500 0 0 {name=l132 lab=VG1}
C {devices/lab_pin.sym} 2020 1530 0 1 {name=l133 lab=m1_11}
C {devices/lab_pin.sym} 2020 1500 0 1 {name=l134 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1500 0 0 {name=M1_11b l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 1470 0 1 {name=l135 lab=OUT}
C {devices/lab_pin.sym} 2380 1500 0 0 {name=l136 lab=VG1}
C {devices/lab_pin.sym} 2420 1530 0 1 {name=l137 lab=m1_11}
C {devices/lab_pin.sym} 2420 1500 0 1 {name=l138 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1500 0 0 {name=M1_12a l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 1470 0 1 {name=l139 lab=IN}
C {devices/lab_pin.sym} 2780 1500 0 0 {name=l140 lab=VG1}
C {devices/lab_pin.sym} 2820 1530 0 1 {name=l141 lab=m1_12}
C {devices/lab_pin.sym} 2820 1500 0 1 {name=l142 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=M1_12b l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1770 0 1 {name=l143 lab=OUT}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l144 lab=VG1}
C {devices/lab_pin.sym} 20 1830 0 1 {name=l145 lab=m1_12}
C {devices/lab_pin.sym} 20 1800 0 1 {name=l146 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1800 0 0 {name=M1_13a l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1770 0 1 {name=l147 lab=IN}
C {devices/lab_pin.sym} 380 1800 0 0 {name=l148 lab=VG1}
C {devices/lab_pin.sym} 420 1830 0 1 {name=l149 lab=m1_13}
C {devices/lab_pin.sym} 420 1800 0 1 {name=l150 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1800 0 0 {name=M1_13b l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1770 0 1 {name=l151 lab=OUT}
C {devices/lab_pin.sym} 780 1800 0 0 {name=l152 lab=VG1}
C {devices/lab_pin.sym} 820 1830 0 1 {name=l153 lab=m1_13}
C {devices/lab_pin.sym} 820 1800 0 1 {name=l154 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1800 0 0 {name=M1_14a l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1770 0 1 {name=l155 lab=IN}
C {devices/lab_pin.sym} 1180 1800 0 0 {name=l156 lab=VG1}
C {devices/lab_pin.sym} 1220 1830 0 1 {name=l157 lab=m1_14}
C {devices/lab_pin.sym} 1220 1800 0 1 {name=l158 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1800 0 0 {name=M1_14b l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 1770 0 1 {name=l159 lab=OUT}
C {devices/lab_pin.sym} 1580 1800 0 0 {name=l160 lab=VG1}
C {devices/lab_pin.sym} 1620 1830 0 1 {name=l161 lab=m1_14}
C {devices/lab_pin.sym} 1620 1800 0 1 {name=l162 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1800 0 0 {name=M1_15a l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 1770 0 1 {name=l163 lab=IN}
C {devices/lab_pin.sym} 1980 1800 0 0 {name=l164 lab=VG1}
C {devices/lab_pin.sym} 2020 1830 0 1 {name=l165 lab=m1_15}
C {devices/lab_pin.sym} 2020 1800 0 1 {name=l166 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1800 0 0 {name=M1_15b l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 1770 0 1 {name=l167 lab=OUT}
C {devices/lab_pin.sym} 2380 1800 0 0 {name=l168 lab=VG1}
C {devices/lab_pin.sym} 2420 1830 0 1 {name=l169 lab=m1_15}
C {devices/lab_pin.sym} 2420 1800 0 1 {name=l170 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1800 0 0 {name=M1_16a l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 1770 0 1 {name=l171 lab=IN}
C {devices/lab_pin.sym} 2780 1800 0 0 {name=l172 lab=VG1}
C {devices/lab_pin.sym} 2820 1830 0 1 {name=l173 lab=m1_16}
C {devices/lab_pin.sym} 2820 1800 0 1 {name=l174 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2100 0 0 {name=M1_16b l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2070 0 1 {name=l175 lab=OUT}
C {devices/lab_pin.sym} -20 2100 0 0 {name=l176 lab=VG1}
C {devices/lab_pin.sym} 20 2130 0 1 {name=l177 lab=m1_16}
C {devices/lab_pin.sym} 20 2100 0 1 {name=l178 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2100 0 0 {name=M2_1a l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 2070 0 1 {name=l179 lab=IN}
C {devices/lab_pin.sym} 380 2100 0 0 {name=l180 lab=VG2}
C {devices/lab_pin.sym} 420 2130 0 1 {name=l181 lab=m2_1}
C {devices/lab_pin.sym} 420 2100 0 1 {name=l182 lab=VSS}
T {branch 2: 19 units, same unit} 440 2140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2100 0 0 {name=M2_1b l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 2070 0 1 {name=l183 lab=OUT}
C {devices/lab_pin.sym} 780 2100 0 0 {name=l184 lab=VG2}
C {devices/lab_pin.sym} 820 2130 0 1 {name=l185 lab=m2_1}
C {devices/lab_pin.sym} 820 2100 0 1 {name=l186 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2100 0 0 {name=M2_2a l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 2070 0 1 {name=l187 lab=IN}
C {devices/lab_pin.sym} 1180 2100 0 0 {name=l188 lab=VG2}
C {devices/lab_pin.sym} 1220 2130 0 1 {name=l189 lab=m2_2}
C {devices/lab_pin.sym} 1220 2100 0 1 {name=l190 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2100 0 0 {name=M2_2b l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 2070 0 1 {name=l191 lab=OUT}
C {devices/lab_pin.sym} 1580 2100 0 0 {name=l192 lab=VG2}
C {devices/lab_pin.sym} 1620 2130 0 1 {name=l193 lab=m2_2}
C {devices/lab_pin.sym} 1620 2100 0 1 {name=l194 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2100 0 0 {name=M2_3a l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 2070 0 1 {name=l195 lab=IN}
C {devices/lab_pin.sym} 1980 2100 0 0 {name=l196 lab=VG2}
C {devices/lab_pin.sym} 2020 2130 0 1 {name=l197 lab=m2_3}
C {devices/lab_pin.sym} 2020 2100 0 1 {name=l198 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 2100 0 0 {name=M2_3b l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 2070 0 1 {name=l199 lab=OUT}
C {devices/lab_pin.sym} 2380 2100 0 0 {name=l200 lab=VG2}
C {devices/lab_pin.sym} 2420 2130 0 1 {name=l201 lab=m2_3}
C {devices/lab_pin.sym} 2420 2100 0 1 {name=l202 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 2100 0 0 {name=M2_4a l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 2070 0 1 {name=l203 lab=IN}
C {devices/lab_pin.sym} 2780 2100 0 0 {name=l204 lab=VG2}
C {devices/lab_pin.sym} 2820 2130 0 1 {name=l205 lab=m2_4}
C {devices/lab_pin.sym} 2820 2100 0 1 {name=l206 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2400 0 0 {name=M2_4b l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2370 0 1 {name=l207 lab=OUT}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l208 lab=VG2}
C {devices/lab_pin.sym} 20 2430 0 1 {name=l209 lab=m2_4}
C {devices/lab_pin.sym} 20 2400 0 1 {name=l210 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2400 0 0 {name=M2_5a l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 2370 0 1 {name=l211 lab=IN}
C {devices/lab_pin.sym} 380 2400 0 0 {name=l212 lab=VG2}
C {devices/lab_pin.sym} 420 2430 0 1 {name=l213 lab=m2_5}
C {devices/lab_pin.sym} 420 2400 0 1 {name=l214 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2400 0 0 {name=M2_5b l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 2370 0 1 {name=l215 lab=OUT}
C {devices/lab_pin.sym} 780 2400 0 0 {name=l216 lab=VG2}
C {devices/lab_pin.sym} 820 2430 0 1 {name=l217 lab=m2_5}
C {devices/lab_pin.sym} 820 2400 0 1 {name=l218 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2400 0 0 {name=M2_6a l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 2370 0 1 {name=l219 lab=IN}
C {devices/lab_pin.sym} 1180 2400 0 0 {name=l220 lab=VG2}
C {devices/lab_pin.sym} 1220 2430 0 1 {name=l221 lab=m2_6}
C {devices/lab_pin.sym} 1220 2400 0 1 {name=l222 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2400 0 0 {name=M2_6b l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 2370 0 1 {name=l223 lab=OUT}
C {devices/lab_pin.sym} 1580 2400 0 0 {name=l224 lab=VG2}
C {devices/lab_pin.sym} 1620 2430 0 1 {name=l225 lab=m2_6}
C {devices/lab_pin.sym} 1620 2400 0 1 {name=l226 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2400 0 0 {name=M2_7a l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 2370 0 1 {name=l227 lab=IN}
C {devices/lab_pin.sym} 1980 2400 0 0 {name=l228 lab=VG2}
C {devices/lab_pin.sym} 2020 2430 0 1 {name=l229 lab=m2_7}
C {devices/lab_pin.sym} 2020 2400 0 1 {name=l230 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 2400 0 0 {name=M2_7b l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 2370 0 1 {name=l231 lab=OUT}
C {devices/lab_pin.sym} 2380 2400 0 0 {name=l232 lab=VG2}
C {devices/lab_pin.sym} 2420 2430 0 1 {name=l233 lab=m2_7}
C {devices/lab_pin.sym} 2420 2400 0 1 {name=l234 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 2400 0 0 {name=M2_8a l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 2370 0 1 {name=l235 lab=IN}
C {devices/lab_pin.sym} 2780 2400 0 0 {name=l236 lab=VG2}
C {devices/lab_pin.sym} 2820 2430 0 1 {name=l237 lab=m2_8}
C {devices/lab_pin.sym} 2820 2400 0 1 {name=l238 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2700 0 0 {name=M2_8b l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2670 0 1 {name=l239 lab=OUT}
C {devices/lab_pin.sym} -20 2700 0 0 {name=l240 lab=VG2}
C {devices/lab_pin.sym} 20 2730 0 1 {name=l241 lab=m2_8}
C {devices/lab_pin.sym} 20 2700 0 1 {name=l242 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2700 0 0 {name=M2_9a l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 2670 0 1 {name=l243 lab=IN}
C {devices/lab_pin.sym} 380 2700 0 0 {name=l244 lab=VG2}
C {devices/lab_pin.sym} 420 2730 0 1 {name=l245 lab=m2_9}
C {devices/lab_pin.sym} 420 2700 0 1 {name=l246 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2700 0 0 {name=M2_9b l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 2670 0 1 {name=l247 lab=OUT}
C {devices/lab_pin.sym} 780 2700 0 0 {name=l248 lab=VG2}
C {devices/lab_pin.sym} 820 2730 0 1 {name=l249 lab=m2_9}
C {devices/lab_pin.sym} 820 2700 0 1 {name=l250 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2700 0 0 {name=M2_10a l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 2670 0 1 {name=l251 lab=IN}
C {devices/lab_pin.sym} 1180 2700 0 0 {name=l252 lab=VG2}
C {devices/lab_pin.sym} 1220 2730 0 1 {name=l253 lab=m2_10}
C {devices/lab_pin.sym} 1220 2700 0 1 {name=l254 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2700 0 0 {name=M2_10b l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 2670 0 1 {name=l255 lab=OUT}
C {devices/lab_pin.sym} 1580 2700 0 0 {name=l256 lab=VG2}
C {devices/lab_pin.sym} 1620 2730 0 1 {name=l257 lab=m2_10}
C {devices/lab_pin.sym} 1620 2700 0 1 {name=l258 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2700 0 0 {name=M2_11a l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 2670 0 1 {name=l259 lab=IN}
C {devices/lab_pin.sym} 1980 2700 0 0 {name=l260 lab=VG2}
C {devices/lab_pin.sym} 2020 2730 0 1 {name=l261 lab=m2_11}
C {devices/lab_pin.sym} 2020 2700 0 1 {name=l262 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 2700 0 0 {name=M2_11b l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 2670 0 1 {name=l263 lab=OUT}
C {devices/lab_pin.sym} 2380 2700 0 0 {name=l264 lab=VG2}
C {devices/lab_pin.sym} 2420 2730 0 1 {name=l265 lab=m2_11}
C {devices/lab_pin.sym} 2420 2700 0 1 {name=l266 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 2700 0 0 {name=M2_12a l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 2670 0 1 {name=l267 lab=IN}
C {devices/lab_pin.sym} 2780 2700 0 0 {name=l268 lab=VG2}
C {devices/lab_pin.sym} 2820 2730 0 1 {name=l269 lab=m2_12}
C {devices/lab_pin.sym} 2820 2700 0 1 {name=l270 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3000 0 0 {name=M2_12b l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2970 0 1 {name=l271 lab=OUT}
C {devices/lab_pin.sym} -20 3000 0 0 {name=l272 lab=VG2}
C {devices/lab_pin.sym} 20 3030 0 1 {name=l273 lab=m2_12}
C {devices/lab_pin.sym} 20 3000 0 1 {name=l274 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 3000 0 0 {name=M2_13a l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 2970 0 1 {name=l275 lab=IN}
C {devices/lab_pin.sym} 380 3000 0 0 {name=l276 lab=VG2}
C {devices/lab_pin.sym} 420 3030 0 1 {name=l277 lab=m2_13}
C {devices/lab_pin.sym} 420 3000 0 1 {name=l278 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 3000 0 0 {name=M2_13b l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 2970 0 1 {name=l279 lab=OUT}
C {devices/lab_pin.sym} 780 3000 0 0 {name=l280 lab=VG2}
C {devices/lab_pin.sym} 820 3030 0 1 {name=l281 lab=m2_13}
C {devices/lab_pin.sym} 820 3000 0 1 {name=l282 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3000 0 0 {name=M2_14a l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 2970 0 1 {name=l283 lab=IN}
C {devices/lab_pin.sym} 1180 3000 0 0 {name=l284 lab=VG2}
C {devices/lab_pin.sym} 1220 3030 0 1 {name=l285 lab=m2_14}
C {devices/lab_pin.sym} 1220 3000 0 1 {name=l286 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 3000 0 0 {name=M2_14b l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 2970 0 1 {name=l287 lab=OUT}
C {devices/lab_pin.sym} 1580 3000 0 0 {name=l288 lab=VG2}
C {devices/lab_pin.sym} 1620 3030 0 1 {name=l289 lab=m2_14}
C {devices/lab_pin.sym} 1620 3000 0 1 {name=l290 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 3000 0 0 {name=M2_15a l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 2970 0 1 {name=l291 lab=IN}
C {devices/lab_pin.sym} 1980 3000 0 0 {name=l292 lab=VG2}
C {devices/lab_pin.sym} 2020 3030 0 1 {name=l293 lab=m2_15}
C {devices/lab_pin.sym} 2020 3000 0 1 {name=l294 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 3000 0 0 {name=M2_15b l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 2970 0 1 {name=l295 lab=OUT}
C {devices/lab_pin.sym} 2380 3000 0 0 {name=l296 lab=VG2}
C {devices/lab_pin.sym} 2420 3030 0 1 {name=l297 lab=m2_15}
C {devices/lab_pin.sym} 2420 3000 0 1 {name=l298 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 3000 0 0 {name=M2_16a l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 2970 0 1 {name=l299 lab=IN}
C {devices/lab_pin.sym} 2780 3000 0 0 {name=l300 lab=VG2}
C {devices/lab_pin.sym} 2820 3030 0 1 {name=l301 lab=m2_16}
C {devices/lab_pin.sym} 2820 3000 0 1 {name=l302 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3300 0 0 {name=M2_16b l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 3270 0 1 {name=l303 lab=OUT}
C {devices/lab_pin.sym} -20 3300 0 0 {name=l304 lab=VG2}
C {devices/lab_pin.sym} 20 3330 0 1 {name=l305 lab=m2_16}
C {devices/lab_pin.sym} 20 3300 0 1 {name=l306 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 3300 0 0 {name=M2_17a l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 3270 0 1 {name=l307 lab=IN}
C {devices/lab_pin.sym} 380 3300 0 0 {name=l308 lab=VG2}
C {devices/lab_pin.sym} 420 3330 0 1 {name=l309 lab=m2_17}
C {devices/lab_pin.sym} 420 3300 0 1 {name=l310 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 3300 0 0 {name=M2_17b l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 3270 0 1 {name=l311 lab=OUT}
C {devices/lab_pin.sym} 780 3300 0 0 {name=l312 lab=VG2}
C {devices/lab_pin.sym} 820 3330 0 1 {name=l313 lab=m2_17}
C {devices/lab_pin.sym} 820 3300 0 1 {name=l314 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3300 0 0 {name=M2_18a l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 3270 0 1 {name=l315 lab=IN}
C {devices/lab_pin.sym} 1180 3300 0 0 {name=l316 lab=VG2}
C {devices/lab_pin.sym} 1220 3330 0 1 {name=l317 lab=m2_18}
C {devices/lab_pin.sym} 1220 3300 0 1 {name=l318 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 3300 0 0 {name=M2_18b l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 3270 0 1 {name=l319 lab=OUT}
C {devices/lab_pin.sym} 1580 3300 0 0 {name=l320 lab=VG2}
C {devices/lab_pin.sym} 1620 3330 0 1 {name=l321 lab=m2_18}
C {devices/lab_pin.sym} 1620 3300 0 1 {name=l322 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 3300 0 0 {name=M2_19a l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 3270 0 1 {name=l323 lab=IN}
C {devices/lab_pin.sym} 1980 3300 0 0 {name=l324 lab=VG2}
C {devices/lab_pin.sym} 2020 3330 0 1 {name=l325 lab=m2_19}
C {devices/lab_pin.sym} 2020 3300 0 1 {name=l326 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 3300 0 0 {name=M2_19b l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 3270 0 1 {name=l327 lab=OUT}
C {devices/lab_pin.sym} 2380 3300 0 0 {name=l328 lab=VG2}
C {devices/lab_pin.sym} 2420 3330 0 1 {name=l329 lab=m2_19}
C {devices/lab_pin.sym} 2420 3300 0 1 {name=l330 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 3300 0 0 {name=M3_1a l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 3270 0 1 {name=l331 lab=IN}
C {devices/lab_pin.sym} 2780 3300 0 0 {name=l332 lab=VG3}
C {devices/lab_pin.sym} 2820 3330 0 1 {name=l333 lab=m3_1}
C {devices/lab_pin.sym} 2820 3300 0 1 {name=l334 lab=VSS}
T {branch 3 (slowest, the last off): 5 units, same unit} 2840 3340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3600 0 0 {name=M3_1b l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 3570 0 1 {name=l335 lab=OUT}
C {devices/lab_pin.sym} -20 3600 0 0 {name=l336 lab=VG3}
C {devices/lab_pin.sym} 20 3630 0 1 {name=l337 lab=m3_1}
C {devices/lab_pin.sym} 20 3600 0 1 {name=l338 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 3600 0 0 {name=M3_2a l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 3570 0 1 {name=l339 lab=IN}
C {devices/lab_pin.sym} 380 3600 0 0 {name=l340 lab=VG3}
C {devices/lab_pin.sym} 420 3630 0 1 {name=l341 lab=m3_2}
C {devices/lab_pin.sym} 420 3600 0 1 {name=l342 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 3600 0 0 {name=M3_2b l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 3570 0 1 {name=l343 lab=OUT}
C {devices/lab_pin.sym} 780 3600 0 0 {name=l344 lab=VG3}
C {devices/lab_pin.sym} 820 3630 0 1 {name=l345 lab=m3_2}
C {devices/lab_pin.sym} 820 3600 0 1 {name=l346 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3600 0 0 {name=M3_3a l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 3570 0 1 {name=l347 lab=IN}
C {devices/lab_pin.sym} 1180 3600 0 0 {name=l348 lab=VG3}
C {devices/lab_pin.sym} 1220 3630 0 1 {name=l349 lab=m3_3}
C {devices/lab_pin.sym} 1220 3600 0 1 {name=l350 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 3600 0 0 {name=M3_3b l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 3570 0 1 {name=l351 lab=OUT}
C {devices/lab_pin.sym} 1580 3600 0 0 {name=l352 lab=VG3}
C {devices/lab_pin.sym} 1620 3630 0 1 {name=l353 lab=m3_3}
C {devices/lab_pin.sym} 1620 3600 0 1 {name=l354 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 3600 0 0 {name=M3_4a l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 3570 0 1 {name=l355 lab=IN}
C {devices/lab_pin.sym} 1980 3600 0 0 {name=l356 lab=VG3}
C {devices/lab_pin.sym} 2020 3630 0 1 {name=l357 lab=m3_4}
C {devices/lab_pin.sym} 2020 3600 0 1 {name=l358 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 3600 0 0 {name=M3_4b l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 3570 0 1 {name=l359 lab=OUT}
C {devices/lab_pin.sym} 2380 3600 0 0 {name=l360 lab=VG3}
C {devices/lab_pin.sym} 2420 3630 0 1 {name=l361 lab=m3_4}
C {devices/lab_pin.sym} 2420 3600 0 1 {name=l362 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 3600 0 0 {name=M3_5a l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 3570 0 1 {name=l363 lab=IN}
C {devices/lab_pin.sym} 2780 3600 0 0 {name=l364 lab=VG3}
C {devices/lab_pin.sym} 2820 3630 0 1 {name=l365 lab=m3_5}
C {devices/lab_pin.sym} 2820 3600 0 1 {name=l366 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3900 0 0 {name=M3_5b l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 3870 0 1 {name=l367 lab=OUT}
C {devices/lab_pin.sym} -20 3900 0 0 {name=l368 lab=VG3}
C {devices/lab_pin.sym} 20 3930 0 1 {name=l369 lab=m3_5}
C {devices/lab_pin.sym} 20 3900 0 1 {name=l370 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 400 3900 0 0 {name=CW_IN model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 400 3870 0 0 {name=l371 lab=IN}
C {devices/lab_pin.sym} 400 3930 0 0 {name=l372 lab=VSS}
T {wire load: IN runs to lz_input and the transducer} 440 3940 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 800 3900 0 0 {name=CW_OUT model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 800 3870 0 0 {name=l373 lab=OUT}
C {devices/lab_pin.sym} 800 3930 0 0 {name=l374 lab=VSS}
T {wire load: OUT runs to lz_buffer and the boot caps} 840 3940 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1200 3900 0 0 {name=CW_VG1 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1200 3870 0 0 {name=l375 lab=VG1}
C {devices/lab_pin.sym} 1200 3930 0 0 {name=l376 lab=VSS}
T {wire load: VG1 from lz_ramp} 1240 3940 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1600 3900 0 0 {name=CW_VG2 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1600 3870 0 0 {name=l377 lab=VG2}
C {devices/lab_pin.sym} 1600 3930 0 0 {name=l378 lab=VSS}
T {wire load: VG2 from lz_ramp} 1640 3940 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2000 3900 0 0 {name=CW_VG3 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 2000 3870 0 0 {name=l379 lab=VG3}
C {devices/lab_pin.sym} 2000 3930 0 0 {name=l380 lab=VSS}
T {wire load: VG3 from lz_ramp} 2040 3940 0 0 0.15 0.15 {}
