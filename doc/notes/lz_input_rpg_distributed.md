# lz_input: the MOS resistor feeding PG is a distributed RC line at 3 MHz

Cause: RPG (PMOS, W = 0.15 um, gate at VSS, triode) was made long (L = 100 um, ~18 MOhm DC) to make
its noise current at PG small. Its gate-channel capacitance (~0.2 pF) makes it an RC line whose
corner is ~40 kHz; at 3 MHz its input admittance is that of a semi-infinite line, Re(Y) ~
sqrt(wc/2r), i.e. ~2.9 MOhm of noise whatever the length. It showed 0.57 nV/rtHz input-referred
(per-device .noise summary, tt), with the gate ("igig") term larger than the channel term. It also
made PG settle slowly (R x (CC + Cgg) ~ 165 us).

Fix: RPG shortened to L = 15 um (~2.7 MOhm DC; the 3 MHz noise is within 2 % of the 30 um one)
and CC raised to ~8 pF, which divides the RPG noise current; RPG now gives ~0.3 nV/rtHz. PG still
needs ~240 us after power-up to bring the stage current within 2 % (the stage draws up to ~2.9 mA
for the first ~50 us while PG is low): benches/blocks/lz_input_dc.sp, tt, schematic.
A subthreshold pseudo-resistor would be quieter but spreads ~100 x over corners (run `t/rpg2.sp`).

Later: the start-up time of PG is now handled by a start-up accelerator across RPG
(lz_input_startup_settle.md); RPG itself is unchanged.
