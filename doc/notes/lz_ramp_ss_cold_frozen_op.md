# lz_ramp + lz_replica: no operating point at the frozen points at ss_cold (open)

Found in: lz_ramp_law.sp at ss_cold, VCM 0.40 and 0.33 V (schematic): every
frozen point's operating point fails (gmin and source stepping fail; ngspice falls back to a transient
operating point), so the holds sit 0.1 to 0.8 V off and no frozen figure there is valid; the trimmed
transients are sound (law +1.00/-0.90 dB against the absolute line, trim 1.04 uA at 100 us). The same
operating point fails with START low and with 1 nA in ITRIM (scratch fz.sp); lz_replica alone converges.

Cause: not separated. With ITRIM = 0 at 0 C the mirror nodes of the ramp (the comparators' QA and
reference-side drains, K) are set by leakage currents of femtoamperes between current sources.

Fix: not done. Candidates: a defined DC path on QA and K that the ramp's own currents swamp, or a
pseudo-transient operating point in the frozen-point snippet (not a file of these cells).
