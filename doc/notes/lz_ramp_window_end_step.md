# lz_ramp: the 100 % frozen point falls on the last branch's turn-off

Found in: lz_ramp_law.sp at ss_hot, VCM 0.40 V (schematic): span 38.07 dB and
the branches' share at the end 25 % of 1/R_END, where tt reads 39.89 dB and 0.003 %.

Cause: the last gate crosses VEND during its kick (~0.3 V in well under 1 us), and the trim puts that
crossing at the window's end. The trim's transient (400 steps a window) and the trimmed one (500) place
the kick within about 0.3 us of the end, before or after it; at ss_hot the 100 % point was taken on the
gate just above its knee, with the last branch still on.

Fix: not done. Either a bench freezes its 100 % point a little after the trimmed crossing (0.5 % of the
window), or the trim aims the last crossing a little before the end; the circuit cannot make a step
land on a sampling instant. Until then span figures at the 100 % point carry this ambiguity.
