v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lz_buffer} 0 -400 0 0 0.3 0.3 {}
T {lz_buffer: PMOS pair with rppd degeneration, wide-swing cascoded NMOS mirror (diff to single ended), push-pull output, Miller RZ + CC.} -600 -360 0 0 0.2 0.2 {}
T {OUT = +A (INP - INN). The Miller cap sets the loop's dominant pole: |A| ~ 1.0 at 3 MHz into the network at the ramp's start.} -600 -335 0 0 0.2 0.2 {}
T {DC (tt, 1.2 V): inputs 0.30 to 0.40 V, O1 ~ 0.51 V, DA ~ 0.52 V, OUT set by the outer loop, 0.39 mA with IB.} -600 -310 0 0 0.2 0.2 {}
C {devices/iopin.sym} -200 -200 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 -170 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -200 -140 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -200 -110 0 0 {name=p4 lab=INN}
C {devices/opin.sym} -200 -80 0 0 {name=p5 lab=OUT}
C {devices/iopin.sym} -200 -50 0 0 {name=p6 lab=IB}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 0 0 0 {name=MB l=0.5u w=4.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 80 0 0 0 {name=l2 lab=IB}
C {devices/lab_pin.sym} 120 30 0 1 {name=l3 lab=IB}
C {devices/lab_pin.sym} 120 0 0 1 {name=l4 lab=VDD}
T {mirror input, 1 unit 4.5u/0.5u: lz_bias sinks 5 uA from IB} 140 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MTA l=0.5u w=27u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 580 0 0 0 {name=l6 lab=IB}
C {devices/lab_pin.sym} 620 30 0 1 {name=l7 lab=SA}
C {devices/lab_pin.sym} 620 0 0 1 {name=l8 lab=VDD}
T {tail A, 6 units: 30 uA. Its room is VDD - VIN - Vsg(M1): >= 60 mV over vdss up to inputs of 0.40 V at ss_hot and ss_cold} 640 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 0 0 0 {name=MTB l=0.5u w=27u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 -30 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l10 lab=IB}
C {devices/lab_pin.sym} 1120 30 0 1 {name=l11 lab=SB}
C {devices/lab_pin.sym} 1120 0 0 1 {name=l12 lab=VDD}
T {tail B, 6 units: 30 uA} 1140 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=M1 l=0.2u w=36u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l13 lab=SA}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l14 lab=INN}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l15 lab=DA}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l16 lab=SA}
T {pair: gm 0.57 mS at 30 uA, Vsg 0.45 V at ss_hot (tails' room at 0.40 V in); drains DA and O1 need inputs >= 0.30 V (tt, ss_cold), 0.35 V (ss_hot, ff_hot); own n-well} 1640 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 250 0 0 {name=M2 l=0.2u w=36u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 120 220 0 1 {name=l17 lab=SB}
C {devices/lab_pin.sym} 80 250 0 0 {name=l18 lab=INP}
C {devices/lab_pin.sym} 120 280 0 1 {name=l19 lab=O1}
C {devices/lab_pin.sym} 120 250 0 1 {name=l20 lab=SB}
T {pair, matched to M1; OUT follows INP} 140 290 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 600 250 0 0 {name=RB w=0.5u l=21u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 220 0 1 {name=l21 lab=SA}
C {devices/lab_pin.sym} 600 280 0 1 {name=l22 lab=SB}
T {degeneration 10.9k: with the pair's 2/gm, gm_eff ~ 0.07 mS as with 40 uA tails; half of the GBW cut is taken here, since the VGA gain ahead (x24 at maximum gain) keeps this stage out of the noise} 640 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 250 0 0 {name=M3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 220 0 1 {name=l23 lab=XA}
C {devices/lab_pin.sym} 1080 250 0 0 {name=l24 lab=DA}
C {devices/lab_pin.sym} 1120 280 0 1 {name=l25 lab=VSS}
C {devices/lab_pin.sym} 1120 250 0 1 {name=l26 lab=VSS}
T {mirror (diode side through M3C). Short and narrow: Vgs - vdss 0.29 V at ff_hot (halo Vt), room for M3 and M3C, each >= 60 mV; Vgs 0.52 V at 30 uA} 1140 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 250 0 0 {name=M4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 220 0 1 {name=l27 lab=XB}
C {devices/lab_pin.sym} 1580 250 0 0 {name=l28 lab=DA}
C {devices/lab_pin.sym} 1620 280 0 1 {name=l29 lab=VSS}
C {devices/lab_pin.sym} 1620 250 0 1 {name=l30 lab=VSS}
T {mirror, Vds ~ Vgs(MNB) (wide-swing cascode)} 1640 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 500 0 0 {name=M3C l=0.2u w=64u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 470 0 1 {name=l31 lab=DA}
C {devices/lab_pin.sym} 80 500 0 0 {name=l32 lab=VCN}
C {devices/lab_pin.sym} 120 530 0 1 {name=l33 lab=XA}
C {devices/lab_pin.sym} 120 500 0 1 {name=l34 lab=VSS}
T {cascode: diff-to-SE conversion at high output resistance. Wide (weak inversion): vdss 0.14 V at ff_hot} 140 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 500 0 0 {name=M4C l=0.2u w=64u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 470 0 1 {name=l35 lab=O1}
C {devices/lab_pin.sym} 580 500 0 0 {name=l36 lab=VCN}
C {devices/lab_pin.sym} 620 530 0 1 {name=l37 lab=XB}
C {devices/lab_pin.sym} 620 500 0 1 {name=l38 lab=VSS}
T {cascode; O1 sits at the Vgs of M5 (0.46 V at ff_hot to 0.56 V at ss_cold)} 640 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 500 0 0 {name=MPR l=0.5u w=4.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 470 0 1 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 1080 500 0 0 {name=l40 lab=IB}
C {devices/lab_pin.sym} 1120 530 0 1 {name=l41 lab=VCN}
C {devices/lab_pin.sym} 1120 500 0 1 {name=l42 lab=VDD}
T {cascode bias feed, 1 unit: 5 uA} 1140 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 500 0 0 {name=MNC l=0.2u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 470 0 1 {name=l43 lab=VCN}
C {devices/lab_pin.sym} 1580 500 0 0 {name=l44 lab=VCN}
C {devices/lab_pin.sym} 1620 530 0 1 {name=l45 lab=VNB}
C {devices/lab_pin.sym} 1620 500 0 1 {name=l46 lab=VSS}
T {replica of M3C (same density, source near VDS(M3)): VCN = Vgs(M3C) + Vgs(MNB)} 1640 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 750 0 0 {name=M5 l=0.13u w=36u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 720 0 1 {name=l47 lab=OUT}
C {devices/lab_pin.sym} 80 750 0 0 {name=l48 lab=O1}
C {devices/lab_pin.sym} 120 780 0 1 {name=l49 lab=VSS}
C {devices/lab_pin.sym} 120 750 0 1 {name=l50 lab=VSS}
T {output NMOS: 0.3 mA, gm 4.4 mS. L=0.13u (halo Vt) lifts O1 to 0.46 V at ff_hot, room for M4 and M4C; W keeps vdss 0.19 V for OUT at 0.25 V (ff_hot)} 140 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 750 0 0 {name=M6 l=0.5u w=270u ng=60 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 720 0 1 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 580 750 0 0 {name=l52 lab=G6}
C {devices/lab_pin.sym} 620 780 0 1 {name=l53 lab=OUT}
C {devices/lab_pin.sym} 620 750 0 1 {name=l54 lab=VDD}
T {output PMOS, 60 units: 0.3 mA; its gate follows O1 through CG, so both halves drive the 0.2 mA peak into 0.5k (class A alone swung M5 from 0.1 to 0.5 mA: HD3 -38 dBc)} 640 790 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1100 750 0 0 {name=RZ w=0.5u l=1u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1100 720 0 1 {name=l55 lab=O1}
C {devices/lab_pin.sym} 1100 780 0 1 {name=l56 lab=CZ}
T {nulling ~0.6k, about 1/gm of the push-pull pair plus a small lead: a larger one flattens the loop gain above 12 MHz and lifts the start crossover} 1140 790 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1600 750 0 0 {name=CC model=cap_cmim w=66u l=66u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 720 0 1 {name=l57 lab=CZ}
C {devices/lab_pin.sym} 1600 780 0 1 {name=l58 lab=OUT}
T {Miller 6.5 pF (66 x 66 um): the loop dominant pole} 1640 790 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 100 1250 0 0 {name=CG model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 1220 0 1 {name=l63 lab=O1}
C {devices/lab_pin.sym} 100 1280 0 1 {name=l64 lab=G6}
T {1.9 pF couples O1 to the PMOS gate: about 0.6 of O1's swing against M6's gate capacitance} 140 1290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1250 0 0 {name=RG6 l=5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1220 0 1 {name=l65 lab=IB}
C {devices/lab_pin.sym} 580 1250 0 0 {name=l66 lab=VSS}
C {devices/lab_pin.sym} 620 1280 0 1 {name=l67 lab=G6}
C {devices/lab_pin.sym} 620 1250 0 1 {name=l68 lab=VDD}
T {PMOS in triode, ~0.9 MOhm: M6's gate DC from IB, corner ~60 kHz with CG. At 15u (~45 us at ss_cold) O1's step at power-up, coupled through CG, held M6's current off by more than 1 % for 115 us} 640 1290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1000 0 0 {name=MNB l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 970 0 1 {name=l69 lab=VNB}
C {devices/lab_pin.sym} 1080 1000 0 0 {name=l70 lab=VNB}
C {devices/lab_pin.sym} 1120 1030 0 1 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 1120 1000 0 1 {name=l72 lab=VSS}
T {VDS(M3) = VDS(M4) = Vgs(MNB) at 5 uA: 0.26 V (ff_hot) to 0.34 V (ss_cold), inside the room M3, M3C, M4, M4C leave at every corner} 1140 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 100 1000 0 0 {name=CWO1 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 100 970 0 1 {name=l59 lab=O1}
C {devices/lab_pin.sym} 100 1030 0 1 {name=l60 lab=VSS}
T {wire O1 to M5 (estimate)} 140 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 600 1000 0 0 {name=CWO model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 600 970 0 1 {name=l61 lab=OUT}
C {devices/lab_pin.sym} 600 1030 0 1 {name=l62 lab=VSS}
T {wire OUT (estimate)} 640 1040 0 0 0.15 0.15 {}
