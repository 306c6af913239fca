# lz_input in the channel: VCMR is VCM, REF1 is OUT1's level, and the two now differ

OUT1 is set apart from VCM (lz_input_out1_level.md), so the core's two users of "VCMR" need
different nodes. Channel op, START low, 120 us (scratch copy of the first cut's op deck with this
channel, `ch/fop_*`, schematic), tt / ss_cold / ss_hot / ff_hot: IN 0.322 / 0.385 / 0.343 /
0.250 V, OUT1 0.380 / 0.339 / 0.417 / 0.461 V, REF1 0.385 / 0.346 / 0.419 / 0.462 V,
VCMR - IN < 0.05 mV, VGA#1's SA 0.775 / 0.816 / 0.838 / 0.758 V.

Found: with lz_replica's only reference input on VCMR (this channel's wiring), the VGA-source copy
(MD1, SAR = VCMR + Vsg) sits REF1 - VCM below VGA#1's real source, so the VD law starts low and the
VGA gain rises: signoff sim loop, tt, schematic: crossover 29 to 39 MHz from 37.5 to 75 % of the
window, PM 51.1 deg at 62.5 % (first cut 9 to 14 MHz, PM 87.8 deg at worst). With both of lz_replica's uses on
REF1 (scratch run.sp, `loopref/`, with the earlier XG bleed) the network's replica sits 60 mV above
VCM instead: 24 to 34 MHz, PM 60 deg. With the network's servo on VCMR and MD1's gate on REF1 (scratch copy of
lz_replica with one more port, `loopsar2/`): 8.8 to 11.0 MHz from 37.5 to 100 %, PM 82 to 90 deg.
So the core wants VCMR for the network's replica and REF1 for the copy of the VGAs' source node.

Also in this wiring GS is vg1, so A_in is 4.6 while START is low and during the first ~20 % of
the window, with the first cut's VGA start level (A_down ~0.3): the loop gain at 3 MHz falls with
it. signoff sim hd3 (schematic): -22.4 dBc at tt, -22.5 dBc at ss_cold (first cut -30.7, -21.2);
loop crossover at 0 and 12.5 % 4.7 and 5.2 MHz (3.8 and 3.5 MHz in `loopsar2/`, where the
bandwidth at 12.5 % is 5.14 MHz). The start's gain must move to the VGAs (A_down >= 2) for the
row to gain from it; A_in against GS is in lz_input_gs.sp.
