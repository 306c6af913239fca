# lz_ramp: a single sink unit changed its current by 60 % along the ramp; a cascode needs more headroom than the end level leaves

Found in: ro.sp (scratch, one W=1u L=2u sink unit at ~42 nA from the ITRIM diode): 41 nA at VDS 0.17 V,
67 nA at 0.92 V at tt (drain-induced barrier lowering); three units in series held 13.29 nA to 7 digits
from 0.07 to 0.92 V.

Cause: the short-channel effects of the 2 um unit; the first cut's cascode (gate on V0) hid it, but a
separately biased cascode and its sink each need vdss + 50 mV, and PSP's vdss in weak inversion is
4.2 UT (0.11 V at 27 C, 0.13 V at 85 C, vds.sh): 0.32 to 0.36 V above VSS, more than the end level leaves
at ff_hot (VEND 0.30 V at VCM 0.40, 0.22 V at 0.33) and at ss_hot with VCM 0.33 (0.32 V).

Fix: every sink is a stack of two to four units on the same gate: the upper units cascode the lower one
(one long device), so the current holds down to ~0.1 V. The lower unit of each stack runs at VDS 25 to
55 mV (lz_ramp_law.sp prints the middle node where each gate crosses VEND): it is not saturated by the
vdss rule and is not meant to be. Where each gate crosses VEND the stack's top node sits at 0.25 V or more
(lowest: ff_hot with VCM 0.25 V), above the top unit's vdss (0.13 V at 85 C) by >= 0.12 V.
