# lz_ramp + lz_replica: no operating point at the frozen points at ss_cold (open)

Found in: lz_ramp_law.sp at ss_cold (schematic, first pass, VCM 0.40 and 0.33 V): every frozen point's
operating point failed (gmin and source stepping), so the holds sat 0.1 to 0.8 V off. Second pass (VCM
0.385 V, the bench now falls back to `optran 1 1 1 1u 200u 0`, as the channel benches): the fallback runs
and converges, but the holds still sit 136 to 171 mV off at the 0 % point and 5 to 20 mV off at 25 %; the
"leakage" it reads (12 to 104 % of the sinks) is the charge still moving through the holds.

Cause: the 200 us transient is shorter than the holds themselves: each ramp node sits behind 100 MOhm on
~7 pF, a time constant of ~0.7 ms, so 200 us leaves ~75 % of the initial error. Why the plain operating
point fails at 0 C is still not separated (ITRIM = 0 leaves the comparators' mirror nodes and K on
femtoampere leakage between current sources).

Fix: not done in these cells. For the snippets (not files of these cells): a transient operating point of
>= 5 ms (7 time constants of the holds), or holds of 10 MOhm, would settle the frozen point; the trimmed
transients at ss_cold are sound (trim 0.916 uA at 100 us with the 25-unit diode, law +2.25/-0.03 dB
against the absolute line, lz_ramp_law.sp).
