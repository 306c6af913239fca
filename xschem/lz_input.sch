v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lz_input: cascoded complementary CS input stage, NMOS diode load, bias loop, filtered replica REF1} 0 -400 0 0 0.35 0.35 {}
T {Main stage (~112 x IB): MN 144 fingers, MP 224 fingers; replica = 1/16 of it (9 NMOS, 14 PMOS fingers); sense = 2 NMOS fingers.} 0 -330 0 0 0.2 0.2 {}
T {OUT1 load: NMOS diode ML (same L as MN): ~1 kOhm, broadband; at VCM it has MN current density, so it tracks MN over corners} 0 -310 0 0 0.2 0.2 {}
T {and a rail-to-rail rppd divider would cost ~0.27 mA for the same 1 kOhm. The replica carries the same load, so OUT1 = REF1 at IN = REF1.} 0 -290 0 0 0.2 0.2 {}
T {Bias loop: IB (the lz_bias sink, also node PGB) is the loop integrator node: MPM sources a copy of the replica current sensed by MNS;} 0 -270 0 0 0.2 0.2 {}
T {the loop sets IB so that the sensed copy equals the sink. CX sets the dominant pole. PG gets the DC of IB through the MOS resistor RPG.} 0 -250 0 0 0.2 0.2 {}
C {devices/iopin.sym} -300 -200 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -170 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -300 -140 0 0 {name=p3 lab=IN}
C {devices/opin.sym} -300 -110 0 0 {name=p4 lab=OUT1}
C {devices/opin.sym} -300 -80 0 0 {name=p5 lab=REF1}
C {devices/iopin.sym} -300 -50 0 0 {name=p6 lab=IB}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=MN l=0.2u w=288u ng=144 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 1 {name=l1 lab=NA}
C {devices/lab_pin.sym} 180 100 0 0 {name=l2 lab=IN}
C {devices/lab_pin.sym} 220 130 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 220 100 0 1 {name=l4 lab=VSS}
T {MN: input NMOS, 144 x 2u x 0.2u: ~0.5 mA at VCM ~0.40 V, moderate inversion; area for flicker at 3 MHz} 290 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=MNC l=0.13u w=192u ng=96 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 70 0 1 {name=l5 lab=OUT1}
C {devices/lab_pin.sym} 880 100 0 0 {name=l6 lab=VBNC}
C {devices/lab_pin.sym} 920 130 0 1 {name=l7 lab=NA}
C {devices/lab_pin.sym} 920 100 0 1 {name=l8 lab=VSS}
T {MNC: NMOS cascode, keeps Cgd x gain off IN} 990 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 100 0 0 {name=MPC l=0.13u w=280u ng=112 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 70 0 1 {name=l9 lab=PA}
C {devices/lab_pin.sym} 1580 100 0 0 {name=l10 lab=VBPC}
C {devices/lab_pin.sym} 1620 130 0 1 {name=l11 lab=OUT1}
C {devices/lab_pin.sym} 1620 100 0 1 {name=l12 lab=VDD}
T {MPC: PMOS cascode, 112 x 2.5u} 1690 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 100 0 0 {name=MP l=0.2u w=560u ng=224 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2320 70 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 2280 100 0 0 {name=l14 lab=PG}
C {devices/lab_pin.sym} 2320 130 0 1 {name=l15 lab=PA}
C {devices/lab_pin.sym} 2320 100 0 1 {name=l16 lab=VDD}
T {MP: input PMOS, 224 x 2.5u x 0.2u, gate AC-coupled to IN; L=0.2u halves the flicker of L=0.13u} 2390 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 320 0 0 {name=ML l=0.2u w=24u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 290 0 1 {name=l17 lab=OUT1}
C {devices/lab_pin.sym} 180 320 0 0 {name=l18 lab=OUT1}
C {devices/lab_pin.sym} 220 350 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 220 320 0 1 {name=l20 lab=VSS}
T {ML: diode load 16 fingers: 1/gm ~ 1 kOhm, A_in ~ 15} 290 280 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 900 320 0 0 {name=CC model=cap_cmim w=73u l=73u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 290 0 1 {name=l21 lab=IN}
C {devices/lab_pin.sym} 900 350 0 1 {name=l22 lab=PG}
T {CC: ~8 pF couples IN to PG (alpha ~0.85 against Cgg of MP), and sinks the RPG noise current at 3 MHz} 990 280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 320 0 0 {name=RPG l=15u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 290 0 1 {name=l23 lab=IB}
C {devices/lab_pin.sym} 1580 320 0 0 {name=l24 lab=VSS}
C {devices/lab_pin.sym} 1620 350 0 1 {name=l25 lab=PG}
C {devices/lab_pin.sym} 1620 320 0 1 {name=l26 lab=VDD}
T {RPG: PMOS in triode, ~2.7 MOhm (rppd would need ~10k squares): PG DC from IB, pole ~6 kHz with CC; a longer one is a distributed RC line at 3 MHz (no quieter there) and settles slower} 1690 280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 320 0 0 {name=MNR l=0.2u w=18u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2320 290 0 1 {name=l27 lab=NAR}
C {devices/lab_pin.sym} 2280 320 0 0 {name=l28 lab=REP}
C {devices/lab_pin.sym} 2320 350 0 1 {name=l29 lab=VSS}
C {devices/lab_pin.sym} 2320 320 0 1 {name=l30 lab=VSS}
T {MNR: 9 fingers of MN} 2390 280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 540 0 0 {name=MNCR l=0.13u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 510 0 1 {name=l31 lab=REP}
C {devices/lab_pin.sym} 180 540 0 0 {name=l32 lab=VBNC}
C {devices/lab_pin.sym} 220 570 0 1 {name=l33 lab=NAR}
C {devices/lab_pin.sym} 220 540 0 1 {name=l34 lab=VSS}
T {MNCR} 290 500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 540 0 0 {name=MPCR l=0.13u w=17.5u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 510 0 1 {name=l35 lab=PAR}
C {devices/lab_pin.sym} 880 540 0 0 {name=l36 lab=VBPC}
C {devices/lab_pin.sym} 920 570 0 1 {name=l37 lab=REP}
C {devices/lab_pin.sym} 920 540 0 1 {name=l38 lab=VDD}
T {MPCR} 990 500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 540 0 0 {name=MPR l=0.2u w=35u ng=14 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 510 0 1 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 1580 540 0 0 {name=l40 lab=IB}
C {devices/lab_pin.sym} 1620 570 0 1 {name=l41 lab=PAR}
C {devices/lab_pin.sym} 1620 540 0 1 {name=l42 lab=VDD}
T {MPR: 14 fingers of MP, gate on PGB = IB} 1690 500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 540 0 0 {name=MLR l=0.2u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2320 510 0 1 {name=l43 lab=REP}
C {devices/lab_pin.sym} 2280 540 0 0 {name=l44 lab=REP}
C {devices/lab_pin.sym} 2320 570 0 1 {name=l45 lab=VSS}
C {devices/lab_pin.sym} 2320 540 0 1 {name=l46 lab=VSS}
T {MLR: one finger of ML} 2390 500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 760 0 0 {name=RF l=80u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 730 0 1 {name=l47 lab=REP}
C {devices/lab_pin.sym} 180 760 0 0 {name=l48 lab=VDD}
C {devices/lab_pin.sym} 220 790 0 1 {name=l49 lab=REF1}
C {devices/lab_pin.sym} 220 760 0 1 {name=l50 lab=VSS}
T {RF: NMOS in triode, several MOhm: REF1 low-pass with CF (few kHz)} 290 720 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 900 760 0 0 {name=CF model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 730 0 1 {name=l51 lab=REF1}
C {devices/lab_pin.sym} 900 790 0 1 {name=l52 lab=VSS}
T {CF: 5 pF} 990 720 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 760 0 0 {name=MNS l=0.2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 730 0 1 {name=l53 lab=NS}
C {devices/lab_pin.sym} 1580 760 0 0 {name=l54 lab=REP}
C {devices/lab_pin.sym} 1620 790 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 1620 760 0 1 {name=l56 lab=VSS}
T {MNS: sense, two MN fingers: I = 2/9 of the MNR current} 1690 720 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 760 0 0 {name=MNSC l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2320 730 0 1 {name=l57 lab=SD}
C {devices/lab_pin.sym} 2280 760 0 0 {name=l58 lab=VBNC}
C {devices/lab_pin.sym} 2320 790 0 1 {name=l59 lab=NS}
C {devices/lab_pin.sym} 2320 760 0 1 {name=l60 lab=VSS}
T {MNSC: cascode like MNCR, so MNS sees the replica drain voltage} 2390 720 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 980 0 0 {name=MPD l=1u w=13u ng=13 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 950 0 1 {name=l61 lab=VDD}
C {devices/lab_pin.sym} 180 980 0 0 {name=l62 lab=SD}
C {devices/lab_pin.sym} 220 1010 0 1 {name=l63 lab=SD}
C {devices/lab_pin.sym} 220 980 0 1 {name=l64 lab=VDD}
T {MPD: PMOS diode of the sense mirror} 290 940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 980 0 0 {name=MPM l=1u w=9u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 950 0 1 {name=l65 lab=VDD}
C {devices/lab_pin.sym} 880 980 0 0 {name=l66 lab=SD}
C {devices/lab_pin.sym} 920 1010 0 1 {name=l67 lab=IB}
C {devices/lab_pin.sym} 920 980 0 1 {name=l68 lab=VDD}
T {MPM: returns the sensed current into IB against the lz_bias sink} 990 940 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1600 980 0 0 {name=CX model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 950 0 1 {name=l69 lab=VDD}
C {devices/lab_pin.sym} 1600 1010 0 1 {name=l70 lab=IB}
T {CX: dominant pole of the bias loop at IB (to VDD: PMOS Vsg held on supply steps)} 1690 940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 980 0 0 {name=MB1 l=0.2u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2320 950 0 1 {name=l71 lab=VDD}
C {devices/lab_pin.sym} 2280 980 0 0 {name=l72 lab=IB}
C {devices/lab_pin.sym} 2320 1010 0 1 {name=l73 lab=VBNG}
C {devices/lab_pin.sym} 2320 980 0 1 {name=l74 lab=VDD}
T {MB1: two MP fingers, ~5 uA} 2390 940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1200 0 0 {name=MBN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1170 0 1 {name=l75 lab=VBNG}
C {devices/lab_pin.sym} 180 1200 0 0 {name=l76 lab=VBNG}
C {devices/lab_pin.sym} 220 1230 0 1 {name=l77 lab=RBN}
C {devices/lab_pin.sym} 220 1200 0 1 {name=l78 lab=VSS}
T {MBN: one MNC finger: VBNC = Vgs(MNC) + 5 uA x RBN} 290 1160 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 900 1200 0 0 {name=RBN w=0.5u l=69u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 1170 0 1 {name=l79 lab=RBN}
C {devices/lab_pin.sym} 900 1230 0 1 {name=l80 lab=VSS}
T {RBN: ~36 kOhm: MN keeps Vds ~0.2 V} 990 1160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1200 0 0 {name=RFN l=30u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 1170 0 1 {name=l81 lab=VBNG}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l82 lab=VSS}
C {devices/lab_pin.sym} 1620 1230 0 1 {name=l83 lab=VBNC}
C {devices/lab_pin.sym} 1620 1200 0 1 {name=l84 lab=VDD}
T {RFN: PMOS in triode, ~5 MOhm, with CBN filters VBNC} 1690 1160 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2300 1200 0 0 {name=CBN model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2300 1170 0 1 {name=l85 lab=VBNC}
C {devices/lab_pin.sym} 2300 1230 0 1 {name=l86 lab=VSS}
T {CBN: 2 pF} 2390 1160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1420 0 0 {name=MB2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1390 0 1 {name=l87 lab=VBPG}
C {devices/lab_pin.sym} 180 1420 0 0 {name=l88 lab=VBNG}
C {devices/lab_pin.sym} 220 1450 0 1 {name=l89 lab=RB2}
C {devices/lab_pin.sym} 220 1420 0 1 {name=l90 lab=VSS}
T {MB2 + RB2: copy of MBN + RBN, 5 uA} 290 1380 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 900 1420 0 0 {name=RB2 w=0.5u l=69u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 1390 0 1 {name=l91 lab=RB2}
C {devices/lab_pin.sym} 900 1450 0 1 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1420 0 0 {name=MBP l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 1390 0 1 {name=l93 lab=RBP}
C {devices/lab_pin.sym} 1580 1420 0 0 {name=l94 lab=VBPG}
C {devices/lab_pin.sym} 1620 1450 0 1 {name=l95 lab=VBPG}
C {devices/lab_pin.sym} 1620 1420 0 1 {name=l96 lab=VDD}
T {MBP: one MPC finger: VBPC = VDD - Vsg(MPC) - 5 uA x RBP} 1690 1380 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2300 1420 0 0 {name=RBP w=0.5u l=77u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2300 1390 0 1 {name=l97 lab=VDD}
C {devices/lab_pin.sym} 2300 1450 0 1 {name=l98 lab=RBP}
T {RBP: ~40 kOhm: MP keeps Vsd ~0.2 V} 2390 1380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1640 0 0 {name=RFP l=150u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1610 0 1 {name=l99 lab=VBPC}
C {devices/lab_pin.sym} 180 1640 0 0 {name=l100 lab=VDD}
C {devices/lab_pin.sym} 220 1670 0 1 {name=l101 lab=VBPG}
C {devices/lab_pin.sym} 220 1640 0 1 {name=l102 lab=VSS}
T {RFP: NMOS in triode, ~5 MOhm, with CBP filters VBPC} 290 1600 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 900 1640 0 0 {name=CBP model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 1610 0 1 {name=l103 lab=VDD}
C {devices/lab_pin.sym} 900 1670 0 1 {name=l104 lab=VBPC}
T {CBP: 2 pF} 990 1600 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1600 1640 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 1600 1610 0 1 {name=l105 lab=OUT1}
C {devices/lab_pin.sym} 1600 1670 0 1 {name=l106 lab=VSS}
T {CW1, CW2: OUT1 and REF1 run to VGA#1 (~20 fF, estimate)} 1690 1600 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2300 1640 0 0 {name=CW2 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 2300 1610 0 1 {name=l107 lab=REF1}
C {devices/lab_pin.sym} 2300 1670 0 1 {name=l108 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 200 1860 0 0 {name=CW3 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 200 1830 0 1 {name=l109 lab=IN}
C {devices/lab_pin.sym} 200 1890 0 1 {name=l110 lab=VSS}
T {CW3: IN from the pad to MN and CC (~10 fF)} 290 1820 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 900 1860 0 0 {name=CW4 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 900 1830 0 1 {name=l111 lab=IB}
C {devices/lab_pin.sym} 900 1890 0 1 {name=l112 lab=VSS}
T {CW4: IB / PGB to the replica, MB1, RPG (~10 fF)} 990 1820 0 0 0.15 0.15 {}
T {Start-up accelerator: for ~35 us after power-up (POR, tt) four transmission gates short the MOS resistors RPG, RFN, RFP, RF, so PG, VBNC, VBPC and REF1} 0 2000 0 0 0.2 0.2 {}
T {follow their low-impedance sources while the bias loop settles (PG alone took ~35 us per e-fold through RPG x CC); then T high, TB low: all eight devices off, the MOS resistors alone as before.} 0 2020 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 2100 0 0 {name=CT model=cap_cmim w=63u l=63u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 2070 0 1 {name=l201 lab=VDD}
C {devices/lab_pin.sym} 200 2130 0 1 {name=l202 lab=POR}
T {CT: 6 pF from VDD: POR follows the VDD ramp up, so the gates below are on while the stage starts} 290 2060 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2100 0 0 {name=MT l=140u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 2070 0 1 {name=l203 lab=POR}
C {devices/lab_pin.sym} 880 2100 0 0 {name=l204 lab=VDD}
C {devices/lab_pin.sym} 920 2130 0 1 {name=l205 lab=VSS}
C {devices/lab_pin.sym} 920 2100 0 1 {name=l206 lab=VSS}
T {MT: pull-down, NMOS 0.15u x 140u, ~0.1 uA (6 pF x ~0.5 V in ~25 us): T rises ~35 us after VDD starts (tt; 41 ss 0 C, 55 ss 85 C, 38 ff 85 C; timer alone, run t/por.sp), after the stage has settled (<= 17 us) and after IN has charged the 1 nF of the transducer with START high (<= 34 us, ss 0 C). In DC, POR = 0: the gates are off, and a DC solver (gmin pulls POR to 0 too) never passes through the on state. Shorter L leaks less gate current into POR (it held POR at ~0.46 V at ff 85 C with L = 300u)} 990 2060 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2100 0 0 {name=MI1P l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 2070 0 1 {name=l207 lab=VDD}
C {devices/lab_pin.sym} 1580 2100 0 0 {name=l208 lab=POR}
C {devices/lab_pin.sym} 1620 2130 0 1 {name=l209 lab=T}
C {devices/lab_pin.sym} 1620 2100 0 1 {name=l210 lab=VDD}
T {MI1P/MI1N: POR -> T (low during start-up); weak (0.15u x 2u): < 1 uA while POR crosses slowly} 1690 2060 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 2100 0 0 {name=MI1N l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2320 2070 0 1 {name=l211 lab=T}
C {devices/lab_pin.sym} 2280 2100 0 0 {name=l212 lab=POR}
C {devices/lab_pin.sym} 2320 2130 0 1 {name=l213 lab=VSS}
C {devices/lab_pin.sym} 2320 2100 0 1 {name=l214 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2320 0 0 {name=MI2P l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 2290 0 1 {name=l215 lab=VDD}
C {devices/lab_pin.sym} 880 2320 0 0 {name=l216 lab=T}
C {devices/lab_pin.sym} 920 2350 0 1 {name=l217 lab=TB}
C {devices/lab_pin.sym} 920 2320 0 1 {name=l218 lab=VDD}
T {MI2P/MI2N: T -> TB (high during start-up)} 990 2280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2320 0 0 {name=MI2N l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 2290 0 1 {name=l219 lab=TB}
C {devices/lab_pin.sym} 1580 2320 0 0 {name=l220 lab=T}
C {devices/lab_pin.sym} 1620 2350 0 1 {name=l221 lab=VSS}
C {devices/lab_pin.sym} 1620 2320 0 1 {name=l222 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2300 2320 0 0 {name=CW5 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 2300 2290 0 1 {name=l223 lab=T}
C {devices/lab_pin.sym} 2300 2350 0 1 {name=l224 lab=VSS}
T {CW5, CW6: T and TB run to the four gates (~10 fF each, estimate)} 2390 2280 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 200 2540 0 0 {name=CW6 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 200 2510 0 1 {name=l225 lab=TB}
C {devices/lab_pin.sym} 200 2570 0 1 {name=l226 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2540 0 0 {name=SGP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 2510 0 1 {name=l227 lab=IB}
C {devices/lab_pin.sym} 880 2540 0 0 {name=l228 lab=T}
C {devices/lab_pin.sym} 920 2570 0 1 {name=l229 lab=PG}
C {devices/lab_pin.sym} 920 2540 0 1 {name=l230 lab=VDD}
T {SGP/SGN: PG to IB (across RPG). On: PG follows IB, CC charges while the bias loop settles. Off (T = VDD, TB = 0): |Vgs| >= 0.3 V below threshold, no DC path; en and the bias-loop PM unchanged (run a2/v6)} 990 2500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2540 0 0 {name=SGN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 2510 0 1 {name=l231 lab=PG}
C {devices/lab_pin.sym} 1580 2540 0 0 {name=l232 lab=TB}
C {devices/lab_pin.sym} 1620 2570 0 1 {name=l233 lab=IB}
C {devices/lab_pin.sym} 1620 2540 0 1 {name=l234 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 2540 0 0 {name=SNP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2320 2510 0 1 {name=l235 lab=VBNG}
C {devices/lab_pin.sym} 2280 2540 0 0 {name=l236 lab=T}
C {devices/lab_pin.sym} 2320 2570 0 1 {name=l237 lab=VBNC}
C {devices/lab_pin.sym} 2320 2540 0 1 {name=l238 lab=VDD}
T {SNP/SNN: VBNC to VBNG (across RFN)} 2390 2500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2760 0 0 {name=SNN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 2730 0 1 {name=l239 lab=VBNC}
C {devices/lab_pin.sym} 180 2760 0 0 {name=l240 lab=TB}
C {devices/lab_pin.sym} 220 2790 0 1 {name=l241 lab=VBNG}
C {devices/lab_pin.sym} 220 2760 0 1 {name=l242 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2760 0 0 {name=SPP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 2730 0 1 {name=l243 lab=VBPG}
C {devices/lab_pin.sym} 880 2760 0 0 {name=l244 lab=T}
C {devices/lab_pin.sym} 920 2790 0 1 {name=l245 lab=VBPC}
C {devices/lab_pin.sym} 920 2760 0 1 {name=l246 lab=VDD}
T {SPP/SPN: VBPC to VBPG (across RFP)} 990 2720 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2760 0 0 {name=SPN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 2730 0 1 {name=l247 lab=VBPC}
C {devices/lab_pin.sym} 1580 2760 0 0 {name=l248 lab=TB}
C {devices/lab_pin.sym} 1620 2790 0 1 {name=l249 lab=VBPG}
C {devices/lab_pin.sym} 1620 2760 0 1 {name=l250 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 2760 0 0 {name=SRP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2320 2730 0 1 {name=l251 lab=REP}
C {devices/lab_pin.sym} 2280 2760 0 0 {name=l252 lab=T}
C {devices/lab_pin.sym} 2320 2790 0 1 {name=l253 lab=REF1}
C {devices/lab_pin.sym} 2320 2760 0 1 {name=l254 lab=VDD}
T {SRP/SRN: REF1 to REP (across RF)} 2390 2720 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2980 0 0 {name=SRN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 2950 0 1 {name=l255 lab=REF1}
C {devices/lab_pin.sym} 180 2980 0 0 {name=l256 lab=TB}
C {devices/lab_pin.sym} 220 3010 0 1 {name=l257 lab=REP}
C {devices/lab_pin.sym} 220 2980 0 1 {name=l258 lab=VSS}
