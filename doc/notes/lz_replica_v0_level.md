# lz_replica: off level V0 at VCM + Vt left the branches conducting at the window's end

Found in: characterisation of one back-to-back unit (W=2u, L=1u, IN=OUT=0.40 V, tt, schematic)
and a gain-law fit on it (scratch).

Cause: the unit's extrapolated threshold sits at VG ~0.72 V. A clamp at V0 - 0.1 V = 0.62 V
leaves each unit at ~0.8 uS; 28 units give ~20 uS, as much as R_END, so R stalls near 25 kOhm
(fit: end error -6.6 dB). The network's on/off ratio needs the gates ~0.2 V under the
extrapolated threshold.

Fix: V0 is taken from the replica unit at a low current (~20 nA, MT0 W=0.3u L=40u), V0 = 0.614 V
at tt, so the clamps sit near 0.52 V, where the 28 units give ~1.2 uS (R_END || branches 47.2 kOhm,
t_fb.sp). Every ramp node stays >= ~0.5 V. Start levels are V0 + V*, V* ~0.30 V.
