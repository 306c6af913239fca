v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lz_replica: off level V0, start servo (1/8 replica of the branches against rppd 4.04k), followers VPRE1..3, VPRED} 0 -400 0 0 0.3 0.3 {}
C {devices/iopin.sym} -300 -300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -270 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -300 -240 0 0 {name=p3 lab=VCMR}
C {devices/iopin.sym} -300 -210 0 0 {name=p4 lab=IB}
C {devices/opin.sym} -300 -180 0 0 {name=p5 lab=V0}
C {devices/opin.sym} -300 -150 0 0 {name=p6 lab=VPRE1}
C {devices/opin.sym} -300 -120 0 0 {name=p7 lab=VPRE2}
C {devices/opin.sym} -300 -90 0 0 {name=p8 lab=VPRE3}
C {devices/opin.sym} -300 -60 0 0 {name=p9 lab=VPRED}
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
T {R_ref upper half; R_ref = 4.04k = 8 x 505 Ohm, rppd like R_END: the span is a ratio} 1240 40 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1600 0 0 0 {name=R2 w=1e-6 l=7.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1600 -30 0 0 {name=l15 lab=MA}
C {devices/lab_pin.sym} 1600 30 0 0 {name=l16 lab=C}
T {R_ref lower half; midpoint MA is held at VCMR, so the replica sits symmetric about VCM (no VDS/2 error)} 1640 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MR1a l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l17 lab=VB}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l18 lab=VPRE1}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l19 lab=r1a}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l20 lab=VSS}
T {replica branch 1: 2 units (16/8)} 2040 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=MR1b l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 -30 0 1 {name=l21 lab=C}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l22 lab=VPRE1}
C {devices/lab_pin.sym} 2420 30 0 1 {name=l23 lab=r1a}
C {devices/lab_pin.sym} 2420 0 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 0 0 0 {name=MR2a l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 -30 0 1 {name=l25 lab=VB}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l26 lab=VPRE1}
C {devices/lab_pin.sym} 2820 30 0 1 {name=l27 lab=r2a}
C {devices/lab_pin.sym} 2820 0 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MR2b l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l29 lab=C}
C {devices/lab_pin.sym} -20 300 0 0 {name=l30 lab=VPRE1}
C {devices/lab_pin.sym} 20 330 0 1 {name=l31 lab=r2a}
C {devices/lab_pin.sym} 20 300 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=MR3a l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 1 {name=l33 lab=VB}
C {devices/lab_pin.sym} 380 300 0 0 {name=l34 lab=VPRE2}
C {devices/lab_pin.sym} 420 330 0 1 {name=l35 lab=r3a}
C {devices/lab_pin.sym} 420 300 0 1 {name=l36 lab=VSS}
T {replica branch 2: 1 unit (8/8)} 440 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=MR3b l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 1 {name=l37 lab=C}
C {devices/lab_pin.sym} 780 300 0 0 {name=l38 lab=VPRE2}
C {devices/lab_pin.sym} 820 330 0 1 {name=l39 lab=r3a}
C {devices/lab_pin.sym} 820 300 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=MR4a l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l41 lab=VB}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l42 lab=VPRE3}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l43 lab=r4a}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l44 lab=VSS}
T {replica branch 3: 2 units in series (4/8)} 1240 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=MR4b l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 270 0 1 {name=l45 lab=r4m}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l46 lab=VPRE3}
C {devices/lab_pin.sym} 1620 330 0 1 {name=l47 lab=r4a}
C {devices/lab_pin.sym} 1620 300 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 300 0 0 {name=MR5a l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 270 0 1 {name=l49 lab=r4m}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l50 lab=VPRE3}
C {devices/lab_pin.sym} 2020 330 0 1 {name=l51 lab=r5a}
C {devices/lab_pin.sym} 2020 300 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 300 0 0 {name=MR5b l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 270 0 1 {name=l53 lab=C}
C {devices/lab_pin.sym} 2380 300 0 0 {name=l54 lab=VPRE3}
C {devices/lab_pin.sym} 2420 330 0 1 {name=l55 lab=r5a}
C {devices/lab_pin.sym} 2420 300 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 300 0 0 {name=MC0 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 330 0 1 {name=l57 lab=TC}
C {devices/lab_pin.sym} 2780 300 0 0 {name=l58 lab=IB}
C {devices/lab_pin.sym} 2820 270 0 1 {name=l59 lab=VDD}
C {devices/lab_pin.sym} 2820 300 0 1 {name=l60 lab=VDD}
T {C buffer tail 2.5 uA} 2840 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MC1 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 1 {name=l61 lab=XC}
C {devices/lab_pin.sym} -20 600 0 0 {name=l62 lab=VCMR}
C {devices/lab_pin.sym} 20 570 0 1 {name=l63 lab=TC}
C {devices/lab_pin.sym} 20 600 0 1 {name=l64 lab=TC}
T {C buffer pair: VCMR gate (no DC load) against MA} 40 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=MC2 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 630 0 1 {name=l65 lab=YC}
C {devices/lab_pin.sym} 380 600 0 0 {name=l66 lab=MA}
C {devices/lab_pin.sym} 420 570 0 1 {name=l67 lab=TC}
C {devices/lab_pin.sym} 420 600 0 1 {name=l68 lab=TC}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=MC3 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 1 {name=l69 lab=YC}
C {devices/lab_pin.sym} 780 600 0 0 {name=l70 lab=YC}
C {devices/lab_pin.sym} 820 630 0 1 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 820 600 0 1 {name=l72 lab=VSS}
T {mirror load} 840 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MC4 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l73 lab=XC}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l74 lab=YC}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=MC5 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 570 0 1 {name=l77 lab=C}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l78 lab=XC}
C {devices/lab_pin.sym} 1620 630 0 1 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 1620 600 0 1 {name=l80 lab=VSS}
T {sink for both legs and the V0 unit (15 uA)} 1640 640 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2000 600 0 0 {name=CC1 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 570 0 0 {name=l81 lab=C}
C {devices/lab_pin.sym} 2000 630 0 0 {name=l82 lab=XC}
T {Miller 0.6 pF: C-buffer UGF ~8 MHz, sink pole far above} 2040 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 600 0 0 {name=MT0 l=40u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 630 0 1 {name=l83 lab=V0}
C {devices/lab_pin.sym} 2380 600 0 0 {name=l84 lab=IB}
C {devices/lab_pin.sym} 2420 570 0 1 {name=l85 lab=VDD}
C {devices/lab_pin.sym} 2420 600 0 1 {name=l86 lab=VDD}
T {threshold current ~20 nA: sets V0 (the off level) ~0.62 V at tt; change W here to move V0} 2440 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 600 0 0 {name=MT1a l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 570 0 1 {name=l87 lab=V0}
C {devices/lab_pin.sym} 2780 600 0 0 {name=l88 lab=V0}
C {devices/lab_pin.sym} 2820 630 0 1 {name=l89 lab=t1}
C {devices/lab_pin.sym} 2820 600 0 1 {name=l90 lab=VSS}
T {replica unit at threshold, diode-connected, source on MA (= VCM)} 2840 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=MT1b l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 1 {name=l91 lab=MA}
C {devices/lab_pin.sym} -20 900 0 0 {name=l92 lab=V0}
C {devices/lab_pin.sym} 20 930 0 1 {name=l93 lab=t1}
C {devices/lab_pin.sym} 20 900 0 1 {name=l94 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 400 900 0 0 {name=CT1 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 870 0 0 {name=l95 lab=V0}
C {devices/lab_pin.sym} 400 930 0 0 {name=l96 lab=VSS}
T {V0 filter 1 pF (V0 feeds gates only)} 440 940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 900 0 0 {name=MS0 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 930 0 1 {name=l97 lab=TS}
C {devices/lab_pin.sym} 780 900 0 0 {name=l98 lab=IB}
C {devices/lab_pin.sym} 820 870 0 1 {name=l99 lab=VDD}
C {devices/lab_pin.sym} 820 900 0 1 {name=l100 lab=VDD}
T {servo tail 2.5 uA} 840 940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 900 0 0 {name=MS1 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 930 0 1 {name=l101 lab=YS}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l102 lab=VA}
C {devices/lab_pin.sym} 1220 870 0 1 {name=l103 lab=TS}
C {devices/lab_pin.sym} 1220 900 0 1 {name=l104 lab=TS}
T {servo pair: VA on the mirror side; with the inverting second stage S rises when the replica reads high} 1240 940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 900 0 0 {name=MS2 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 930 0 1 {name=l105 lab=XS}
C {devices/lab_pin.sym} 1580 900 0 0 {name=l106 lab=VB}
C {devices/lab_pin.sym} 1620 870 0 1 {name=l107 lab=TS}
C {devices/lab_pin.sym} 1620 900 0 1 {name=l108 lab=TS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 900 0 0 {name=MS3 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 870 0 1 {name=l109 lab=YS}
C {devices/lab_pin.sym} 1980 900 0 0 {name=l110 lab=YS}
C {devices/lab_pin.sym} 2020 930 0 1 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 2020 900 0 1 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 900 0 0 {name=MS4 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 870 0 1 {name=l113 lab=XS}
C {devices/lab_pin.sym} 2380 900 0 0 {name=l114 lab=YS}
C {devices/lab_pin.sym} 2420 930 0 1 {name=l115 lab=VSS}
C {devices/lab_pin.sym} 2420 900 0 1 {name=l116 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 900 0 0 {name=MS5 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 930 0 1 {name=l117 lab=S}
C {devices/lab_pin.sym} 2780 900 0 0 {name=l118 lab=IB}
C {devices/lab_pin.sym} 2820 870 0 1 {name=l119 lab=VDD}
C {devices/lab_pin.sym} 2820 900 0 1 {name=l120 lab=VDD}
T {second stage load 1.25 uA} 2840 940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MS6 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l121 lab=S}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l122 lab=XS}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l123 lab=VSS}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l124 lab=VSS}
T {second stage: DC loop gain ~1000, the start error < 0.1 %} 40 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 400 1200 0 0 {name=CS1 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 1170 0 0 {name=l125 lab=S}
C {devices/lab_pin.sym} 400 1230 0 0 {name=l126 lab=XS}
T {servo Miller 1 pF: loop UGF well under the follower and mirror poles} 440 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1200 0 0 {name=MF1s l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1230 0 1 {name=l127 lab=VPRE1}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l128 lab=IB}
C {devices/lab_pin.sym} 820 1170 0 1 {name=l129 lab=VDD}
C {devices/lab_pin.sym} 820 1200 0 1 {name=l130 lab=VDD}
T {follower bias 2.5 uA} 840 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1200 0 0 {name=MF1 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1230 0 1 {name=l131 lab=VSS}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l132 lab=S}
C {devices/lab_pin.sym} 1220 1170 0 1 {name=l133 lab=VPRE1}
C {devices/lab_pin.sym} 1220 1200 0 1 {name=l134 lab=VPRE1}
T {PMOS source follower (own well): precharge current never from the servo node S} 1240 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1200 0 0 {name=MF2s l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 1230 0 1 {name=l135 lab=VPRE2}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l136 lab=IB}
C {devices/lab_pin.sym} 1620 1170 0 1 {name=l137 lab=VDD}
C {devices/lab_pin.sym} 1620 1200 0 1 {name=l138 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1200 0 0 {name=MF2 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 1230 0 1 {name=l139 lab=VSS}
C {devices/lab_pin.sym} 1980 1200 0 0 {name=l140 lab=S}
C {devices/lab_pin.sym} 2020 1170 0 1 {name=l141 lab=VPRE2}
C {devices/lab_pin.sym} 2020 1200 0 1 {name=l142 lab=VPRE2}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1200 0 0 {name=MF3s l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 1230 0 1 {name=l143 lab=VPRE3}
C {devices/lab_pin.sym} 2380 1200 0 0 {name=l144 lab=IB}
C {devices/lab_pin.sym} 2420 1170 0 1 {name=l145 lab=VDD}
C {devices/lab_pin.sym} 2420 1200 0 1 {name=l146 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1200 0 0 {name=MF3 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 1230 0 1 {name=l147 lab=VSS}
C {devices/lab_pin.sym} 2780 1200 0 0 {name=l148 lab=S}
C {devices/lab_pin.sym} 2820 1170 0 1 {name=l149 lab=VPRE3}
C {devices/lab_pin.sym} 2820 1200 0 1 {name=l150 lab=VPRE3}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=MD0 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l151 lab=SAR}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l152 lab=IB}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l153 lab=VDD}
C {devices/lab_pin.sym} 20 1500 0 1 {name=l154 lab=VDD}
T {2.5 uA: 1.25 uA for the follower MD1, 1.25 uA for the MD replica MD5} 40 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1500 0 0 {name=MD1 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1530 0 1 {name=l155 lab=VSS}
C {devices/lab_pin.sym} 380 1500 0 0 {name=l156 lab=VCMR}
C {devices/lab_pin.sym} 420 1470 0 1 {name=l157 lab=SAR}
C {devices/lab_pin.sym} 420 1500 0 1 {name=l158 lab=SAR}
T {SAR = VCMR + VSG of the VGA pair: W/L 2.5u/0.13u at 1.25 uA is the pair unit (120u/0.13u at 60 uA) at the same current density, well at its source like the pair: a copy of the VGAs' source node SA} 440 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1500 0 0 {name=MD2 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1530 0 1 {name=l159 lab=ND}
C {devices/lab_pin.sym} 780 1500 0 0 {name=l160 lab=IB}
C {devices/lab_pin.sym} 820 1470 0 1 {name=l161 lab=VDD}
C {devices/lab_pin.sym} 820 1500 0 1 {name=l162 lab=VDD}
T {1.25 uA into the NMOS diode} 840 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1500 0 0 {name=MD3 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1470 0 1 {name=l163 lab=ND}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l164 lab=ND}
C {devices/lab_pin.sym} 1220 1530 0 1 {name=l165 lab=VSS}
C {devices/lab_pin.sym} 1220 1500 0 1 {name=l166 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1500 0 0 {name=MD4 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 1470 0 1 {name=l167 lab=D}
C {devices/lab_pin.sym} 1580 1500 0 0 {name=l168 lab=ND}
C {devices/lab_pin.sym} 1620 1530 0 1 {name=l169 lab=VSS}
C {devices/lab_pin.sym} 1620 1500 0 1 {name=l170 lab=VSS}
T {2.5 uA out of D: 1.25 uA through MD5, 1.25 uA from MD6 through RS} 1640 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1500 0 0 {name=MD5 l=0.5u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 1470 0 1 {name=l171 lab=SAR}
C {devices/lab_pin.sym} 1980 1500 0 0 {name=l172 lab=D}
C {devices/lab_pin.sym} 2020 1530 0 1 {name=l173 lab=D}
C {devices/lab_pin.sym} 2020 1500 0 1 {name=l174 lab=SAR}
T {MD5: a replica of the VGA degeneration device MD (L = 0.5u, well at its source), diode-connected at 1.25 uA: D = SA - VSG,MD(1.25 uA) follows MD's threshold over process and temperature (doc/notes/lz_replica_vpred_tracking.md)} 2040 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1800 0 0 {name=MD6 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 1770 0 1 {name=l901 lab=VDD}
C {devices/lab_pin.sym} 2380 1800 0 0 {name=l902 lab=IB}
C {devices/lab_pin.sym} 2420 1830 0 1 {name=l903 lab=VPRED}
C {devices/lab_pin.sym} 2420 1800 0 1 {name=l904 lab=VDD}
T {MD6: 1.25 uA into VPRED, through RS to D} 2440 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2800 1800 0 0 {name=RS w=0.5e-6 l=400e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2800 1770 0 0 {name=l905 lab=VPRED}
C {devices/lab_pin.sym} 2800 1830 0 0 {name=l906 lab=D}
T {RS ~0.21 MOhm: VPRED = D + 1.25 uA x RS, ~0.26 V at tt, so MD starts ~0.16 V of gate drive below the replica's (VPRED 0.63 V at tt); the constant-gm current makes the step PTAT, against MD's n UT; VPRED is a 0.2 MOhm node, which only the VD precharge path loads} 2840 1840 0 0 0.15 0.15 {}
