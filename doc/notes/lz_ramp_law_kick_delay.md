# lz_ramp: the slow last kick compressed the law by its own length (+2.95 dB at 80 %)

Found in: lz_ramp_law.sp at tt (schematic): law +2.95/-0.53 dB against the absolute line over the middle
90 %, rising steadily from the middle of the window to 80 %; a model of the network on the unit's swept
conductance, fed with the transient's own gate voltages, gave the same R within 3 %.

Cause: the trim puts the last gate's crossing of VEND at the window's end, and that crossing lies part-way
down branch 3's slow kick (lz_ramp_window_end_step.md), ~5 % of the window after the knee. Every ramp ran
~11 % faster than the law fit's slopes, and branch 3's knee sat 0.5 n UT under V0.

Fix: comparator ratios 1:5, 1:1 and 1:6 (gate side against V0 side) raise the knees by ~1, 0.4 and 1.1 n UT:
branch 3 reaches its knee at the fit's slope ~5 % before the end. lz_ramp_law.sp, trimmed, 100 us window:
+0.68/-0.94 dB at tt, +0.42/-0.46 at ss_hot, -1.49/-2.60 at ff_hot (-0.70/-1.81 against the line scaled
by that corner's R_END).
