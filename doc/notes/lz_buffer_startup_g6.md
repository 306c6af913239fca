# lz_buffer: M6's gate settled too slowly after power-up at ss_cold

M6's gate G6 follows O1 through CG (1.9 pF) and takes its DC from IB through RG6, a PMOS in
triode with its gate on VSS.

Found in: scratch copy of benches/startup.sp (ss_cold, schematic) after the mirror fix raised O1:
the supply current stayed more than 1 % off its final value until 115 us with START low (row:
at most 100 us); on main at 4162ddf it was 32 us with START low and 119 us with START high.

Cause: RG6 at 0.15u/15u is ~2.7 MOhm at tt but, with only ~0.58 V of gate drive at ss_cold, sets a
time constant of ~45 us there. O1's step at power-up (now to 0.56 V at ss_cold, was 0.49 V) kicks
G6 through CG 27 mV above its final level (was ~5 mV); M6 (gm 4.4 mS) holds the supply current
off until G6 has decayed to ~2 mV.

Fix (xschem/lz_buffer.sch): RG6 0.15u/5u, ~0.9 MOhm, the high-pass corner at ~60 kHz (tt), still
far below the 3 MHz band. benches/startup.sp (signoff sim, schematic), the two START states: tt 23.7 to 35.4 us, ss_cold
46.6 to 74.2 us, ss_hot 29.4 to 54.9 us, ff_hot 21.6 to 37.9 us. On main (scratch copy, START low
then high): tt 54.4 and 39.3, ss_cold 32.2 and 118.8, ss_hot 66.4 and 55.9, ff_hot 43.5 and
43.2 us. Start loop
gain and HD3 unchanged: tt 5.90, HD3 -46.27 dBc; ss_hot 6.08, -51.71 dBc (scratch copy of
benches/hd3.sp).
