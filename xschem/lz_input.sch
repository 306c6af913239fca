v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lz_input: cascoded complementary CS input stage, AC-coupled load, start-gated gain, bias loop, REF1 and VCMR} 0 -480 0 0 0.35 0.35 {}
T {Main stage (~110 x IB): MN 192 fingers, MP 224 fingers. The outer loop sets IN so that OUT1 = REF1; OUT1 is a high-impedance node at DC (ML is a sink there), so} 0 -410 0 0 0.2 0.2 {}
T {its level is REF1, set by a resistor chain, and VCM = IN is VGS(MN) at MN current: the two are independent. NA = MID ~ REF1 / 2: MN and MNC get equal shares of OUT1.} 0 -390 0 0 0.2 0.2 {}
T {REF1 and MID are I x rppd with I a copy of the stage current, which the bias loop makes a copy of the lz_bias sink (Ut ln8 / rppd): PTAT, no process term, like the} 0 -370 0 0 0.2 0.2 {}
T {saturation voltages they must exceed (vdss ~ 4.6 Ut), plus a share of VDD (RV) that flattens REF1 toward VGA#1 ceiling: 0.35 V at 0 C, 0.42 V at 85 C, 1.08 V (lz_input_headroom.sp).} 0 -350 0 0 0.2 0.2 {}
T {Bias loop: IB (the lz_bias sink, also the PMOS bias node) is the loop integrator node: MPM returns a copy of the replica current sensed by MNS; CX sets the dominant pole.} 0 -330 0 0 0.2 0.2 {}
T {Start gain (the ramp start): MG closes CG from OUT1 to PG, so MP turns from an input device into a linear load: A_in 15.5 -> 4.6 at tt, no DC at OUT1, IN does not move. MG's drive is MGI's 2.5 uA less the current VGA #1 sinks from GS (twice its degeneration control current), so it lets go where the VGA law levels off.} 0 -310 0 0 0.2 0.2 {}
C {devices/iopin.sym} -300 -240 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -210 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -300 -180 0 0 {name=p3 lab=IN}
C {devices/opin.sym} -300 -150 0 0 {name=p4 lab=OUT1}
C {devices/opin.sym} -300 -120 0 0 {name=p5 lab=REF1}
C {devices/opin.sym} -300 -90 0 0 {name=p6 lab=VCMR}
C {devices/iopin.sym} -300 -60 0 0 {name=p7 lab=IB}
C {devices/ipin.sym} -300 -30 0 0 {name=p8 lab=GS}
T {MAIN STAGE} 0 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=MN l=0.5u w=384u ng=192 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 1 {name=l1 lab=NA}
C {devices/lab_pin.sym} 180 100 0 0 {name=l2 lab=IN}
C {devices/lab_pin.sym} 220 130 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 220 100 0 1 {name=l4 lab=VSS}
T {MN: input NMOS, 192 x 2u x 0.5u: VCM 0.38 V at ss 0 C, 0.25 V at ff 85 C (L = 0.5 um: lower threshold than 0.2 um), gm ~10 mS; 190 um2 for flicker} 290 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=MNC l=0.13u w=384u ng=192 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 70 0 1 {name=l5 lab=OUT1}
C {devices/lab_pin.sym} 880 100 0 0 {name=l6 lab=VBNC}
C {devices/lab_pin.sym} 920 130 0 1 {name=l7 lab=NA}
C {devices/lab_pin.sym} 920 100 0 1 {name=l8 lab=VSS}
T {MNC: NMOS cascode, MN density (vdss ~0.11 V at 0 C), keeps Cgd x gain off IN} 990 60 0 0 0.15 0.15 {}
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
C {sg13g2_pr/cap_cmim.sym} 200 320 0 0 {name=CC model=cap_cmim w=73u l=73u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 290 0 1 {name=l17 lab=IN}
C {devices/lab_pin.sym} 200 350 0 1 {name=l18 lab=PG}
T {CC: ~8 pF couples IN to PG (alpha ~0.85 against Cgg of MP), and sinks the RPG noise current at 3 MHz} 290 280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 320 0 0 {name=RPG l=15u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 290 0 1 {name=l19 lab=IB}
C {devices/lab_pin.sym} 880 320 0 0 {name=l20 lab=VSS}
C {devices/lab_pin.sym} 920 350 0 1 {name=l21 lab=PG}
C {devices/lab_pin.sym} 920 320 0 1 {name=l22 lab=VDD}
T {RPG: PMOS in triode, ~2.7 MOhm: PG DC from IB, pole ~6 kHz with CC; a longer one is a distributed RC line at 3 MHz (no quieter there) and settles slower} 990 280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 320 0 0 {name=ML l=0.5u w=64u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 290 0 1 {name=l23 lab=OUT1}
C {devices/lab_pin.sym} 1580 320 0 0 {name=l24 lab=GL}
C {devices/lab_pin.sym} 1620 350 0 1 {name=l25 lab=VSS}
C {devices/lab_pin.sym} 1620 320 0 1 {name=l26 lab=VSS}
T {ML: OUT1 load, 32 x 2u x 0.5u, ~45 uA: a sink at DC (gate from VGLB through RL), a diode at AC through CL: 1/gm ~1 kOhm, A_in ~15} 1690 280 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2300 320 0 0 {name=CL model=cap_cmim w=45u l=45u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2300 290 0 1 {name=l27 lab=OUT1}
C {devices/lab_pin.sym} 2300 350 0 1 {name=l28 lab=GL}
T {CL: 3 pF, 15 x Cgg of ML: GL follows OUT1 above ~20 kHz} 2390 280 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 200 540 0 0 {name=RL w=0.5u l=1000u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 510 0 1 {name=l29 lab=GL}
C {devices/lab_pin.sym} 200 570 0 1 {name=l30 lab=VGLB}
T {RL: rhigh ~2.7 MOhm: ML gate DC; no gate leakage (an NMOS resistor here moved ML by 40 % at 85 C); its noise at GL is shunted by CL} 290 500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 540 0 0 {name=MLR l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 510 0 1 {name=l31 lab=VGLB}
C {devices/lab_pin.sym} 880 540 0 0 {name=l32 lab=VGLB}
C {devices/lab_pin.sym} 920 570 0 1 {name=l33 lab=VSS}
C {devices/lab_pin.sym} 920 540 0 1 {name=l34 lab=VSS}
T {MLR: 2 ML fingers, diode: ML carries 16 x MPL} 990 500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 540 0 0 {name=MPL l=0.2u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 510 0 1 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 1580 540 0 0 {name=l36 lab=IB}
C {devices/lab_pin.sym} 1620 570 0 1 {name=l37 lab=PL}
C {devices/lab_pin.sym} 1620 540 0 1 {name=l38 lab=VDD}
T {MPL: one MP finger, ~2.8 uA} 1690 500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 540 0 0 {name=MPLC l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2320 510 0 1 {name=l39 lab=PL}
C {devices/lab_pin.sym} 2280 540 0 0 {name=l40 lab=VBPC}
C {devices/lab_pin.sym} 2320 570 0 1 {name=l41 lab=VGLB}
C {devices/lab_pin.sym} 2320 540 0 1 {name=l42 lab=VDD}
T {MPLC: one MPC finger: MPL at MP drain voltage} 2390 500 0 0 0.15 0.15 {}
T {START GAIN AND VCMR} 0 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 760 0 0 {name=MG l=0.5u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 730 0 1 {name=l43 lab=XG}
C {devices/lab_pin.sym} 180 760 0 0 {name=l44 lab=GS}
C {devices/lab_pin.sym} 220 790 0 1 {name=l45 lab=OUT1}
C {devices/lab_pin.sym} 220 760 0 1 {name=l46 lab=VSS}
T {MG: start switch, 10u x 0.5u, gate on GS = OUT1 + VGS(MGD) + I x RGR} 290 720 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 900 760 0 0 {name=CG model=cap_cmim w=43u l=43u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 730 0 1 {name=l47 lab=XG}
C {devices/lab_pin.sym} 900 790 0 1 {name=l48 lab=PG}
T {CG: 2.8 pF from OUT1 to PG: feeds 0.23 of OUT1 to MP, a ~2.2 mS linear load at OUT1, A_in 4.5 to 4.7; no DC path, so OUT1 and IN keep their DC. Cost: CC sees PG in antiphase, Cin 11 to 14 pF at the start} 990 720 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 760 0 0 {name=MXB l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 730 0 1 {name=l49 lab=XG}
C {devices/lab_pin.sym} 1580 760 0 0 {name=l50 lab=OUT1}
C {devices/lab_pin.sym} 1620 790 0 1 {name=l51 lab=OUT1}
C {devices/lab_pin.sym} 1620 760 0 1 {name=l52 lab=VSS}
T {MXB: off NMOS (gate on its source), a ~0.03 to 1 GOhm leak that holds XG at OUT1 while MG is off; a long resistor here coupled OUT1 into PG at 3 MHz (en +5 %), none left the DC solution undefined} 1690 720 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 2300 760 0 0 {name=RFV w=0.5u l=700u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2300 730 0 1 {name=l53 lab=IN}
C {devices/lab_pin.sym} 2300 790 0 1 {name=l54 lab=VCMR}
T {RFV: rhigh ~1.9 MOhm: VCMR = IN low-passed (17 kHz with CFV), exact VCM, no gate leakage; 0.1 pA/rtHz at IN} 2390 720 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 200 980 0 0 {name=CFV model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 950 0 1 {name=l55 lab=VCMR}
C {devices/lab_pin.sym} 200 1010 0 1 {name=l56 lab=VSS}
T {CFV: 5 pF} 290 940 0 0 0.15 0.15 {}
T {REPLICA AND BIAS LOOP} 0 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1200 0 0 {name=MPR l=0.2u w=35u ng=14 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1170 0 1 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 180 1200 0 0 {name=l58 lab=IB}
C {devices/lab_pin.sym} 220 1230 0 1 {name=l59 lab=PAR}
C {devices/lab_pin.sym} 220 1200 0 1 {name=l60 lab=VDD}
T {MPR: 14 fingers of MP, gate on IB: 1/16 of the stage} 290 1160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1200 0 0 {name=MPCR l=0.13u w=17.5u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 1170 0 1 {name=l61 lab=PAR}
C {devices/lab_pin.sym} 880 1200 0 0 {name=l62 lab=VBPC}
C {devices/lab_pin.sym} 920 1230 0 1 {name=l63 lab=REP}
C {devices/lab_pin.sym} 920 1200 0 1 {name=l64 lab=VDD}
T {MPCR: 7 MPC fingers: MPR at MP drain voltage} 990 1160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1200 0 0 {name=MNR l=4u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 1170 0 1 {name=l65 lab=REP}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l66 lab=REP}
C {devices/lab_pin.sym} 1620 1230 0 1 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 1620 1200 0 1 {name=l68 lab=VSS}
T {MNR: 10 x 2u x 4u diode; L = 4 um so the 5:1 mirror into MNS holds against the drain voltage difference (2 % over corners)} 1690 1160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1200 0 0 {name=MNS l=4u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2320 1170 0 1 {name=l69 lab=SD}
C {devices/lab_pin.sym} 2280 1200 0 0 {name=l70 lab=REP}
C {devices/lab_pin.sym} 2320 1230 0 1 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 2320 1200 0 1 {name=l72 lab=VSS}
T {MNS: sense, 2 MNR fingers: I = 1/5 of the replica current} 2390 1160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1420 0 0 {name=MPD l=1u w=13u ng=13 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1390 0 1 {name=l73 lab=VDD}
C {devices/lab_pin.sym} 180 1420 0 0 {name=l74 lab=SD}
C {devices/lab_pin.sym} 220 1450 0 1 {name=l75 lab=SD}
C {devices/lab_pin.sym} 220 1420 0 1 {name=l76 lab=VDD}
T {MPD: PMOS diode of the sense mirror} 290 1380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1420 0 0 {name=MPM l=1u w=9u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 1390 0 1 {name=l77 lab=VDD}
C {devices/lab_pin.sym} 880 1420 0 0 {name=l78 lab=SD}
C {devices/lab_pin.sym} 920 1450 0 1 {name=l79 lab=IB}
C {devices/lab_pin.sym} 920 1420 0 1 {name=l80 lab=VDD}
T {MPM: returns the sensed current into IB against the lz_bias sink} 990 1380 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1600 1420 0 0 {name=CX model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 1390 0 1 {name=l81 lab=VDD}
C {devices/lab_pin.sym} 1600 1450 0 1 {name=l82 lab=IB}
T {CX: dominant pole of the bias loop at IB (to VDD: PMOS Vsg held on supply steps)} 1690 1380 0 0 0.15 0.15 {}
T {REF1, CASCODE BIASES} 0 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1640 0 0 {name=MPRF l=0.2u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1610 0 1 {name=l83 lab=VDD}
C {devices/lab_pin.sym} 180 1640 0 0 {name=l84 lab=IB}
C {devices/lab_pin.sym} 220 1670 0 1 {name=l85 lab=PRF}
C {devices/lab_pin.sym} 220 1640 0 1 {name=l86 lab=VDD}
T {MPRF: one MP finger, ~2.8 uA into the REF1 chain} 290 1600 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1640 0 0 {name=MPRFC l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 1610 0 1 {name=l87 lab=PRF}
C {devices/lab_pin.sym} 880 1640 0 0 {name=l88 lab=VBPC}
C {devices/lab_pin.sym} 920 1670 0 1 {name=l89 lab=REPL}
C {devices/lab_pin.sym} 920 1640 0 1 {name=l90 lab=VDD}
T {MPRFC: one MPC finger} 990 1600 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1600 1640 0 0 {name=RV w=0.5u l=850u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1600 1610 0 1 {name=l91 lab=VDD}
C {devices/lab_pin.sym} 1600 1670 0 1 {name=l92 lab=REPL}
T {RV: ~440 kOhm from VDD: ~0.14 of VDD in REF1, like VGA#1 ceiling (VDD - Vsg - Vdsat); halves the PTAT slope: REF1 0.35 V at 0 C, 0.42 V at 85 C (1.08 V)} 1690 1600 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2300 1640 0 0 {name=RTOP w=0.5u l=76u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2300 1610 0 1 {name=l93 lab=REPL}
C {devices/lab_pin.sym} 2300 1670 0 1 {name=l94 lab=MID}
T {RTOP: ~40 kOhm: REPL - MID = MNC share of OUT1 (~0.17 V at 0 C)} 2390 1600 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 200 1860 0 0 {name=RBOT w=0.5u l=59u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 1830 0 1 {name=l95 lab=MID}
C {devices/lab_pin.sym} 200 1890 0 1 {name=l96 lab=VSS}
T {RBOT: ~31 kOhm, carries MPRF + RV + MB1: MID ~0.17 V at 0 C = MN drain NA} 290 1820 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1860 0 0 {name=MB1 l=0.2u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 1830 0 1 {name=l97 lab=VDD}
C {devices/lab_pin.sym} 880 1860 0 0 {name=l98 lab=IB}
C {devices/lab_pin.sym} 920 1890 0 1 {name=l99 lab=VBNG}
C {devices/lab_pin.sym} 920 1860 0 1 {name=l100 lab=VDD}
T {MB1: one MP finger, ~2.8 uA} 990 1820 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1860 0 0 {name=MBN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 1830 0 1 {name=l101 lab=VBNG}
C {devices/lab_pin.sym} 1580 1860 0 0 {name=l102 lab=VBNG}
C {devices/lab_pin.sym} 1620 1890 0 1 {name=l103 lab=MID}
C {devices/lab_pin.sym} 1620 1860 0 1 {name=l104 lab=VSS}
T {MBN: one MNC finger at MNC density: VBNC = Vgs(MNC) + MID, so NA = MID} 1690 1820 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1860 0 0 {name=RF l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2320 1830 0 1 {name=l105 lab=REPL}
C {devices/lab_pin.sym} 2280 1860 0 0 {name=l106 lab=VDD}
C {devices/lab_pin.sym} 2320 1890 0 1 {name=l107 lab=REF1}
C {devices/lab_pin.sym} 2320 1860 0 1 {name=l108 lab=VSS}
T {RF: NMOS in triode, ~1 MOhm: REF1 low-pass with CF (~30 kHz); short, so its gate current moves REF1 < 2 mV at 85 C} 2390 1820 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 200 2080 0 0 {name=CF model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 2050 0 1 {name=l109 lab=REF1}
C {devices/lab_pin.sym} 200 2110 0 1 {name=l110 lab=VSS}
T {CF: 5 pF} 290 2040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2080 0 0 {name=RFN l=30u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 2050 0 1 {name=l111 lab=VBNC}
C {devices/lab_pin.sym} 880 2080 0 0 {name=l112 lab=VSS}
C {devices/lab_pin.sym} 920 2110 0 1 {name=l113 lab=VBNG}
C {devices/lab_pin.sym} 920 2080 0 1 {name=l114 lab=VDD}
T {RFN: PMOS in triode, ~5 MOhm, with CBN filters VBNC} 990 2040 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1600 2080 0 0 {name=CBN model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 2050 0 1 {name=l115 lab=VBNC}
C {devices/lab_pin.sym} 1600 2110 0 1 {name=l116 lab=VSS}
T {CBN: 2 pF} 1690 2040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 2080 0 0 {name=MPB2 l=0.2u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2320 2050 0 1 {name=l117 lab=VDD}
C {devices/lab_pin.sym} 2280 2080 0 0 {name=l118 lab=IB}
C {devices/lab_pin.sym} 2320 2110 0 1 {name=l119 lab=VBD}
C {devices/lab_pin.sym} 2320 2080 0 1 {name=l120 lab=VDD}
T {MPB2: one MP finger} 2390 2040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2300 0 0 {name=MBD l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 2270 0 1 {name=l121 lab=VBD}
C {devices/lab_pin.sym} 180 2300 0 0 {name=l122 lab=VBD}
C {devices/lab_pin.sym} 220 2330 0 1 {name=l123 lab=VSS}
C {devices/lab_pin.sym} 220 2300 0 1 {name=l124 lab=VSS}
T {MBD: diode, mirrored 2x by MB2 (source at VSS: MB2 keeps its headroom at 1.08 V)} 290 2260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2300 0 0 {name=MB2 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 2270 0 1 {name=l125 lab=VBPG}
C {devices/lab_pin.sym} 880 2300 0 0 {name=l126 lab=VBD}
C {devices/lab_pin.sym} 920 2330 0 1 {name=l127 lab=VSS}
C {devices/lab_pin.sym} 920 2300 0 1 {name=l128 lab=VSS}
T {MB2: ~5.6 uA into MBP + RBP} 990 2260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2300 0 0 {name=MBP l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 2270 0 1 {name=l129 lab=RBP}
C {devices/lab_pin.sym} 1580 2300 0 0 {name=l130 lab=VBPG}
C {devices/lab_pin.sym} 1620 2330 0 1 {name=l131 lab=VBPG}
C {devices/lab_pin.sym} 1620 2300 0 1 {name=l132 lab=VDD}
T {MBP: one MPC finger: VBPC = VDD - Vsg(MPC) - I x RBP} 1690 2260 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2300 2300 0 0 {name=RBP w=0.5u l=77u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2300 2270 0 1 {name=l133 lab=VDD}
C {devices/lab_pin.sym} 2300 2330 0 1 {name=l134 lab=RBP}
T {RBP: ~40 kOhm: MP keeps Vsd ~0.25 V} 2390 2260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2520 0 0 {name=RFP l=150u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 2490 0 1 {name=l135 lab=VBPC}
C {devices/lab_pin.sym} 180 2520 0 0 {name=l136 lab=VDD}
C {devices/lab_pin.sym} 220 2550 0 1 {name=l137 lab=VBPG}
C {devices/lab_pin.sym} 220 2520 0 1 {name=l138 lab=VSS}
T {RFP: NMOS in triode, ~5 MOhm, with CBP filters VBPC} 290 2480 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 900 2520 0 0 {name=CBP model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 2490 0 1 {name=l139 lab=VDD}
C {devices/lab_pin.sym} 900 2550 0 1 {name=l140 lab=VBPC}
T {CBP: 2 pF} 990 2480 0 0 0.15 0.15 {}
T {WIRE LOADS} 0 2680 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 2740 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 200 2710 0 1 {name=l141 lab=OUT1}
C {devices/lab_pin.sym} 200 2770 0 1 {name=l142 lab=VSS}
T {CW1, CW2: OUT1 and REF1 run to VGA#1 (~20 fF, estimate)} 290 2700 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 900 2740 0 0 {name=CW2 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 900 2710 0 1 {name=l143 lab=REF1}
C {devices/lab_pin.sym} 900 2770 0 1 {name=l144 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1600 2740 0 0 {name=CW3 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 1600 2710 0 1 {name=l145 lab=IN}
C {devices/lab_pin.sym} 1600 2770 0 1 {name=l146 lab=VSS}
T {CW3: IN from the pad to MN and CC (~10 fF)} 1690 2700 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2300 2740 0 0 {name=CW4 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 2300 2710 0 1 {name=l147 lab=IB}
C {devices/lab_pin.sym} 2300 2770 0 1 {name=l148 lab=VSS}
T {CW4: IB to the replica, the PMOS copies, RPG (~10 fF)} 2390 2700 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 200 2960 0 0 {name=CW7 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 200 2930 0 1 {name=l149 lab=VCMR}
C {devices/lab_pin.sym} 200 2990 0 1 {name=l150 lab=VSS}
T {CW7: VCMR to the core (~200 um, ~20 fF)} 290 2920 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 900 2960 0 0 {name=CW8 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 900 2930 0 1 {name=l151 lab=GS}
C {devices/lab_pin.sym} 900 2990 0 1 {name=l152 lab=VSS}
T {CW8: GS from VGA #1 (~10 fF)} 990 2920 0 0 0.15 0.15 {}
T {START-UP ACCELERATOR: for ~35 us after power-up (POR, tt) seven transmission gates short RPG, RFN, RFP, RF, RL, RFV and MG, so PG, VBNC, VBPC, REF1, GL, VCMR and XG} 0 3080 0 0 0.2 0.2 {}
T {follow their low-impedance sources while the bias loop settles (PG alone took ~35 us per e-fold through RPG x CC); then T high, TB low: all fourteen devices off.} 0 3100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 3180 0 0 {name=CT model=cap_cmim w=63u l=63u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 3150 0 1 {name=l153 lab=VDD}
C {devices/lab_pin.sym} 200 3210 0 1 {name=l154 lab=POR}
T {CT: 6 pF from VDD: POR follows the VDD ramp up, so the gates below are on while the stage starts} 290 3140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 3180 0 0 {name=MT l=140u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 3150 0 1 {name=l155 lab=POR}
C {devices/lab_pin.sym} 880 3180 0 0 {name=l156 lab=VDD}
C {devices/lab_pin.sym} 920 3210 0 1 {name=l157 lab=VSS}
C {devices/lab_pin.sym} 920 3180 0 1 {name=l158 lab=VSS}
T {MT: pull-down, NMOS 0.15u x 140u, ~0.1 uA: T rises ~35 us after VDD starts (tt). In DC, POR = 0: the gates are off} 990 3140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 3180 0 0 {name=MI1P l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 3150 0 1 {name=l159 lab=VDD}
C {devices/lab_pin.sym} 1580 3180 0 0 {name=l160 lab=POR}
C {devices/lab_pin.sym} 1620 3210 0 1 {name=l161 lab=T}
C {devices/lab_pin.sym} 1620 3180 0 1 {name=l162 lab=VDD}
T {MI1P/MI1N: POR -> T (low during start-up); weak (0.15u x 2u)} 1690 3140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 3180 0 0 {name=MI1N l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2320 3150 0 1 {name=l163 lab=T}
C {devices/lab_pin.sym} 2280 3180 0 0 {name=l164 lab=POR}
C {devices/lab_pin.sym} 2320 3210 0 1 {name=l165 lab=VSS}
C {devices/lab_pin.sym} 2320 3180 0 1 {name=l166 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 3400 0 0 {name=MI2P l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 3370 0 1 {name=l167 lab=VDD}
C {devices/lab_pin.sym} 180 3400 0 0 {name=l168 lab=T}
C {devices/lab_pin.sym} 220 3430 0 1 {name=l169 lab=TB}
C {devices/lab_pin.sym} 220 3400 0 1 {name=l170 lab=VDD}
T {MI2P/MI2N: T -> TB (high during start-up)} 290 3360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 3400 0 0 {name=MI2N l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 3370 0 1 {name=l171 lab=TB}
C {devices/lab_pin.sym} 880 3400 0 0 {name=l172 lab=T}
C {devices/lab_pin.sym} 920 3430 0 1 {name=l173 lab=VSS}
C {devices/lab_pin.sym} 920 3400 0 1 {name=l174 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1600 3400 0 0 {name=CW5 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 1600 3370 0 1 {name=l175 lab=T}
C {devices/lab_pin.sym} 1600 3430 0 1 {name=l176 lab=VSS}
T {CW5, CW6: T and TB run to the seven gates (~10 fF each, estimate)} 1690 3360 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2300 3400 0 0 {name=CW6 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 2300 3370 0 1 {name=l177 lab=TB}
C {devices/lab_pin.sym} 2300 3430 0 1 {name=l178 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 3620 0 0 {name=SGP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 3590 0 1 {name=l179 lab=PG}
C {devices/lab_pin.sym} 180 3620 0 0 {name=l180 lab=T}
C {devices/lab_pin.sym} 220 3650 0 1 {name=l181 lab=IB}
C {devices/lab_pin.sym} 220 3620 0 1 {name=l182 lab=VDD}
T {SGP/SGN: PG to IB (across RPG); 4u: PG within 1 mV of IB while IN, on CC, still moves (0.5u left 8 mV at the release and a 250 us tail, START high, ss 0 C)} 290 3580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 3620 0 0 {name=SGN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 3590 0 1 {name=l183 lab=PG}
C {devices/lab_pin.sym} 880 3620 0 0 {name=l184 lab=TB}
C {devices/lab_pin.sym} 920 3650 0 1 {name=l185 lab=IB}
C {devices/lab_pin.sym} 920 3620 0 1 {name=l186 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 3620 0 0 {name=SNP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 3590 0 1 {name=l187 lab=VBNC}
C {devices/lab_pin.sym} 1580 3620 0 0 {name=l188 lab=T}
C {devices/lab_pin.sym} 1620 3650 0 1 {name=l189 lab=VBNG}
C {devices/lab_pin.sym} 1620 3620 0 1 {name=l190 lab=VDD}
T {SNP/SNN: VBNC to VBNG (across RFN)} 1690 3580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 3620 0 0 {name=SNN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2320 3590 0 1 {name=l191 lab=VBNC}
C {devices/lab_pin.sym} 2280 3620 0 0 {name=l192 lab=TB}
C {devices/lab_pin.sym} 2320 3650 0 1 {name=l193 lab=VBNG}
C {devices/lab_pin.sym} 2320 3620 0 1 {name=l194 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 3840 0 0 {name=SPP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 3810 0 1 {name=l195 lab=VBPC}
C {devices/lab_pin.sym} 180 3840 0 0 {name=l196 lab=T}
C {devices/lab_pin.sym} 220 3870 0 1 {name=l197 lab=VBPG}
C {devices/lab_pin.sym} 220 3840 0 1 {name=l198 lab=VDD}
T {SPP/SPN: VBPC to VBPG (across RFP)} 290 3800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 3840 0 0 {name=SPN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 3810 0 1 {name=l199 lab=VBPC}
C {devices/lab_pin.sym} 880 3840 0 0 {name=l200 lab=TB}
C {devices/lab_pin.sym} 920 3870 0 1 {name=l201 lab=VBPG}
C {devices/lab_pin.sym} 920 3840 0 1 {name=l202 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 3840 0 0 {name=SRP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 3810 0 1 {name=l203 lab=REF1}
C {devices/lab_pin.sym} 1580 3840 0 0 {name=l204 lab=T}
C {devices/lab_pin.sym} 1620 3870 0 1 {name=l205 lab=REPL}
C {devices/lab_pin.sym} 1620 3840 0 1 {name=l206 lab=VDD}
T {SRP/SRN: REF1 to REPL (across RF)} 1690 3800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 3840 0 0 {name=SRN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2320 3810 0 1 {name=l207 lab=REF1}
C {devices/lab_pin.sym} 2280 3840 0 0 {name=l208 lab=TB}
C {devices/lab_pin.sym} 2320 3870 0 1 {name=l209 lab=REPL}
C {devices/lab_pin.sym} 2320 3840 0 1 {name=l210 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 4060 0 0 {name=SLP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 4030 0 1 {name=l211 lab=GL}
C {devices/lab_pin.sym} 180 4060 0 0 {name=l212 lab=T}
C {devices/lab_pin.sym} 220 4090 0 1 {name=l213 lab=VGLB}
C {devices/lab_pin.sym} 220 4060 0 1 {name=l214 lab=VDD}
T {SLP/SLN: GL to VGLB (across RL)} 290 4020 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 4060 0 0 {name=SLN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 4030 0 1 {name=l215 lab=GL}
C {devices/lab_pin.sym} 880 4060 0 0 {name=l216 lab=TB}
C {devices/lab_pin.sym} 920 4090 0 1 {name=l217 lab=VGLB}
C {devices/lab_pin.sym} 920 4060 0 1 {name=l218 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 4060 0 0 {name=SVP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 4030 0 1 {name=l219 lab=VCMR}
C {devices/lab_pin.sym} 1580 4060 0 0 {name=l220 lab=T}
C {devices/lab_pin.sym} 1620 4090 0 1 {name=l221 lab=IN}
C {devices/lab_pin.sym} 1620 4060 0 1 {name=l222 lab=VDD}
T {SVP/SVN: VCMR to IN (across RFV)} 1690 4020 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 4060 0 0 {name=SVN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2320 4030 0 1 {name=l223 lab=VCMR}
C {devices/lab_pin.sym} 2280 4060 0 0 {name=l224 lab=TB}
C {devices/lab_pin.sym} 2320 4090 0 1 {name=l225 lab=IN}
C {devices/lab_pin.sym} 2320 4060 0 1 {name=l226 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 4280 0 0 {name=SXP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 4250 0 1 {name=l227 lab=XG}
C {devices/lab_pin.sym} 180 4280 0 0 {name=l228 lab=T}
C {devices/lab_pin.sym} 220 4310 0 1 {name=l229 lab=OUT1}
C {devices/lab_pin.sym} 220 4280 0 1 {name=l230 lab=VDD}
T {SXP/SXN: XG to OUT1 (across MG): XG leaves start-up at OUT1; a floating XG drifted for ~200 us and pulled PG through CG (START high, ss 0 C)} 290 4240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 4280 0 0 {name=SXN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 4250 0 1 {name=l231 lab=XG}
C {devices/lab_pin.sym} 880 4280 0 0 {name=l232 lab=TB}
C {devices/lab_pin.sym} 920 4310 0 1 {name=l233 lab=OUT1}
C {devices/lab_pin.sym} 920 4280 0 1 {name=l234 lab=VSS}
T {START SWITCH DRIVE} 0 4640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 4700 0 0 {name=MGI l=0.2u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 4670 0 1 {name=l235 lab=VDD}
C {devices/lab_pin.sym} 180 4700 0 0 {name=l236 lab=IB}
C {devices/lab_pin.sym} 220 4730 0 1 {name=l237 lab=GS}
C {devices/lab_pin.sym} 220 4700 0 1 {name=l238 lab=VDD}
T {MGI: one MP finger, 2.5 uA into GS} 290 4660 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 4700 0 0 {name=MGD l=0.5u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 4670 0 1 {name=l239 lab=GS}
C {devices/lab_pin.sym} 880 4700 0 0 {name=l240 lab=GS}
C {devices/lab_pin.sym} 920 4730 0 1 {name=l241 lab=GR}
C {devices/lab_pin.sym} 920 4700 0 1 {name=l242 lab=VSS}
T {MGD: MG's copy, diode from GS to GR: MG conducts about its current / UT} 990 4660 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1600 4700 0 0 {name=RGR w=0.5u l=77u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1600 4670 0 1 {name=l243 lab=GR}
C {devices/lab_pin.sym} 1600 4730 0 1 {name=l244 lab=OUT1}
T {RGR ~40k: adds I x R to MG's drive, 0.1 V at 2.5 uA and nothing near zero, so MG goes from on to off over a short part of the window} 1690 4660 0 0 0.15 0.15 {}
