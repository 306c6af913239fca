# lz_ramp: the kick inverter's pull-up put the gates 10 deg ahead of OUT (HD2 -32 dBc)

Found in: lz_fbnet_hd3.sp (tt, schematic): with 24 units of W=2u L=1u, HD2 stayed at -29.6 to -32.3 dBc while
the bootstrap ratio went from 0.45 to 0.63; VG1's fundamental led OUT by 10.3 deg.

Cause: the kick cap (a quarter of the node) ends on the inverter's output, held at VDD through a W=0.5u L=1u
PMOS of ~40 kOhm while START is low: comparable with the kick cap's 26 kOhm at 3 MHz, so the divider turns.
The quadrature part of the gate's swing gives a second harmonic that no ratio of caps cancels.

Fix: pull-up W=2u L=0.13u (~2 kOhm): the lead falls to 2.1 deg (the precharge path's 210 kOhm) and HD2 to
-43.2 dBc at tt with the boot caps at 8/14, 7/13 and 8/15 of each node. The pull-down stays weak (branch 3's
is starved on purpose, lz_ramp_window_end_step.md).
