# lz_replica: the start followers' current sources are not saturated at ss (open)

Found in: lz_replica_dc.sp (schematic, VCM 0.40 V): VDD - VPRE1 is 0.233 V at ss_hot and 0.209 V at ss_cold
(the bound, 0.12 V, is met), but the followers' current sources MF1s..MF3s (W=2u L=2u PMOS units at 2.5 uA)
have VDS - vdss = -19 mV at ss_hot and -3 mV at ss_cold against the 50 mV asked; 0.16 V at tt, 0.31 V at
ff_hot. VPRED's source MD6 keeps 0.16 V or more.

Cause: PSP's vdss of the IB mirror unit at its current density is ~0.25 V at ss; the start level itself
fell (40 units, V* 0.21 V at ss_hot against 0.33 V in the first cut) but not by the 0.07 V more needed.

Fix: not done. Levers: follower sources of lower current density (a wider unit in a mirror of its own),
or more branch units (V* falls roughly as 1/N).
