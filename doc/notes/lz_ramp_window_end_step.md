# lz_ramp: the 100 % frozen point fell on the last branch's turn-off

Found in: lz_ramp_law.sp at ss_hot, VCM 0.40 V (schematic): span 38.07 dB and the branches' share at the end
25 % of 1/R_END, where tt read 39.89 dB and 0.003 %.

Cause: the last gate crossed VEND during its kick (~0.3 V in well under 1 us), and the trim puts that
crossing at the window's end. A trim a fraction of a microsecond off took the 100 % point before the kick,
with the last branch still on at its knee.

Fix: branch 3's kick inverter pulls down through 4 sink units (doubled by SPEED), so its kick falls in ~8 %
of the window and VEND is crossed part-way down it: the window's end is read on a slope of ~30 to 60 mV/us,
not on a step, and the trim's crossing and the frozen end point are the same gate voltage to within the
trim's slip. Its comparator knee sits ~0.7 n UT above V0, so the slope up to the knee is the law fit's
(lz_ramp_law_kick_delay.md). The ITRIM diode's fix (lz_ramp_itrim_diode_vds.md) brought the slip down.

lz_ramp_law.sp, trimmed (VG3 at the window's end against VEND, VG3's crossing against the end; tails):
tt -3.4 mV, -0.11 us, 0.09 %; ss_hot +15 mV, +0.43 us; ff_hot +12 mV, +0.28 us, 2.6 % (100 us window);
50 us window: tt -2.9 mV, 0.09 %; ff_hot +9.6 mV, 2.4 %. At ff_hot VEND sits at VCM (lz_replica_vend_source.md),
only 3 n UT under V0, so the share left there is the largest.
