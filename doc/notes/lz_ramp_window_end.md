# lz_ramp + lz_fbnet: R at the window's end is 38.8 kOhm, not 50 kOhm

Found in: lz_ramp_law.sp (tt, schematic): r_end 38.8 kOhm at
T = 100 us (40.2 kOhm at T = 50 us), i.e. -2.2 dB at T, span 37.8 dB; the middle 90 % is within
+0.84 / -0.91 dB. R reaches ~47 kOhm once VG3 sits on its clamp (~10 us later).

Cause: branch 3 ramps from t = 0 at ~3.6 mV/us, so its weak-inversion tail (conductance falls
e-fold per n*UT ~ 35 mV) needs ~25 us to fall from 5 uS to 0.5 uS; the line needs it in 5 us.
Fits of the three-branch law (opt3.py, opt4.py) trade the two: end -1.4 dB costs +-1.1 to 1.3 dB
in the middle.

Fix (in the channel, signoff sim span/tgc at tt, schematic): the last branch made small and slow and
the middle branch faster, so the tails left at the end level are small: branches of 17, 8 and 3
units, slopes 8.5, 3.3 and 2.96 mV/us at ITRIM = 1 uA, the trim taking the last gate to V0 at the
window's end (benches/lib/trim.ctl). A law model fitted to a swept unit (python on the unit's
conductance, scratch) put R(T) at 42.1 kOhm with a +1.22/-0.28 dB spread over the middle 90 %; the
channel reads span100 38.15 dB, span50 38.20 dB, and an envelope ripple of 1.49 dB (nominal trim)
and 1.83 dB (trimmed). Ending the trim at V0 - 50 mV instead gave 39.8 dB of span but a 4.26 dB
trimmed ripple (the law is steep in time scale: 5 % of scale moves the middle by 2 dB), so the end
level stays at V0 and the span margin is small (open as a corner risk).

Second pass: the end level is VEND, about 6 n UT under V0, and each gate is kicked past it by its
comparator (lz_ramp_end_level_law.md): Whole sign-off run of the second pass (make test; lz_core extracted, the other blocks schematic): span100 40.01 dB at tt, 39.42 at ss_cold, 39.88 at
ss_hot, 39.97 at ff_hot; 39.30 to 41.10 dB over the 10 samples.
