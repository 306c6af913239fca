v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lz_vga} 0 -400 0 0 0.3 0.3 {}
T {lz_vga: PMOS pair, split tail, degeneration MD in parallel with R0; rppd loads, no CMFB. MD's conductance is set by a current, ICTL.} -600 -360 0 0 0.2 0.2 {}
T {OUTP - OUTN = +A (INP - INN). A = 2 RL / (2/gm + R0 || R_MD). MDR, a 1/6 copy of MD from the source midpoint SC, carries ICTL, so MD conducts ~6 ICTL / UT whatever the thresholds and the pair's common mode.} -600 -335 0 0 0.2 0.2 {}
T {ICTL = IT / (1 + 80 exp(-(VPRED - VD) / n UT)) from the XA/XB pair: ~IT/81 at the ramp's start (VD = VPRED), rising e-fold per ~40 mV of VD's fall to IT = 5 uA, where the gain levels off near 3; the input stage's start gain then takes over late in the window.} -600 -310 0 0 0.2 0.2 {}
T {No cascode on the pair: used as VGA#2 too, its gain <= 4 multiplies Cgd by <= 5, and a cascode would take the tail headroom.} -600 -285 0 0 0.2 0.2 {}
C {devices/iopin.sym} -200 -200 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 -170 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -200 -140 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -200 -110 0 0 {name=p4 lab=INN}
C {devices/opin.sym} -200 -80 0 0 {name=p5 lab=OUTP}
C {devices/opin.sym} -200 -50 0 0 {name=p6 lab=OUTN}
C {devices/ipin.sym} -200 -20 0 0 {name=p7 lab=VD}
C {devices/ipin.sym} -200 10 0 0 {name=p9 lab=VPRED}
C {devices/iopin.sym} -200 40 0 0 {name=p8 lab=IB}
C {devices/iopin.sym} -200 70 0 0 {name=p10 lab=GSI}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 0 0 0 {name=MB l=1u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 80 0 0 0 {name=l2 lab=IB}
C {devices/lab_pin.sym} 120 30 0 1 {name=l3 lab=IB}
C {devices/lab_pin.sym} 120 0 0 1 {name=l4 lab=VDD}
T {mirror input, 2 units of 3u/1u: lz_bias sinks 5 uA from IB (IB ~ VDD - 0.6 V)} 140 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MTA l=1u w=72u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 580 0 0 0 {name=l6 lab=IB}
C {devices/lab_pin.sym} 620 30 0 1 {name=l7 lab=SA}
C {devices/lab_pin.sym} 620 0 0 1 {name=l8 lab=VDD}
T {tail A, 24 units of 3u/1u: 60 uA near strong inversion (low gm/I, so little noise current), with VDS - VDSAT >= 60 mV at 1.08 V, 85 C and inputs at 0.42 V} 640 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 0 0 0 {name=MTB l=1u w=72u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 -30 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l10 lab=IB}
C {devices/lab_pin.sym} 1120 30 0 1 {name=l11 lab=SB}
C {devices/lab_pin.sym} 1120 0 0 1 {name=l12 lab=VDD}
T {tail B, 24 units: 60 uA (split tail: no DC in the degeneration)} 1140 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=M1 l=0.13u w=120u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l13 lab=SA}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l14 lab=INP}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l15 lab=OUTN}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l16 lab=SA}
T {pair: weak inversion, Vsg ~ 0.39 V at 60 uA puts SA at 0.79 V (inputs 0.40 V); gm ~ 0.95 mS; own n-well at SA} 1640 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 250 0 0 {name=M2 l=0.13u w=120u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 120 220 0 1 {name=l17 lab=SB}
C {devices/lab_pin.sym} 80 250 0 0 {name=l18 lab=INN}
C {devices/lab_pin.sym} 120 280 0 1 {name=l19 lab=OUTP}
C {devices/lab_pin.sym} 120 250 0 1 {name=l20 lab=SB}
T {pair, matched to M1; own n-well at SB} 140 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 250 0 0 {name=MD l=0.5u w=120u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 220 0 1 {name=l21 lab=SB}
C {devices/lab_pin.sym} 580 250 0 0 {name=l22 lab=VGD}
C {devices/lab_pin.sym} 620 280 0 1 {name=l23 lab=SA}
C {devices/lab_pin.sym} 620 250 0 1 {name=l24 lab=SC}
T {degeneration, 12 fingers of 10u: weak inversion, ~0.45 mS at the end of the window, where the tail noise then stays common-mode; n-well at SC} 640 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 250 0 0 {name=MDR l=0.5u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 220 0 1 {name=l25 lab=SC}
C {devices/lab_pin.sym} 1080 250 0 0 {name=l26 lab=VGD}
C {devices/lab_pin.sym} 1120 280 0 1 {name=l27 lab=VGD}
C {devices/lab_pin.sym} 1120 250 0 1 {name=l28 lab=SC}
T {MD's copy, 2 fingers of 10u: its VSG at ICTL is MD's gate drive} 1140 290 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1600 250 0 0 {name=CB model=cap_cmim w=18.3u l=18.3u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 220 0 1 {name=l29 lab=VGD}
C {devices/lab_pin.sym} 1600 280 0 1 {name=l30 lab=SC}
T {bootstrap 0.5 pF: MD gate follows the sources CM where MDR's resistance is high (start of the ramp), so a one-sided swing at SA does not turn MD on (HD2, HD3)} 1640 290 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 100 500 0 0 {name=R0A w=0.5u l=5.1u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 100 470 0 1 {name=l31 lab=SA}
C {devices/lab_pin.sym} 100 530 0 1 {name=l32 lab=SC}
T {R0 half, 2.75k: R0 = 5.5k sets the start gain (~1.5), so OUT1 stays near 0.1 Vpp at 200 mVpp out} 140 540 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 600 500 0 0 {name=R0B w=0.5u l=5.1u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 470 0 1 {name=l33 lab=SC}
C {devices/lab_pin.sym} 600 530 0 1 {name=l34 lab=SB}
T {R0 half; the midpoint SC biases the n-well of MD} 640 540 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1100 500 0 0 {name=RLA w=1u l=21.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1100 470 0 1 {name=l35 lab=OUTN}
C {devices/lab_pin.sym} 1100 530 0 1 {name=l36 lab=VSS}
T {load 5.6k: 60 uA gives 0.34 V (no CMFB), low enough for the next pair's and the buffer's tails at 1.08 V, 85 C and high enough for the buffer's pair at ff} 1140 540 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1600 500 0 0 {name=RLB w=1u l=21.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1600 470 0 1 {name=l37 lab=OUTP}
C {devices/lab_pin.sym} 1600 530 0 1 {name=l38 lab=VSS}
T {load 5.6k} 1640 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1250 0 0 {name=MP5 l=1u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 120 1220 0 1 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 80 1250 0 0 {name=l50 lab=IB}
C {devices/lab_pin.sym} 120 1280 0 1 {name=l51 lab=NB}
C {devices/lab_pin.sym} 120 1250 0 1 {name=l52 lab=VDD}
T {5 uA copy of IB} 140 1290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1250 0 0 {name=MN5 l=1u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1220 0 1 {name=l53 lab=NB}
C {devices/lab_pin.sym} 580 1250 0 0 {name=l54 lab=NB}
C {devices/lab_pin.sym} 620 1280 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 620 1250 0 1 {name=l56 lab=VSS}
T {NMOS diode} 640 1290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1250 0 0 {name=MT l=1u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 1220 0 1 {name=l57 lab=S}
C {devices/lab_pin.sym} 1080 1250 0 0 {name=l58 lab=NB}
C {devices/lab_pin.sym} 1120 1280 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 1120 1250 0 1 {name=l60 lab=VSS}
T {converter tail IT = 5 uA, wide: saturated with its drain ~0.15 V at the end of the ramp} 1140 1290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1250 0 0 {name=XA l=1u w=80u ng=80 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 1220 0 1 {name=l61 lab=VDD}
C {devices/lab_pin.sym} 1580 1250 0 0 {name=l62 lab=VD}
C {devices/lab_pin.sym} 1620 1280 0 1 {name=l63 lab=S}
C {devices/lab_pin.sym} 1620 1250 0 1 {name=l64 lab=VSS}
T {80 fingers of 1u/1u, gate on the ramp VD: takes ~IT while VD sits near VPRED; gate leakage ~40 pA at 85 C, 0.5 % of the VD sink} 1640 1290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1500 0 0 {name=XB l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 1470 0 1 {name=l65 lab=VGD}
C {devices/lab_pin.sym} 80 1500 0 0 {name=l66 lab=VPRED}
C {devices/lab_pin.sym} 120 1530 0 1 {name=l67 lab=S}
C {devices/lab_pin.sym} 120 1500 0 1 {name=l68 lab=VSS}
T {one finger of XA, gate on the ramp's start level: sinks ICTL from MDR; fingers of one size so that the ratio holds over corners} 140 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 100 750 0 0 {name=CWA model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 100 720 0 1 {name=l39 lab=SA}
C {devices/lab_pin.sym} 100 780 0 1 {name=l40 lab=VSS}
T {wire SA: tail, pair, MD, R0 (estimate)} 140 790 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 600 750 0 0 {name=CWB model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 600 720 0 1 {name=l41 lab=SB}
C {devices/lab_pin.sym} 600 780 0 1 {name=l42 lab=VSS}
T {wire SB (estimate)} 640 790 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1100 750 0 0 {name=CWP model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 1100 720 0 1 {name=l43 lab=OUTP}
C {devices/lab_pin.sym} 1100 780 0 1 {name=l44 lab=VSS}
T {wire OUTP to the next stage (estimate)} 1140 790 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1600 750 0 0 {name=CWN model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 1600 720 0 1 {name=l45 lab=OUTN}
C {devices/lab_pin.sym} 1600 780 0 1 {name=l46 lab=VSS}
T {wire OUTN to the next stage (estimate)} 1640 790 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 100 1000 0 0 {name=CWG model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 100 970 0 1 {name=l47 lab=VGD}
C {devices/lab_pin.sym} 100 1030 0 1 {name=l48 lab=VSS}
T {wire VGD (estimate)} 140 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1500 0 0 {name=XB2 l=1u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1470 0 1 {name=l69 lab=GSI}
C {devices/lab_pin.sym} 580 1500 0 0 {name=l70 lab=VPRED}
C {devices/lab_pin.sym} 620 1530 0 1 {name=l71 lab=S}
C {devices/lab_pin.sym} 620 1500 0 1 {name=l72 lab=VSS}
T {two fingers of XA: a copy of twice ICTL out of GSI, which in VGA #1 takes the input stage's start gain away as this VGA's law levels off (GSI on VDD in VGA #2)} 640 1540 0 0 0.15 0.15 {}
