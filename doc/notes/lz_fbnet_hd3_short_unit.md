# lz_fbnet: HD3 of the network at the start level was -47 dBc with the 0.5 um unit

Found in: lz_fbnet_hd3.sp (tt, VCM 0.40 V, schematic): 100 mV peak at OUT, 3 MHz, START low: HD3 -46.9 dBc
and HD2 -26.1 dBc with 40 units of W=2u L=0.5u; the channel's hd3 bench read -34 to -40 dBc (HD2 -20 to -26).

Cause: 40 short units start at a small overdrive (VPRE 0.73 V at tt, VCM 0.32 V), where 100 mV across the
unit is a large part of it, and the short device adds its own curvature. In the channel the network's HD2
comes back as HD3: the loop solves the network's inverse, whose cubic term is twice HD2 squared (HD2 -25 dBc
gives HD3 near -44 dBc).

Fix: 24 units of W=2u L=1u (8, 9, 7 a gate): the start level rises to 0.948 V at ss_cold and ss_hot, 12 mV
under VDD - 0.12 V, the largest overdrive the headroom allows; the replica is 3 units against 2 segments
(1/8). The kick inverter's pull-up was the other half of the HD2 (lz_ramp_kick_pullup_phase.md). The boot
caps take 8/14, 7/13 and 8/15 of each node: the gates follow 0.53 to 0.56 of OUT.

lz_fbnet_hd3.sp (VCM 0.322 / 0.385 / 0.343 / 0.250 V, schematic):

| corner | HD2 dBc | HD3 dBc | VPRE V | R start Ohm |
|---|---|---|---|---|
| tt | -43.2 | -72.8 | 0.855 | 493 |
| ss_cold | -42.0 | -66.4 | 0.948 | 535 |
| ss_hot | -44.8 | -77.5 | 0.948 | 543 |
| ff_hot | -45.2 | -94.9 | 0.790 | 452 |

In the channel (hd3 bench, main's cells of this day with these three, VEND wired from xrep to xramp,
schematic): HD3 -58.1 / -53.1 / -60.9 / -58.6 dBc and HD2 -30.8 / -27.5 / -32.2 / -36.1 dBc at tt / ss_cold /
ss_hot / ff_hot (IN 24 / 29 / 26 / 20 mVpp); the first-cut core in the same channel read HD3 -49.1 / -45.4 /
-51.8 / -52.5 dBc. The channel's HD2 is now set outside the network (-43 dBc alone at tt).

Cost: the long unit's gate current. At ff_hot the 0 % point draws 1.8 to 4.9 % of each node's running sink
(lz_ramp_frozen_leakage.md).
