# lz_replica: VEND settled slowly after power-up

Found in: lz_replica_dc.sp (schematic, VDD ramped from 0 in 2 us, VCM 0.40 V): 60 us after power-up VEND read
0.479 V at tt where the operating point gives 0.456 V; lz_core_startup.sp (second pass, VDD ramped in 10 us
as the channel's start-up bench, tt, VCM 0.322 V): VEND within 5 mV of its final value only at 124.5 us, K
(the VD clamp's gate, a follower from VEND) at 125.4 us, with START low and high.

Cause: VEND is 24 diode units at ~1.2 nA: once the start-up follower from V0 lets go, the last tens of mV
move at the diodes' current into the node's capacitance. That was 1 pF of filter, then the gate of the VD
clamp bias follower MK3 in lz_ramp (W=64u L=4u, 256 um2 of gate).

Fix: VEND's filter is 0.15 pF and MK3 is W=16u L=1u (16 um2): lz_core_startup.sp at tt reads VEND settled at
44.7 us and K at 55.7 us (START low and high); V0 32.6 us, VPRED 23.2 us, VPRE1..3 9.9 us, VG1..3 13.9 us and
VD 25.2 us (START low). The shorter MK3 has a lower threshold: K is 0.524 V at tt, 0.13 V lower than with the
64u/4u device, so the VD clamp stops VD ~0.13 V lower after the window. The other corners were not run.
