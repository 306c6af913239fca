v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lz_core: the feedback network, its replica bias and the ramp generator, the block drawn in Magic (layout/lz_core.tcl); VG1..3, V0, VEND and VPRE1..3 are labelled in the layout's top cell for the benches; VD and VPRED drive the two VGAs} 0 -400 0 0 0.3 0.3 {}
C {devices/iopin.sym} -300 -300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -270 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -300 -240 0 0 {name=p3 lab=IN}
C {devices/iopin.sym} -300 -210 0 0 {name=p4 lab=OUT}
C {devices/ipin.sym} -300 -180 0 0 {name=p5 lab=START}
C {devices/ipin.sym} -300 -150 0 0 {name=p6 lab=SPEED}
C {devices/iopin.sym} -300 -120 0 0 {name=p7 lab=ITRIM}
C {devices/ipin.sym} -300 -90 0 0 {name=p8 lab=VCMR}
C {devices/iopin.sym} -300 -60 0 0 {name=p9 lab=IB}
C {devices/opin.sym} -300 -30 0 0 {name=p10 lab=VD}
C {devices/opin.sym} -300 0 0 0 {name=p11 lab=VPRED}
C {lz_fbnet.sym} 200 0 0 0 {name=xfb}
C {devices/lab_pin.sym} 80 20 0 0 {name=l1 lab=IN}
C {devices/lab_pin.sym} 80 40 0 0 {name=l2 lab=OUT}
C {devices/lab_pin.sym} 80 60 0 0 {name=l3 lab=VG1}
C {devices/lab_pin.sym} 80 80 0 0 {name=l4 lab=VG2}
C {devices/lab_pin.sym} 80 100 0 0 {name=l5 lab=VG3}
C {devices/lab_pin.sym} 80 120 0 0 {name=l6 lab=VSS}
C {lz_replica.sym} 600 0 0 0 {name=xrep}
C {devices/lab_pin.sym} 480 20 0 0 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 480 40 0 0 {name=l8 lab=VSS}
C {devices/lab_pin.sym} 480 60 0 0 {name=l9 lab=VCMR}
C {devices/lab_pin.sym} 480 80 0 0 {name=l10 lab=IB}
C {devices/lab_pin.sym} 480 100 0 0 {name=l11 lab=V0}
C {devices/lab_pin.sym} 480 120 0 0 {name=l12 lab=VPRE1}
C {devices/lab_pin.sym} 480 140 0 0 {name=l13 lab=VPRE2}
C {devices/lab_pin.sym} 480 160 0 0 {name=l14 lab=VPRE3}
C {devices/lab_pin.sym} 480 180 0 0 {name=l15 lab=VPRED}
C {devices/lab_pin.sym} 480 200 0 0 {name=l31 lab=VEND}
C {lz_ramp.sym} 1000 0 0 0 {name=xramp}
C {devices/lab_pin.sym} 880 20 0 0 {name=l16 lab=VDD}
C {devices/lab_pin.sym} 880 40 0 0 {name=l17 lab=VSS}
C {devices/lab_pin.sym} 880 60 0 0 {name=l18 lab=START}
C {devices/lab_pin.sym} 880 80 0 0 {name=l19 lab=SPEED}
C {devices/lab_pin.sym} 880 100 0 0 {name=l20 lab=ITRIM}
C {devices/lab_pin.sym} 880 120 0 0 {name=l21 lab=V0}
C {devices/lab_pin.sym} 880 140 0 0 {name=l22 lab=VPRE1}
C {devices/lab_pin.sym} 880 160 0 0 {name=l23 lab=VPRE2}
C {devices/lab_pin.sym} 880 180 0 0 {name=l24 lab=VPRE3}
C {devices/lab_pin.sym} 880 200 0 0 {name=l25 lab=VPRED}
C {devices/lab_pin.sym} 880 220 0 0 {name=l26 lab=OUT}
C {devices/lab_pin.sym} 880 240 0 0 {name=l27 lab=VG1}
C {devices/lab_pin.sym} 880 260 0 0 {name=l28 lab=VG2}
C {devices/lab_pin.sym} 880 280 0 0 {name=l29 lab=VG3}
C {devices/lab_pin.sym} 880 300 0 0 {name=l30 lab=VD}
C {devices/lab_pin.sym} 880 320 0 0 {name=l32 lab=VEND}
