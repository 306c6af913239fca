v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lz_fbnet: R_END 50k rppd || three back-to-back NMOS triode branches of 17, 8 and 3 matched units (W=2u L=1u); 0.5k with all on (VG ~0.91 V), 50k with all off (VG <= 0.52 V); bulk VSS; IN=OUT=0.40 V. Unit M1_17 (drawn beside branch 3) belongs to branch 1: the last branch is kept small so its tail at the off level V0 leaves R near 42k at the window's end (doc/design_review.rst F8)} 0 -400 0 0 0.3 0.3 {}
C {devices/iopin.sym} -300 -300 0 0 {name=p1 lab=IN}
C {devices/iopin.sym} -300 -270 0 0 {name=p2 lab=OUT}
C {devices/ipin.sym} -300 -240 0 0 {name=p3 lab=VG1}
C {devices/ipin.sym} -300 -210 0 0 {name=p4 lab=VG2}
C {devices/ipin.sym} -300 -180 0 0 {name=p5 lab=VG3}
C {devices/iopin.sym} -300 -150 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=1e-6 l=194.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=IN}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=OUT}
T {R_END 50k: rppd w=1u l=194.6u (~192 sq + heads); always in, max gain and DC path} 40 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M1_1a l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l3 lab=IN}
C {devices/lab_pin.sym} 380 0 0 0 {name=l4 lab=VG1}
C {devices/lab_pin.sym} 420 30 0 1 {name=l5 lab=m1_1}
C {devices/lab_pin.sym} 420 0 0 1 {name=l6 lab=VSS}
T {branch 1: 17 back-to-back units (M1_1 to M1_17) W=2u L=1u; unit reads ~70 uS at VG=0.9 V, VCM=0.40 V; L=1u for Vt ~0.3 V with VSB=0.4 V} 440 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M1_1b l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l7 lab=OUT}
C {devices/lab_pin.sym} 780 0 0 0 {name=l8 lab=VG1}
C {devices/lab_pin.sym} 820 30 0 1 {name=l9 lab=m1_1}
C {devices/lab_pin.sym} 820 0 0 1 {name=l10 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M1_2a l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l11 lab=IN}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l12 lab=VG1}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l13 lab=m1_2}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l14 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=M1_2b l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l15 lab=OUT}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l16 lab=VG1}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l17 lab=m1_2}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l18 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=M1_3a l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l19 lab=IN}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l20 lab=VG1}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l21 lab=m1_3}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l22 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=M1_3b l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 -30 0 1 {name=l23 lab=OUT}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l24 lab=VG1}
C {devices/lab_pin.sym} 2420 30 0 1 {name=l25 lab=m1_3}
C {devices/lab_pin.sym} 2420 0 0 1 {name=l26 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 0 0 0 {name=M1_4a l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 -30 0 1 {name=l27 lab=IN}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l28 lab=VG1}
C {devices/lab_pin.sym} 2820 30 0 1 {name=l29 lab=m1_4}
C {devices/lab_pin.sym} 2820 0 0 1 {name=l30 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M1_4b l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l31 lab=OUT}
C {devices/lab_pin.sym} -20 300 0 0 {name=l32 lab=VG1}
C {devices/lab_pin.sym} 20 330 0 1 {name=l33 lab=m1_4}
C {devices/lab_pin.sym} 20 300 0 1 {name=l34 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=M1_5a l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 1 {name=l35 lab=IN}
C {devices/lab_pin.sym} 380 300 0 0 {name=l36 lab=VG1}
C {devices/lab_pin.sym} 420 330 0 1 {name=l37 lab=m1_5}
C {devices/lab_pin.sym} 420 300 0 1 {name=l38 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=M1_5b l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 1 {name=l39 lab=OUT}
C {devices/lab_pin.sym} 780 300 0 0 {name=l40 lab=VG1}
C {devices/lab_pin.sym} 820 330 0 1 {name=l41 lab=m1_5}
C {devices/lab_pin.sym} 820 300 0 1 {name=l42 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=M1_6a l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l43 lab=IN}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l44 lab=VG1}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l45 lab=m1_6}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l46 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=M1_6b l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 270 0 1 {name=l47 lab=OUT}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l48 lab=VG1}
C {devices/lab_pin.sym} 1620 330 0 1 {name=l49 lab=m1_6}
C {devices/lab_pin.sym} 1620 300 0 1 {name=l50 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 300 0 0 {name=M1_7a l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 270 0 1 {name=l51 lab=IN}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l52 lab=VG1}
C {devices/lab_pin.sym} 2020 330 0 1 {name=l53 lab=m1_7}
C {devices/lab_pin.sym} 2020 300 0 1 {name=l54 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 300 0 0 {name=M1_7b l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 270 0 1 {name=l55 lab=OUT}
C {devices/lab_pin.sym} 2380 300 0 0 {name=l56 lab=VG1}
C {devices/lab_pin.sym} 2420 330 0 1 {name=l57 lab=m1_7}
C {devices/lab_pin.sym} 2420 300 0 1 {name=l58 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 300 0 0 {name=M1_8a l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 270 0 1 {name=l59 lab=IN}
C {devices/lab_pin.sym} 2780 300 0 0 {name=l60 lab=VG1}
C {devices/lab_pin.sym} 2820 330 0 1 {name=l61 lab=m1_8}
C {devices/lab_pin.sym} 2820 300 0 1 {name=l62 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M1_8b l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l63 lab=OUT}
C {devices/lab_pin.sym} -20 600 0 0 {name=l64 lab=VG1}
C {devices/lab_pin.sym} 20 630 0 1 {name=l65 lab=m1_8}
C {devices/lab_pin.sym} 20 600 0 1 {name=l66 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=M1_9a l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 1 {name=l67 lab=IN}
C {devices/lab_pin.sym} 380 600 0 0 {name=l68 lab=VG1}
C {devices/lab_pin.sym} 420 630 0 1 {name=l69 lab=m1_9}
C {devices/lab_pin.sym} 420 600 0 1 {name=l70 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=M1_9b l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 1 {name=l71 lab=OUT}
C {devices/lab_pin.sym} 780 600 0 0 {name=l72 lab=VG1}
C {devices/lab_pin.sym} 820 630 0 1 {name=l73 lab=m1_9}
C {devices/lab_pin.sym} 820 600 0 1 {name=l74 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=M1_10a l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l75 lab=IN}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l76 lab=VG1}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l77 lab=m1_10}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l78 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=M1_10b l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 570 0 1 {name=l79 lab=OUT}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l80 lab=VG1}
C {devices/lab_pin.sym} 1620 630 0 1 {name=l81 lab=m1_10}
C {devices/lab_pin.sym} 1620 600 0 1 {name=l82 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 600 0 0 {name=M1_11a l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 570 0 1 {name=l83 lab=IN}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l84 lab=VG1}
C {devices/lab_pin.sym} 2020 630 0 1 {name=l85 lab=m1_11}
C {devices/lab_pin.sym} 2020 600 0 1 {name=l86 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 600 0 0 {name=M1_11b l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 570 0 1 {name=l87 lab=OUT}
C {devices/lab_pin.sym} 2380 600 0 0 {name=l88 lab=VG1}
C {devices/lab_pin.sym} 2420 630 0 1 {name=l89 lab=m1_11}
C {devices/lab_pin.sym} 2420 600 0 1 {name=l90 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 600 0 0 {name=M1_12a l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 570 0 1 {name=l91 lab=IN}
C {devices/lab_pin.sym} 2780 600 0 0 {name=l92 lab=VG1}
C {devices/lab_pin.sym} 2820 630 0 1 {name=l93 lab=m1_12}
C {devices/lab_pin.sym} 2820 600 0 1 {name=l94 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=M1_12b l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 1 {name=l95 lab=OUT}
C {devices/lab_pin.sym} -20 900 0 0 {name=l96 lab=VG1}
C {devices/lab_pin.sym} 20 930 0 1 {name=l97 lab=m1_12}
C {devices/lab_pin.sym} 20 900 0 1 {name=l98 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 900 0 0 {name=M1_13a l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 870 0 1 {name=l99 lab=IN}
C {devices/lab_pin.sym} 380 900 0 0 {name=l100 lab=VG1}
C {devices/lab_pin.sym} 420 930 0 1 {name=l101 lab=m1_13}
C {devices/lab_pin.sym} 420 900 0 1 {name=l102 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 900 0 0 {name=M1_13b l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 870 0 1 {name=l103 lab=OUT}
C {devices/lab_pin.sym} 780 900 0 0 {name=l104 lab=VG1}
C {devices/lab_pin.sym} 820 930 0 1 {name=l105 lab=m1_13}
C {devices/lab_pin.sym} 820 900 0 1 {name=l106 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 900 0 0 {name=M1_14a l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 870 0 1 {name=l107 lab=IN}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l108 lab=VG1}
C {devices/lab_pin.sym} 1220 930 0 1 {name=l109 lab=m1_14}
C {devices/lab_pin.sym} 1220 900 0 1 {name=l110 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 900 0 0 {name=M1_14b l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 870 0 1 {name=l111 lab=OUT}
C {devices/lab_pin.sym} 1580 900 0 0 {name=l112 lab=VG1}
C {devices/lab_pin.sym} 1620 930 0 1 {name=l113 lab=m1_14}
C {devices/lab_pin.sym} 1620 900 0 1 {name=l114 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 900 0 0 {name=M1_15a l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 870 0 1 {name=l115 lab=IN}
C {devices/lab_pin.sym} 1980 900 0 0 {name=l116 lab=VG1}
C {devices/lab_pin.sym} 2020 930 0 1 {name=l117 lab=m1_15}
C {devices/lab_pin.sym} 2020 900 0 1 {name=l118 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 900 0 0 {name=M1_15b l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 870 0 1 {name=l119 lab=OUT}
C {devices/lab_pin.sym} 2380 900 0 0 {name=l120 lab=VG1}
C {devices/lab_pin.sym} 2420 930 0 1 {name=l121 lab=m1_15}
C {devices/lab_pin.sym} 2420 900 0 1 {name=l122 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 900 0 0 {name=M1_16a l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 870 0 1 {name=l123 lab=IN}
C {devices/lab_pin.sym} 2780 900 0 0 {name=l124 lab=VG1}
C {devices/lab_pin.sym} 2820 930 0 1 {name=l125 lab=m1_16}
C {devices/lab_pin.sym} 2820 900 0 1 {name=l126 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=M1_16b l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l127 lab=OUT}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l128 lab=VG1}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l129 lab=m1_16}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l130 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1200 0 0 {name=M2_1a l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1170 0 1 {name=l131 lab=IN}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l132 lab=VG2}
C {devices/lab_pin.sym} 420 1230 0 1 {name=l133 lab=m2_1}
C {devices/lab_pin.sym} 420 1200 0 1 {name=l134 lab=VSS}
T {branch 2: 8 back-to-back units W=2u L=1u; unit reads ~70 uS at VG=0.9 V, VCM=0.40 V; L=1u for Vt ~0.3 V with VSB=0.4 V} 440 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1200 0 0 {name=M2_1b l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1170 0 1 {name=l135 lab=OUT}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l136 lab=VG2}
C {devices/lab_pin.sym} 820 1230 0 1 {name=l137 lab=m2_1}
C {devices/lab_pin.sym} 820 1200 0 1 {name=l138 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=M2_2a l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1170 0 1 {name=l139 lab=IN}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l140 lab=VG2}
C {devices/lab_pin.sym} 1220 1230 0 1 {name=l141 lab=m2_2}
C {devices/lab_pin.sym} 1220 1200 0 1 {name=l142 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1200 0 0 {name=M2_2b l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 1170 0 1 {name=l143 lab=OUT}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l144 lab=VG2}
C {devices/lab_pin.sym} 1620 1230 0 1 {name=l145 lab=m2_2}
C {devices/lab_pin.sym} 1620 1200 0 1 {name=l146 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1200 0 0 {name=M2_3a l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 1170 0 1 {name=l147 lab=IN}
C {devices/lab_pin.sym} 1980 1200 0 0 {name=l148 lab=VG2}
C {devices/lab_pin.sym} 2020 1230 0 1 {name=l149 lab=m2_3}
C {devices/lab_pin.sym} 2020 1200 0 1 {name=l150 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1200 0 0 {name=M2_3b l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 1170 0 1 {name=l151 lab=OUT}
C {devices/lab_pin.sym} 2380 1200 0 0 {name=l152 lab=VG2}
C {devices/lab_pin.sym} 2420 1230 0 1 {name=l153 lab=m2_3}
C {devices/lab_pin.sym} 2420 1200 0 1 {name=l154 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1200 0 0 {name=M2_4a l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 1170 0 1 {name=l155 lab=IN}
C {devices/lab_pin.sym} 2780 1200 0 0 {name=l156 lab=VG2}
C {devices/lab_pin.sym} 2820 1230 0 1 {name=l157 lab=m2_4}
C {devices/lab_pin.sym} 2820 1200 0 1 {name=l158 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=M2_4b l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l159 lab=OUT}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l160 lab=VG2}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l161 lab=m2_4}
C {devices/lab_pin.sym} 20 1500 0 1 {name=l162 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1500 0 0 {name=M2_5a l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1470 0 1 {name=l163 lab=IN}
C {devices/lab_pin.sym} 380 1500 0 0 {name=l164 lab=VG2}
C {devices/lab_pin.sym} 420 1530 0 1 {name=l165 lab=m2_5}
C {devices/lab_pin.sym} 420 1500 0 1 {name=l166 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1500 0 0 {name=M2_5b l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1470 0 1 {name=l167 lab=OUT}
C {devices/lab_pin.sym} 780 1500 0 0 {name=l168 lab=VG2}
C {devices/lab_pin.sym} 820 1530 0 1 {name=l169 lab=m2_5}
C {devices/lab_pin.sym} 820 1500 0 1 {name=l170 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1500 0 0 {name=M2_6a l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1470 0 1 {name=l171 lab=IN}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l172 lab=VG2}
C {devices/lab_pin.sym} 1220 1530 0 1 {name=l173 lab=m2_6}
C {devices/lab_pin.sym} 1220 1500 0 1 {name=l174 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1500 0 0 {name=M2_6b l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 1470 0 1 {name=l175 lab=OUT}
C {devices/lab_pin.sym} 1580 1500 0 0 {name=l176 lab=VG2}
C {devices/lab_pin.sym} 1620 1530 0 1 {name=l177 lab=m2_6}
C {devices/lab_pin.sym} 1620 1500 0 1 {name=l178 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1500 0 0 {name=M2_7a l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 1470 0 1 {name=l179 lab=IN}
C {devices/lab_pin.sym} 1980 1500 0 0 {name=l180 lab=VG2}
C {devices/lab_pin.sym} 2020 1530 0 1 {name=l181 lab=m2_7}
C {devices/lab_pin.sym} 2020 1500 0 1 {name=l182 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1500 0 0 {name=M2_7b l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 1470 0 1 {name=l183 lab=OUT}
C {devices/lab_pin.sym} 2380 1500 0 0 {name=l184 lab=VG2}
C {devices/lab_pin.sym} 2420 1530 0 1 {name=l185 lab=m2_7}
C {devices/lab_pin.sym} 2420 1500 0 1 {name=l186 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1500 0 0 {name=M2_8a l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 1470 0 1 {name=l187 lab=IN}
C {devices/lab_pin.sym} 2780 1500 0 0 {name=l188 lab=VG2}
C {devices/lab_pin.sym} 2820 1530 0 1 {name=l189 lab=m2_8}
C {devices/lab_pin.sym} 2820 1500 0 1 {name=l190 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=M2_8b l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1770 0 1 {name=l191 lab=OUT}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l192 lab=VG2}
C {devices/lab_pin.sym} 20 1830 0 1 {name=l193 lab=m2_8}
C {devices/lab_pin.sym} 20 1800 0 1 {name=l194 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1800 0 0 {name=M3_1a l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1770 0 1 {name=l195 lab=IN}
C {devices/lab_pin.sym} 380 1800 0 0 {name=l196 lab=VG3}
C {devices/lab_pin.sym} 420 1830 0 1 {name=l197 lab=m3_1}
C {devices/lab_pin.sym} 420 1800 0 1 {name=l198 lab=VSS}
T {branch 3: 3 back-to-back units W=2u L=1u; unit reads ~70 uS at VG=0.9 V, VCM=0.40 V; L=1u for Vt ~0.3 V with VSB=0.4 V} 440 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1800 0 0 {name=M3_1b l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1770 0 1 {name=l199 lab=OUT}
C {devices/lab_pin.sym} 780 1800 0 0 {name=l200 lab=VG3}
C {devices/lab_pin.sym} 820 1830 0 1 {name=l201 lab=m3_1}
C {devices/lab_pin.sym} 820 1800 0 1 {name=l202 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1800 0 0 {name=M3_2a l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1770 0 1 {name=l203 lab=IN}
C {devices/lab_pin.sym} 1180 1800 0 0 {name=l204 lab=VG3}
C {devices/lab_pin.sym} 1220 1830 0 1 {name=l205 lab=m3_2}
C {devices/lab_pin.sym} 1220 1800 0 1 {name=l206 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1800 0 0 {name=M3_2b l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 1770 0 1 {name=l207 lab=OUT}
C {devices/lab_pin.sym} 1580 1800 0 0 {name=l208 lab=VG3}
C {devices/lab_pin.sym} 1620 1830 0 1 {name=l209 lab=m3_2}
C {devices/lab_pin.sym} 1620 1800 0 1 {name=l210 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1800 0 0 {name=M3_3a l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 1770 0 1 {name=l211 lab=IN}
C {devices/lab_pin.sym} 1980 1800 0 0 {name=l212 lab=VG3}
C {devices/lab_pin.sym} 2020 1830 0 1 {name=l213 lab=m3_3}
C {devices/lab_pin.sym} 2020 1800 0 1 {name=l214 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1800 0 0 {name=M3_3b l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 1770 0 1 {name=l215 lab=OUT}
C {devices/lab_pin.sym} 2380 1800 0 0 {name=l216 lab=VG3}
C {devices/lab_pin.sym} 2420 1830 0 1 {name=l217 lab=m3_3}
C {devices/lab_pin.sym} 2420 1800 0 1 {name=l218 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1800 0 0 {name=M1_17a l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 1770 0 1 {name=l219 lab=IN}
C {devices/lab_pin.sym} 2780 1800 0 0 {name=l220 lab=VG1}
C {devices/lab_pin.sym} 2820 1830 0 1 {name=l221 lab=m1_17}
C {devices/lab_pin.sym} 2820 1800 0 1 {name=l222 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2100 0 0 {name=M1_17b l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2070 0 1 {name=l223 lab=OUT}
C {devices/lab_pin.sym} -20 2100 0 0 {name=l224 lab=VG1}
C {devices/lab_pin.sym} 20 2130 0 1 {name=l225 lab=m1_17}
C {devices/lab_pin.sym} 20 2100 0 1 {name=l226 lab=VSS}
