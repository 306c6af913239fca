# lz_vga: the loop's start crossover spread 3 x over the corners

Found in: a scratch copy of the loop deck at the ramp's start (START low, schematic, first cut):
the crossover read 14 MHz at tt, 41 MHz at ss_cold and ss_hot and 21 MHz at ff_hot. The stage
gains at 3 MHz showed why: VGA #1 read 0.72 at tt but 1.60 at ss_cold, VGA #2 0.72 at tt but
1.10 at ss_hot and 1.24 at ff_hot.

Cause: the degeneration device MD had its gate on the common ramp node VD, so its drive was
V(SA) - VD. The two VGAs' source nodes sit at different levels (VGA #1's inputs are at OUT1, VGA
#2's at VGA #1's output common mode, 0.31 to 0.51 V over the corners), and VD's start level tracked
one replica of MD only, so at most corners one VGA or the other started with MD already
conducting. In weak inversion 36 mV of error is a factor e.

Fix: MD's drive no longer comes from VD directly. A 1/6 copy of MD (MDR), diode-connected from
the VGA's own source midpoint SC, carries a control current ICTL, so MD conducts about 6 ICTL / UT
whatever the thresholds and the pair's common mode. ICTL comes from an NMOS pair in each VGA (XA,
40 fingers, on VD; XB, one finger, on VPRED) sharing a 5 uA tail: ICTL = IT / (1 + 40 exp(-(VPRED -
VD) / n UT)), about IT / 41 at the ramp's start. R0 (7.6k) then sets the start gain on its own.
Block bench benches/blocks/lz_vga_gain.sp (schematic, inputs at the corner's OUT1 level): start
gain 1.46 at tt, 1.57 at ss_cold, 1.49 at ss_hot, 1.29 at ff_hot; 3.45, 4.06, 3.12 and 2.25 with VD
200 mV below VPRED. The end of the law still compresses at 85 C (e-fold per n UT).
