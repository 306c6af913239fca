# lz_buffer: the tails out of saturation at ss_hot

The tails MTA, MTB (units of MB, the IB diode) feed the PMOS pair; their room is
VDD - VIN - Vsg(M1). The pair's drains need VIN + Vsg(M1) above DA = Vgs(M3) and O1 = Vgs(M5).

Found in: benches/headroom.sp (scratch copy, schematic, main at 4162ddf): MTA, MTB -31 mV at ss_hot
(VDS 0.143 V, vdss 0.174 V) with the inputs at lz_vga's output level, 0.447 V.

Cause: 40 uA through a 20u/0.2u pair needed Vsg 0.49 V at ss_hot; with the tails' vdss fixed by
the unit MB shares with M6, inputs above 0.35 V left less than 60 mV (58 mV at 0.35 V, 11 mV at
0.40 V; benches/blocks/lz_buffer_headroom.sp on the old buffer, ss_hot).

Fix (xschem/lz_buffer.sch): 6 tail units (30 uA) and a 36u/0.2u pair, Vsg 0.45 V at ss_hot; RB
from 22u to 21u (10.9 kOhm) keeps gm_eff. The buffer's supply current is 0.38 mA at tt, 0.40 mA
before (benches/blocks/lz_buffer_ol.sp, schematic).

Result (benches/blocks/lz_buffer_headroom.sp, schematic, OUT at the channel's level):

| tails at input | 0.30 V | 0.35 V | 0.40 V | 0.45 V |
|---|---|---|---|---|
| tt | 321 | 273 | 225 | 177 |
| ss_cold | 165 | 117 | 70 | 22 |
| ss_hot | 161 | 113 | 66 | 18 |
| ff_hot | 475 | 428 | 380 | 332 |

Not met: inputs below 0.35 V at ss_hot and ff_hot. There the pair runs out of room under DA and O1,
which the mirror's fix raised: M1 46 mV at ss_hot and 31 mV at ff_hot for 0.30 V in (M2 57 and
38 mV). From ss_hot the tails and M1 share a fixed sum (~110 mV over an input range of 0.10 V),
so 0.30 to 0.40 V at 60 mV a side does not fit at ss_hot; the split chosen keeps the tails at 60
mV up to 0.40 V. At ff_hot lz_vga's output level is the highest of the corners (0.53 V today).

Loop at the ramp's start (scratch copy of benches/hd3.sp, schematic, lz_bias as committed, before
and after this change): tt loop gain at 3 MHz 5.89 -> 5.90, ugf_start 15.62 -> 15.66 MHz, HD3
-45.89 -> -46.24 dBc, HD2 -25.87 -> -25.89 dBc. ss_hot 6.83 -> 6.08 (-11 %), ugf_start 17.46 ->
15.89 MHz, HD3 -52.67 -> -51.67 dBc. The ss_hot drop is the old tails': in triode at 0.447 V in,
their low output resistance shunted RB and raised gm_eff (benches/blocks/lz_buffer_ol.sp, ss_hot:
the old buffer's gain at 3 MHz rises from 0.674 to 0.782 between 0.35 and 0.447 V in). With the
inputs at 0.40 V the two buffers differ by -3.3 % (ss_hot), +0.7 % (tt), -1.5 % (ss_cold), +2.0 %
(ff_hot) in that bench.

Main-loop phase margin over the nine frozen points (scratch copy of benches/loop.sp, schematic):
lowest 68.2 -> 67.5 deg at tt, 65.8 -> 68.9 deg at ss_hot; crossover at the start 15.66 -> 15.66 MHz
(tt), 17.67 -> 15.89 MHz (ss_hot, the same tails' effect).
