# lz_input: start-up with START high took 278 us at ss 0 C

Found in: signoff sim startup, ss_cold, schematic, with GS on vg1: START low 27.7 us, START high
277.6 us (supply current and VCM still drifting at 300 us).

Cause: two slow paths into PG. (1) XG, between MG and CG, floated while MG was off (vg1 ~0.5 V,
MG just below threshold): it started at 0.62 V after power-up and drifted to OUT1 (0.35 V) over
~200 us, moving its charge through CG into PG, against RPG (2.7 MOhm). (2) At the accelerator's
release PG was 8 mV from IB: with START high IN still rises by ~80 mV between 20 and 40 us, and
through CC (8 pF) that current pulls PG across the 0.5u transmission gate (scratch `su/`).

Fix: SXP/SXN short XG to OUT1 during start-up and MXB holds it there after (lz_input_resistor_
leakage.md); SGP/SGN widened to 4u. Channel start-up row (signoff sim startup, schematic, START
low / high): tt 11.2 / 35.4 us, ss_cold 14.1 / 41.0 us, ss_hot 12.0 / 54.9 us, ff_hot 10.9 /
37.9 us (first cut 11.9 / 24.2, 16.3 / 41.3, 13.7 / 31.6, 37.8 / 37.8). The START-high times are
the accelerator's release (35 to 55 us), which moves the supply current by ~1 %.
