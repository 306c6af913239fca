# lz_ramp + lz_fbnet: R at the window's end is 38.8 kOhm, not 50 kOhm (open)

Found in: lz_ramp_law.sp (tt, schematic, run folder /tmp/luzia_runs/c): r_end 38.8 kOhm at
T = 100 us (40.2 kOhm at T = 50 us), i.e. -2.2 dB at T, span 37.8 dB; the middle 90 % is within
+0.84 / -0.91 dB. R reaches ~47 kOhm once VG3 sits on its clamp (~10 us later).

Cause: branch 3 ramps from t = 0 at ~3.6 mV/us, so its weak-inversion tail (conductance falls
e-fold per n*UT ~ 35 mV) needs ~25 us to fall from 5 uS to 0.5 uS; the line needs it in 5 us.
Fits of the three-branch law (opt3.py, opt4.py) trade the two: end -1.4 dB costs +-1.1 to 1.3 dB
in the middle.

Fix: not done. Candidates: a ramp on VG3 that speeds up near the end (e.g. extra gate capacitance
that vanishes below threshold), or a window end defined where VG3 reaches the clamp (trim), or
R_END trimmed so that R_END || (clamped tail) = 50 kOhm.
