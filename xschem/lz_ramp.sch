v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lz_ramp: four cap_cmim ramp nodes, precharged while START is low, discharged by cascoded NMOS sinks ratioed from the ITRIM diode; VG1..3 bootstrapped from OUT; clamps near V0 - 0.1 V} 0 -400 0 0 0.3 0.3 {}
C {devices/iopin.sym} -300 -300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -270 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -300 -240 0 0 {name=p3 lab=START}
C {devices/ipin.sym} -300 -210 0 0 {name=p4 lab=SPEED}
C {devices/iopin.sym} -300 -180 0 0 {name=p5 lab=ITRIM}
C {devices/ipin.sym} -300 -150 0 0 {name=p6 lab=V0}
C {devices/ipin.sym} -300 -120 0 0 {name=p7 lab=VPRE1}
C {devices/ipin.sym} -300 -90 0 0 {name=p8 lab=VPRE2}
C {devices/ipin.sym} -300 -60 0 0 {name=p9 lab=VPRE3}
C {devices/ipin.sym} -300 -30 0 0 {name=p10 lab=VPRED}
C {devices/ipin.sym} -300 0 0 0 {name=p11 lab=OUT}
C {devices/opin.sym} -300 30 0 0 {name=p12 lab=VG1}
C {devices/opin.sym} -300 60 0 0 {name=p13 lab=VG2}
C {devices/opin.sym} -300 90 0 0 {name=p14 lab=VG3}
C {devices/opin.sym} -300 120 0 0 {name=p15 lab=VD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MI0 l=2u w=1u ng=1 m=24 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=ITRIM}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ITRIM}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {ITRIM input: diode of 24 sink units; 1 uA gives ~42 nA a unit; ITRIM=0 stops every sink} 40 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MK0 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l5 lab=KD}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=ITRIM}
C {devices/lab_pin.sym} 420 30 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 420 0 0 1 {name=l8 lab=VSS}
T {clamp bias: one sink unit ~42 nA} 440 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MK1 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 30 0 1 {name=l9 lab=KD}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=KD}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 820 0 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MK2 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l13 lab=K}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 lab=KD}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MK3 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l17 lab=VSS}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l18 lab=V0}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l19 lab=K}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l20 lab=K}
T {K = V0 + VSG,p: clamp gates. W = 8u (not 1.5u) lowers K by ~60 mV: clamp level = K - VGS,n ~ 0.50 V (branches 2, 3) and ~0.46 V (branch 1), below the end level V0, so the last branch reaches V0 with its sink saturated (doc/notes/lz_ramp_clamp_level.md)} 1640 40 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2000 0 0 0 {name=CK model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 -30 0 0 {name=l21 lab=K}
C {devices/lab_pin.sym} 2000 30 0 0 {name=l22 lab=VSS}
T {K decoupling 0.5 pF} 2040 40 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2400 0 0 0 {name=CR1 model=cap_cmim w=40.1e-6 l=40.1e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 -30 0 0 {name=l23 lab=VG1}
C {devices/lab_pin.sym} 2400 30 0 0 {name=l24 lab=VSS}
T {ramp cap branch 1 (fastest): 1 unit ~41 nA into 2 x 2.41 pF + gates, ~8.5 mV/us (gain-law fit with branches of 17, 8, 3 units, doc/design_review.rst R3 and F8)} 2440 40 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2800 0 0 0 {name=CB1 model=cap_cmim w=40.1e-6 l=40.1e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2800 -30 0 0 {name=l25 lab=VG1}
C {devices/lab_pin.sym} 2800 30 0 0 {name=l26 lab=OUT}
T {bootstrap cap ~ ramp cap: the gate follows about half of OUT (HD3)} 2840 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MP1 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 330 0 1 {name=l27 lab=p1}
C {devices/lab_pin.sym} -20 300 0 0 {name=l28 lab=START}
C {devices/lab_pin.sym} 20 270 0 1 {name=l29 lab=VPRE1}
C {devices/lab_pin.sym} 20 300 0 1 {name=l30 lab=VDD}
T {precharge switch, on while START is low} 40 340 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 400 300 0 0 {name=RP1 w=0.5e-6 l=400e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 270 0 0 {name=l31 lab=p1}
C {devices/lab_pin.sym} 400 330 0 0 {name=l32 lab=VG1}
T {precharge resistance ~210k: with the switch the path is > 200k at 3 MHz, so the bootstrap holds} 440 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=MC1 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 1 {name=l33 lab=VG1}
C {devices/lab_pin.sym} 780 300 0 0 {name=l34 lab=V0}
C {devices/lab_pin.sym} 820 330 0 1 {name=l35 lab=c1}
C {devices/lab_pin.sym} 820 300 0 1 {name=l36 lab=VSS}
T {sink cascode, gate on V0: sink VDS ~0.25 V} 840 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=MS1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l37 lab=c1}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l38 lab=START}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l39 lab=s1}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l40 lab=VSS}
T {START releases the sink} 1240 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=MU1a0 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 270 0 1 {name=l41 lab=s1}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l42 lab=ITRIM}
C {devices/lab_pin.sym} 1620 330 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 1620 300 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 300 0 0 {name=MQ1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 270 0 1 {name=l45 lab=s1}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l46 lab=SPEED}
C {devices/lab_pin.sym} 2020 330 0 1 {name=l47 lab=q1}
C {devices/lab_pin.sym} 2020 300 0 1 {name=l48 lab=VSS}
T {SPEED high adds the second, equal sink: doubles the slope} 2040 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 300 0 0 {name=MU1b0 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 270 0 1 {name=l49 lab=q1}
C {devices/lab_pin.sym} 2380 300 0 0 {name=l50 lab=ITRIM}
C {devices/lab_pin.sym} 2420 330 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 2420 300 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 300 0 0 {name=MX1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 270 0 1 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 2780 300 0 0 {name=l54 lab=K}
C {devices/lab_pin.sym} 2820 330 0 1 {name=l55 lab=VG1}
C {devices/lab_pin.sym} 2820 300 0 1 {name=l56 lab=VSS}
T {clamp: sources the sink current once the gate reaches ~V0 - 0.1 V} 2840 340 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=CR2 model=cap_cmim w=35.4e-6 l=35.4e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 570 0 0 {name=l57 lab=VG2}
C {devices/lab_pin.sym} 0 630 0 0 {name=l58 lab=VSS}
T {ramp cap branch 2: 3 units in series ~12.4 nA into 2 x 1.88 pF + gates, ~3.3 mV/us} 40 640 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 400 600 0 0 {name=CB2 model=cap_cmim w=35.4e-6 l=35.4e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 570 0 0 {name=l59 lab=VG2}
C {devices/lab_pin.sym} 400 630 0 0 {name=l60 lab=OUT}
T {bootstrap cap ~ ramp cap: the gate follows about half of OUT (HD3)} 440 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=MP2 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 630 0 1 {name=l61 lab=p2}
C {devices/lab_pin.sym} 780 600 0 0 {name=l62 lab=START}
C {devices/lab_pin.sym} 820 570 0 1 {name=l63 lab=VPRE2}
C {devices/lab_pin.sym} 820 600 0 1 {name=l64 lab=VDD}
T {precharge switch, on while START is low} 840 640 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1200 600 0 0 {name=RP2 w=0.5e-6 l=400e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 570 0 0 {name=l65 lab=p2}
C {devices/lab_pin.sym} 1200 630 0 0 {name=l66 lab=VG2}
T {precharge resistance ~210k: with the switch the path is > 200k at 3 MHz, so the bootstrap holds} 1240 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=MC2 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 570 0 1 {name=l67 lab=VG2}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l68 lab=V0}
C {devices/lab_pin.sym} 1620 630 0 1 {name=l69 lab=c2}
C {devices/lab_pin.sym} 1620 600 0 1 {name=l70 lab=VSS}
T {sink cascode, gate on V0: sink VDS ~0.25 V} 1640 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 600 0 0 {name=MS2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 570 0 1 {name=l71 lab=c2}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l72 lab=START}
C {devices/lab_pin.sym} 2020 630 0 1 {name=l73 lab=s2}
C {devices/lab_pin.sym} 2020 600 0 1 {name=l74 lab=VSS}
T {START releases the sink} 2040 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 600 0 0 {name=MU2a0 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 570 0 1 {name=l75 lab=s2}
C {devices/lab_pin.sym} 2380 600 0 0 {name=l76 lab=ITRIM}
C {devices/lab_pin.sym} 2420 630 0 1 {name=l77 lab=a20}
C {devices/lab_pin.sym} 2420 600 0 1 {name=l78 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 600 0 0 {name=MU2a1 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 570 0 1 {name=l79 lab=a20}
C {devices/lab_pin.sym} 2780 600 0 0 {name=l80 lab=ITRIM}
C {devices/lab_pin.sym} 2820 630 0 1 {name=l81 lab=a21}
C {devices/lab_pin.sym} 2820 600 0 1 {name=l82 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=MU2a2 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 1 {name=l83 lab=a21}
C {devices/lab_pin.sym} -20 900 0 0 {name=l84 lab=ITRIM}
C {devices/lab_pin.sym} 20 930 0 1 {name=l85 lab=VSS}
C {devices/lab_pin.sym} 20 900 0 1 {name=l86 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 900 0 0 {name=MQ2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 870 0 1 {name=l87 lab=s2}
C {devices/lab_pin.sym} 380 900 0 0 {name=l88 lab=SPEED}
C {devices/lab_pin.sym} 420 930 0 1 {name=l89 lab=q2}
C {devices/lab_pin.sym} 420 900 0 1 {name=l90 lab=VSS}
T {SPEED high adds the second, equal sink: doubles the slope} 440 940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 900 0 0 {name=MU2b0 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 870 0 1 {name=l91 lab=q2}
C {devices/lab_pin.sym} 780 900 0 0 {name=l92 lab=ITRIM}
C {devices/lab_pin.sym} 820 930 0 1 {name=l93 lab=b20}
C {devices/lab_pin.sym} 820 900 0 1 {name=l94 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 900 0 0 {name=MU2b1 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 870 0 1 {name=l95 lab=b20}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l96 lab=ITRIM}
C {devices/lab_pin.sym} 1220 930 0 1 {name=l97 lab=b21}
C {devices/lab_pin.sym} 1220 900 0 1 {name=l98 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 900 0 0 {name=MU2b2 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 870 0 1 {name=l99 lab=b21}
C {devices/lab_pin.sym} 1580 900 0 0 {name=l100 lab=ITRIM}
C {devices/lab_pin.sym} 1620 930 0 1 {name=l101 lab=VSS}
C {devices/lab_pin.sym} 1620 900 0 1 {name=l102 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 900 0 0 {name=MX2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 870 0 1 {name=l103 lab=VDD}
C {devices/lab_pin.sym} 1980 900 0 0 {name=l104 lab=K}
C {devices/lab_pin.sym} 2020 930 0 1 {name=l105 lab=VG2}
C {devices/lab_pin.sym} 2020 900 0 1 {name=l106 lab=VSS}
T {clamp: sources the sink current once the gate reaches ~V0 - 0.1 V} 2040 940 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2400 900 0 0 {name=CR3 model=cap_cmim w=37.5e-6 l=37.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 870 0 0 {name=l107 lab=VG3}
C {devices/lab_pin.sym} 2400 930 0 0 {name=l108 lab=VSS}
T {ramp cap branch 3 (slowest, the last off): 3 units in series ~12.5 nA into 2 x 2.11 pF + gates, ~2.96 mV/us: reaches V0 at the window's end} 2440 940 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2800 900 0 0 {name=CB3 model=cap_cmim w=37.5e-6 l=37.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2800 870 0 0 {name=l109 lab=VG3}
C {devices/lab_pin.sym} 2800 930 0 0 {name=l110 lab=OUT}
T {bootstrap cap ~ ramp cap: the gate follows about half of OUT (HD3)} 2840 940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MP3 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l111 lab=p3}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l112 lab=START}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l113 lab=VPRE3}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l114 lab=VDD}
T {precharge switch, on while START is low} 40 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 400 1200 0 0 {name=RP3 w=0.5e-6 l=400e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 1170 0 0 {name=l115 lab=p3}
C {devices/lab_pin.sym} 400 1230 0 0 {name=l116 lab=VG3}
T {precharge resistance ~210k: with the switch the path is > 200k at 3 MHz, so the bootstrap holds} 440 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1200 0 0 {name=MC3 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1170 0 1 {name=l117 lab=VG3}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l118 lab=V0}
C {devices/lab_pin.sym} 820 1230 0 1 {name=l119 lab=c3}
C {devices/lab_pin.sym} 820 1200 0 1 {name=l120 lab=VSS}
T {sink cascode, gate on V0: sink VDS ~0.25 V} 840 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=MS3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1170 0 1 {name=l121 lab=c3}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l122 lab=START}
C {devices/lab_pin.sym} 1220 1230 0 1 {name=l123 lab=s3}
C {devices/lab_pin.sym} 1220 1200 0 1 {name=l124 lab=VSS}
T {START releases the sink} 1240 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1200 0 0 {name=MU3a0 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 1170 0 1 {name=l125 lab=s3}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l126 lab=ITRIM}
C {devices/lab_pin.sym} 1620 1230 0 1 {name=l127 lab=a30}
C {devices/lab_pin.sym} 1620 1200 0 1 {name=l128 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1200 0 0 {name=MU3a1 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 1170 0 1 {name=l129 lab=a30}
C {devices/lab_pin.sym} 1980 1200 0 0 {name=l130 lab=ITRIM}
C {devices/lab_pin.sym} 2020 1230 0 1 {name=l131 lab=a31}
C {devices/lab_pin.sym} 2020 1200 0 1 {name=l132 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1200 0 0 {name=MU3a2 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 1170 0 1 {name=l133 lab=a31}
C {devices/lab_pin.sym} 2380 1200 0 0 {name=l134 lab=ITRIM}
C {devices/lab_pin.sym} 2420 1230 0 1 {name=l135 lab=VSS}
C {devices/lab_pin.sym} 2420 1200 0 1 {name=l136 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1200 0 0 {name=MQ3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 1170 0 1 {name=l137 lab=s3}
C {devices/lab_pin.sym} 2780 1200 0 0 {name=l138 lab=SPEED}
C {devices/lab_pin.sym} 2820 1230 0 1 {name=l139 lab=q3}
C {devices/lab_pin.sym} 2820 1200 0 1 {name=l140 lab=VSS}
T {SPEED high adds the second, equal sink: doubles the slope} 2840 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=MU3b0 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l141 lab=q3}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l142 lab=ITRIM}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l143 lab=b30}
C {devices/lab_pin.sym} 20 1500 0 1 {name=l144 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1500 0 0 {name=MU3b1 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1470 0 1 {name=l145 lab=b30}
C {devices/lab_pin.sym} 380 1500 0 0 {name=l146 lab=ITRIM}
C {devices/lab_pin.sym} 420 1530 0 1 {name=l147 lab=b31}
C {devices/lab_pin.sym} 420 1500 0 1 {name=l148 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1500 0 0 {name=MU3b2 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1470 0 1 {name=l149 lab=b31}
C {devices/lab_pin.sym} 780 1500 0 0 {name=l150 lab=ITRIM}
C {devices/lab_pin.sym} 820 1530 0 1 {name=l151 lab=VSS}
C {devices/lab_pin.sym} 820 1500 0 1 {name=l152 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1500 0 0 {name=MX3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1470 0 1 {name=l153 lab=VDD}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l154 lab=K}
C {devices/lab_pin.sym} 1220 1530 0 1 {name=l155 lab=VG3}
C {devices/lab_pin.sym} 1220 1500 0 1 {name=l156 lab=VSS}
T {clamp: sources the sink current once the gate reaches ~V0 - 0.1 V} 1240 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1600 1500 0 0 {name=CRD model=cap_cmim w=48.1e-6 l=48.1e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 1470 0 0 {name=l157 lab=VD}
C {devices/lab_pin.sym} 1600 1530 0 0 {name=l158 lab=VSS}
T {ramp cap VD: 4 units in series ~7.8 nA (measured in the channel) into 3.47 pF + ~0.7 pF of MD gates and wire: ~1.85 mV/us, VPRED 0.614 -> 0.435 V over the window, the VGA law's -94 mV per decade of Rf (doc/notes/lz_vga_noise_range.md)} 1640 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1500 0 0 {name=MPD l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 1530 0 1 {name=l159 lab=pD}
C {devices/lab_pin.sym} 1980 1500 0 0 {name=l160 lab=START}
C {devices/lab_pin.sym} 2020 1470 0 1 {name=l161 lab=VPRED}
C {devices/lab_pin.sym} 2020 1500 0 1 {name=l162 lab=VDD}
T {precharge switch, on while START is low} 2040 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2400 1500 0 0 {name=RPD w=0.5e-6 l=400e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2400 1470 0 0 {name=l163 lab=pD}
C {devices/lab_pin.sym} 2400 1530 0 0 {name=l164 lab=VD}
T {precharge resistance ~210k: with the switch the path is > 200k at 3 MHz, so the bootstrap holds} 2440 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1500 0 0 {name=MCD l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 1470 0 1 {name=l165 lab=VD}
C {devices/lab_pin.sym} 2780 1500 0 0 {name=l166 lab=V0}
C {devices/lab_pin.sym} 2820 1530 0 1 {name=l167 lab=cD}
C {devices/lab_pin.sym} 2820 1500 0 1 {name=l168 lab=VSS}
T {sink cascode, gate on V0: sink VDS ~0.25 V} 2840 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=MSD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1770 0 1 {name=l169 lab=cD}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l170 lab=START}
C {devices/lab_pin.sym} 20 1830 0 1 {name=l171 lab=sD}
C {devices/lab_pin.sym} 20 1800 0 1 {name=l172 lab=VSS}
T {START releases the sink} 40 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1800 0 0 {name=MUDa0 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1770 0 1 {name=l173 lab=sD}
C {devices/lab_pin.sym} 380 1800 0 0 {name=l174 lab=ITRIM}
C {devices/lab_pin.sym} 420 1830 0 1 {name=l175 lab=aD0}
C {devices/lab_pin.sym} 420 1800 0 1 {name=l176 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1800 0 0 {name=MUDa1 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1770 0 1 {name=l177 lab=aD0}
C {devices/lab_pin.sym} 780 1800 0 0 {name=l178 lab=ITRIM}
C {devices/lab_pin.sym} 820 1830 0 1 {name=l179 lab=aD1}
C {devices/lab_pin.sym} 820 1800 0 1 {name=l180 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1800 0 0 {name=MUDa2 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1770 0 1 {name=l181 lab=aD1}
C {devices/lab_pin.sym} 1180 1800 0 0 {name=l182 lab=ITRIM}
C {devices/lab_pin.sym} 1220 1830 0 1 {name=l183 lab=aD2}
C {devices/lab_pin.sym} 1220 1800 0 1 {name=l184 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1800 0 0 {name=MUDa3 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 1770 0 1 {name=l185 lab=aD2}
C {devices/lab_pin.sym} 1580 1800 0 0 {name=l186 lab=ITRIM}
C {devices/lab_pin.sym} 1620 1830 0 1 {name=l187 lab=VSS}
C {devices/lab_pin.sym} 1620 1800 0 1 {name=l188 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1800 0 0 {name=MQD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 1770 0 1 {name=l189 lab=sD}
C {devices/lab_pin.sym} 1980 1800 0 0 {name=l190 lab=SPEED}
C {devices/lab_pin.sym} 2020 1830 0 1 {name=l191 lab=qD}
C {devices/lab_pin.sym} 2020 1800 0 1 {name=l192 lab=VSS}
T {SPEED high adds the second, equal sink: doubles the slope} 2040 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1800 0 0 {name=MUDb0 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 1770 0 1 {name=l193 lab=qD}
C {devices/lab_pin.sym} 2380 1800 0 0 {name=l194 lab=ITRIM}
C {devices/lab_pin.sym} 2420 1830 0 1 {name=l195 lab=bD0}
C {devices/lab_pin.sym} 2420 1800 0 1 {name=l196 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1800 0 0 {name=MUDb1 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 1770 0 1 {name=l197 lab=bD0}
C {devices/lab_pin.sym} 2780 1800 0 0 {name=l198 lab=ITRIM}
C {devices/lab_pin.sym} 2820 1830 0 1 {name=l199 lab=bD1}
C {devices/lab_pin.sym} 2820 1800 0 1 {name=l200 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2100 0 0 {name=MUDb2 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2070 0 1 {name=l201 lab=bD1}
C {devices/lab_pin.sym} -20 2100 0 0 {name=l202 lab=ITRIM}
C {devices/lab_pin.sym} 20 2130 0 1 {name=l203 lab=bD2}
C {devices/lab_pin.sym} 20 2100 0 1 {name=l204 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2100 0 0 {name=MUDb3 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 2070 0 1 {name=l205 lab=bD2}
C {devices/lab_pin.sym} 380 2100 0 0 {name=l206 lab=ITRIM}
C {devices/lab_pin.sym} 420 2130 0 1 {name=l207 lab=VSS}
C {devices/lab_pin.sym} 420 2100 0 1 {name=l208 lab=VSS}
