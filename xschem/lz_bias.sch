v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lz_bias: constant-gm (beta-multiplier) reference, rppd, start-up, five cascoded 5 uA sinks} 0 -400 0 0 0.35 0.35 {}
C {devices/iopin.sym} -300 -200 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -170 0 0 {name=p2 lab=VSS}
C {devices/opin.sym} -300 -140 0 0 {name=p3 lab=IB_IN}
C {devices/opin.sym} -300 -110 0 0 {name=p4 lab=IB_V1}
C {devices/opin.sym} -300 -80 0 0 {name=p5 lab=IB_V2}
C {devices/opin.sym} -300 -50 0 0 {name=p6 lab=IB_BUF}
C {devices/opin.sym} -300 -20 0 0 {name=p7 lab=IB_REP}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=M1 l=4u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 1 {name=l1 lab=VN}
C {devices/lab_pin.sym} 180 100 0 0 {name=l2 lab=VN}
C {devices/lab_pin.sym} 220 130 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 220 100 0 1 {name=l4 lab=VSS}
T {M1: unit NMOS diode, 2.5 uA; L=4u for low VN and matching to the sinks} 290 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=M1C l=4u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 70 0 1 {name=l5 lab=VNC}
C {devices/lab_pin.sym} 880 100 0 0 {name=l6 lab=VNC}
C {devices/lab_pin.sym} 920 130 0 1 {name=l7 lab=VN}
C {devices/lab_pin.sym} 920 100 0 1 {name=l8 lab=VSS}
T {M1C: stacked diode at L=4u: VNC carries VN's process spread only; the short-L cascodes under it (halo Vt) take it back out, so S, A2, A5 sit near 0.23 to 0.26 V at every corner} 990 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 100 0 0 {name=M4 l=4u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 70 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 1580 100 0 0 {name=l10 lab=VP}
C {devices/lab_pin.sym} 1620 130 0 1 {name=l11 lab=B4}
C {devices/lab_pin.sym} 1620 100 0 1 {name=l12 lab=VDD}
T {M4: PMOS mirror into the M1 branch, as M3} 1690 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 100 0 0 {name=M4C l=0.5u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2320 70 0 1 {name=l13 lab=B4}
C {devices/lab_pin.sym} 2280 100 0 0 {name=l14 lab=VPC}
C {devices/lab_pin.sym} 2320 130 0 1 {name=l15 lab=VNC}
C {devices/lab_pin.sym} 2320 100 0 1 {name=l16 lab=B4}
T {M4C: PMOS cascode (supply rejection), as M3C, own n-well} 2390 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 320 0 0 {name=M2 l=4u w=64u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 290 0 1 {name=l17 lab=A2}
C {devices/lab_pin.sym} 180 320 0 0 {name=l18 lab=VN}
C {devices/lab_pin.sym} 220 350 0 1 {name=l19 lab=RS}
C {devices/lab_pin.sym} 220 320 0 1 {name=l20 lab=VSS}
T {M2: K = 8 units of M1; dVgs = nVT ln K across RS} 290 280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 320 0 0 {name=M2C l=0.25u w=48u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 290 0 1 {name=l21 lab=VP}
C {devices/lab_pin.sym} 880 320 0 0 {name=l22 lab=VNC}
C {devices/lab_pin.sym} 920 350 0 1 {name=l23 lab=A2}
C {devices/lab_pin.sym} 920 320 0 1 {name=l24 lab=VSS}
T {M2C: short-L cascode: VDS(M2) 0.20 V at every corner (>= 60 mV over vdss at ff_hot), M2C keeps >= 60 mV at ss_hot under VP} 990 280 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1600 320 0 0 {name=RS w=0.5u l=62.7u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1600 290 0 1 {name=l25 lab=RS}
C {devices/lab_pin.sym} 1600 350 0 1 {name=l26 lab=VSS}
T {RS: sets I0 = nVT ln8 / RS ~ 2.5 uA} 1690 280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 320 0 0 {name=M3 l=4u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2320 290 0 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 2280 320 0 0 {name=l28 lab=VP}
C {devices/lab_pin.sym} 2320 350 0 1 {name=l29 lab=B3}
C {devices/lab_pin.sym} 2320 320 0 1 {name=l30 lab=VDD}
T {M3: PMOS diode (wide-swing: gate on the cascode drain VP). W/L 1.5: Vsg(M3) - vdss(M3) >= vdss(M3C) + 0.12 V at ff_hot, while VP stays >= 0.49 V at ss_hot for M2 and M2C} 2390 280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 540 0 0 {name=M3C l=0.5u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 510 0 1 {name=l31 lab=B3}
C {devices/lab_pin.sym} 180 540 0 0 {name=l32 lab=VPC}
C {devices/lab_pin.sym} 220 570 0 1 {name=l33 lab=VP}
C {devices/lab_pin.sym} 220 540 0 1 {name=l34 lab=B3}
T {M3C: wide, own n-well (no body effect): low Vsg and vdss, which leave VPC room for M5 and M5C} 290 500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 540 0 0 {name=M5 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 510 0 1 {name=l35 lab=A5}
C {devices/lab_pin.sym} 880 540 0 0 {name=l36 lab=VN}
C {devices/lab_pin.sym} 920 570 0 1 {name=l37 lab=VSS}
C {devices/lab_pin.sym} 920 540 0 1 {name=l38 lab=VSS}
T {M5: 1.25 uA copy of M1} 990 500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 540 0 0 {name=M5C l=0.25u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 510 0 1 {name=l39 lab=VPC}
C {devices/lab_pin.sym} 1580 540 0 0 {name=l40 lab=VNC}
C {devices/lab_pin.sym} 1620 570 0 1 {name=l41 lab=A5}
C {devices/lab_pin.sym} 1620 540 0 1 {name=l42 lab=VSS}
T {M5C: short L like the sink cascodes: A5 ~0.26 V at every corner, under VPC} 1690 500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 540 0 0 {name=M6 l=0.52u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2320 510 0 1 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 2280 540 0 0 {name=l44 lab=VPC}
C {devices/lab_pin.sym} 2320 570 0 1 {name=l45 lab=VPC}
C {devices/lab_pin.sym} 2320 540 0 1 {name=l46 lab=VDD}
T {M6: PMOS diode, W/L 0.58: VSD(M3) = Vsg(M6) - Vsg(M3C) = 0.24 V (ss_cold) to 0.32 V (ff_hot), inside the window M3, M3C and M5C leave at each corner} 2390 500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 760 0 0 {name=MS1 l=40u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 730 0 1 {name=l47 lab=VDD}
C {devices/lab_pin.sym} 180 760 0 0 {name=l48 lab=VSS}
C {devices/lab_pin.sym} 220 790 0 1 {name=l49 lab=X}
C {devices/lab_pin.sym} 220 760 0 1 {name=l50 lab=VDD}
T {MS1: weak pull-up, ~0.1 uA} 290 720 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 760 0 0 {name=MS2 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 730 0 1 {name=l51 lab=X}
C {devices/lab_pin.sym} 880 760 0 0 {name=l52 lab=VN}
C {devices/lab_pin.sym} 920 790 0 1 {name=l53 lab=VSS}
C {devices/lab_pin.sym} 920 760 0 1 {name=l54 lab=VSS}
T {MS2: pulls X low once VN is up} 990 720 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 760 0 0 {name=MS3 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 730 0 1 {name=l55 lab=VP}
C {devices/lab_pin.sym} 1580 760 0 0 {name=l56 lab=X}
C {devices/lab_pin.sym} 1620 790 0 1 {name=l57 lab=VSS}
C {devices/lab_pin.sym} 1620 760 0 1 {name=l58 lab=VSS}
T {MS3: kicks VP low while X is high} 1690 720 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 760 0 0 {name=MS4 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2320 730 0 1 {name=l59 lab=VPC}
C {devices/lab_pin.sym} 2280 760 0 0 {name=l60 lab=X}
C {devices/lab_pin.sym} 2320 790 0 1 {name=l61 lab=VSS}
C {devices/lab_pin.sym} 2320 760 0 1 {name=l62 lab=VSS}
T {MS4: kicks VPC low while X is high} 2390 720 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 980 0 0 {name=M10 l=4u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 950 0 1 {name=l63 lab=S0}
C {devices/lab_pin.sym} 180 980 0 0 {name=l64 lab=VN}
C {devices/lab_pin.sym} 220 1010 0 1 {name=l65 lab=VSS}
C {devices/lab_pin.sym} 220 980 0 1 {name=l66 lab=VSS}
T {M10: 5 uA = 2 x M1} 290 940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 980 0 0 {name=M20 l=0.25u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 950 0 1 {name=l67 lab=IB_IN}
C {devices/lab_pin.sym} 880 980 0 0 {name=l68 lab=VNC}
C {devices/lab_pin.sym} 920 1010 0 1 {name=l69 lab=S0}
C {devices/lab_pin.sym} 920 980 0 1 {name=l70 lab=VSS}
T {M20: cascode: IB_IN. Short L: its halo Vt spread offsets VN's, so the sinks' drains S sit at 0.23 to 0.24 V at every corner (sinks and cascodes >= 60 mV)} 990 940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 980 0 0 {name=M11 l=4u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 950 0 1 {name=l71 lab=S1}
C {devices/lab_pin.sym} 1580 980 0 0 {name=l72 lab=VN}
C {devices/lab_pin.sym} 1620 1010 0 1 {name=l73 lab=VSS}
C {devices/lab_pin.sym} 1620 980 0 1 {name=l74 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 980 0 0 {name=M21 l=0.25u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2320 950 0 1 {name=l75 lab=IB_V1}
C {devices/lab_pin.sym} 2280 980 0 0 {name=l76 lab=VNC}
C {devices/lab_pin.sym} 2320 1010 0 1 {name=l77 lab=S1}
C {devices/lab_pin.sym} 2320 980 0 1 {name=l78 lab=VSS}
T {IB_V1} 2390 940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1200 0 0 {name=M12 l=4u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1170 0 1 {name=l79 lab=S2}
C {devices/lab_pin.sym} 180 1200 0 0 {name=l80 lab=VN}
C {devices/lab_pin.sym} 220 1230 0 1 {name=l81 lab=VSS}
C {devices/lab_pin.sym} 220 1200 0 1 {name=l82 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1200 0 0 {name=M22 l=0.25u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 1170 0 1 {name=l83 lab=IB_V2}
C {devices/lab_pin.sym} 880 1200 0 0 {name=l84 lab=VNC}
C {devices/lab_pin.sym} 920 1230 0 1 {name=l85 lab=S2}
C {devices/lab_pin.sym} 920 1200 0 1 {name=l86 lab=VSS}
T {IB_V2} 990 1160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1200 0 0 {name=M13 l=4u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 1170 0 1 {name=l87 lab=S3}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l88 lab=VN}
C {devices/lab_pin.sym} 1620 1230 0 1 {name=l89 lab=VSS}
C {devices/lab_pin.sym} 1620 1200 0 1 {name=l90 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1200 0 0 {name=M23 l=0.25u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2320 1170 0 1 {name=l91 lab=IB_BUF}
C {devices/lab_pin.sym} 2280 1200 0 0 {name=l92 lab=VNC}
C {devices/lab_pin.sym} 2320 1230 0 1 {name=l93 lab=S3}
C {devices/lab_pin.sym} 2320 1200 0 1 {name=l94 lab=VSS}
T {IB_BUF} 2390 1160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1420 0 0 {name=M14 l=4u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1390 0 1 {name=l95 lab=S4}
C {devices/lab_pin.sym} 180 1420 0 0 {name=l96 lab=VN}
C {devices/lab_pin.sym} 220 1450 0 1 {name=l97 lab=VSS}
C {devices/lab_pin.sym} 220 1420 0 1 {name=l98 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1420 0 0 {name=M24 l=0.25u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 1390 0 1 {name=l99 lab=IB_REP}
C {devices/lab_pin.sym} 880 1420 0 0 {name=l100 lab=VNC}
C {devices/lab_pin.sym} 920 1450 0 1 {name=l101 lab=S4}
C {devices/lab_pin.sym} 920 1420 0 1 {name=l102 lab=VSS}
T {IB_REP} 990 1380 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1600 1420 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 1600 1390 0 1 {name=l103 lab=VN}
C {devices/lab_pin.sym} 1600 1450 0 1 {name=l104 lab=VSS}
T {CW1, CW2: VN and VNC run to the five sinks (~10 fF each, estimate)} 1690 1380 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2300 1420 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 2300 1390 0 1 {name=l105 lab=VNC}
C {devices/lab_pin.sym} 2300 1450 0 1 {name=l106 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 200 1640 0 0 {name=CW3 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 200 1610 0 1 {name=l107 lab=IB_IN}
C {devices/lab_pin.sym} 200 1670 0 1 {name=l108 lab=VSS}
T {CW3: IB_IN runs to its block (~20 fF, estimate)} 290 1600 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 900 1640 0 0 {name=CW4 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 900 1610 0 1 {name=l109 lab=IB_V1}
C {devices/lab_pin.sym} 900 1670 0 1 {name=l110 lab=VSS}
T {CW4: IB_V1 runs to its block (~20 fF, estimate)} 990 1600 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1600 1640 0 0 {name=CW5 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 1600 1610 0 1 {name=l111 lab=IB_V2}
C {devices/lab_pin.sym} 1600 1670 0 1 {name=l112 lab=VSS}
T {CW5: IB_V2 runs to its block (~20 fF, estimate)} 1690 1600 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2300 1640 0 0 {name=CW6 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 2300 1610 0 1 {name=l113 lab=IB_BUF}
C {devices/lab_pin.sym} 2300 1670 0 1 {name=l114 lab=VSS}
T {CW6: IB_BUF runs to its block (~20 fF, estimate)} 2390 1600 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 200 1860 0 0 {name=CW7 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 200 1830 0 1 {name=l115 lab=IB_REP}
C {devices/lab_pin.sym} 200 1890 0 1 {name=l116 lab=VSS}
T {CW7: IB_REP runs to its block (~20 fF, estimate)} 290 1820 0 0 0.15 0.15 {}
