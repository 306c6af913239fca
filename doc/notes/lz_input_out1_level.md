# lz_input: a diode load cannot keep OUT1 between the NMOS stack's floor and VGA#1's ceiling

Cause: with ML a diode at OUT1, OUT1 = VGS(ML), which falls with temperature and with the fast
process: sized for 0.35 V at ss 0 C it reads ~0.18 V at ff 85 C (VGS of the first cut's units,
scratch characterisation `char/`). The cascoded NMOS side needs the opposite: PSP's vdss is ~4.6 Ut
(0.11 V at 0 C, 0.15 V at 85 C, nearly process-free), so MN and MNC with 50 mV each need OUT1 >= 0.33 V
at ss 0 C, 0.36 V at tt, 0.39 V at ss 85 C and 0.41 V at ff 85 C. Removing MNC would relax this but
puts Cgd(MN) x A_in (~1.8 pF for 384u) on IN.

Fix: ML is a sink at DC (gate from the MLR diode through RL, rhigh ~2.7 MOhm) and a diode at AC
(CL, 3 pF, from OUT1 to its gate). OUT1 is then high-impedance at DC and the outer loop puts it at
REF1, which no longer comes from a replica of the stage: REF1 is a copy of the stage current
(proportional to the lz_bias sink, Ut ln8 / rppd) through an rppd chain, so it is PTAT with no
process term, like vdss. The chain's midpoint MID biases the NMOS cascode (MBN at MNC density:
NA = MID ~ REF1 / 2). RV (rppd from VDD) puts ~0.14 of VDD into REF1: pure PTAT gave 0.47 V at
ss 85 C, where VGA#1's tails sit at VDD - OUT1 - Vsg(pair); with RV it reads 0.42 V.

Results (lz_input_headroom.sp, real lz_bias, schematic), tt / ss_cold / ss_hot / ff_hot:
OUT1 0.385 / 0.346 / 0.419 / 0.463 V, NA 0.196 / 0.171 / 0.215 / 0.249 V, smallest margin
57 / 57 / 63 / 58 mV (MNC at tt, MN at ss_cold). Outside the four corners (scratch runs `div_d7`):
tt at 1.08 V 51 mV, ss 0 C at 1.32 V 74 mV, ss 85 C at 1.32 V 75 mV; ff 85 C at 1.08 V 44 mV
(MNC), below 50: RV lowers REF1 with VDD there. Without RV every one of these is >= 52 mV.

Cost: below the RL x CL corner (~20 kHz) the stage's gain rises (OUT1 sees ML's gds only): a
pole-zero pair far below the loop's crossover. OUT1's pole is 165 to 200 MHz (first cut 270 to
350 MHz: MNC and ML drains; lz_input_ac.sp).

Open for the channel: VGA#1's tail (24u/1u PMOS, vdss 0.25 V at ss 85 C) needs OUT1 <= ~0.35 V at
ss 85 C for 50 mV; the stack needs >= 0.39 V there. The two do not fit at 1.08 V with the VGA as it
is. Channel op, START low (scratch `ch/fop_*`): VGA#1's tails keep VDD - SA = 0.264 V at ss_cold
(first cut 0.15 V) and 0.242 V at ss_hot (first cut 0.246 V; 0.195 V with REF1 pure PTAT).
