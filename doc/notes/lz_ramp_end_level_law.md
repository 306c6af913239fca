# lz_ramp: an end level 6 n UT under V0 broke the dB-linear law of linear ramps

Found in: a law model of the network (scratch, python on the unit's swept conductance at each corner, unit
W=2u L=0.5u) checked against the first cut: with the first cut's branches
(17, 8, 3 units, slopes 2.87 : 1.11 : 1) and the trim ending at V0 the model reads +1.16/-0.46 dB over the
middle 90 % at tt (lz_ramp_law.sp read +1.25/-0.41); ending 1, 2, 4 and 6 n UT under V0 it reads +4.5,
+7.3, +11.7 and +15.1 dB, and no choice of branch sizes and slopes brought it under 8 dB.

Cause: a linear ramp spends the same time per volt in every region. With the end 6 n UT (0.19 V) under
the threshold, almost half of each branch's swing is weak inversion: the network is nearly off by the
middle of the window, so the law runs far above the line. At the end the line asks the branches to fall
from ~5 uS (95 % of the window) to < 0.6 uS (the 3 % bound) in 5 % of the window: about 2 e-folds, while a
ramp of 0.4 V per window moves a tail by 0.6 e-fold in that time.

Fix: each gate ramps linearly to a knee near V0 and is then taken past VEND at once: a comparator (the
gate against V0, knee set by the unit ratio) flips an inverter that pulls a kick cap (a quarter of the
node's cap) from VDD to VSS, so the gate drops ~0.3 V. The kick has no DC path, so a frozen point cannot
latch (lz_ramp_accelerator_latch.md). Branches of 16, 19 and 5 units and slopes 3 : 1.1 : 1 from the law
model with a step turn-off (model: +-0.85 dB over the four corners at VCM 0.33 and 0.40).

Open: the schematic reads +0.07/-1.83 dB at tt, -0.15/-2.29 at ss_hot, +0.19/-1.71 at ss_cold and +0.13/-1.49
at ff_hot (100 us, VCM 0.40 V, lz_ramp_law.sp, trimmed, against the line scaled by each corner's R_END),
not +-0.5 dB; the comparators' knees sit 0.3 to 2 n UT under their ratio's value (offset and delay), and
the step makes the 100 % frozen point sit on the last branch's turn-off (see lz_ramp_window_end_step.md).
A smoother turn-off (a DC pull-down growing as the gate nears the knee) reached +-0.34 dB in the model but
latched at frozen points.
