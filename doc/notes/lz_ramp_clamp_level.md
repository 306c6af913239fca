# lz_ramp: first clamps held the gates at 0.64 to 0.68 V and stalled the gain at 11 kOhm

Found in: law bench draft (law.sp, tt, schematic): R at 102 us
10.9 kOhm, VG1 stopped at 0.640 V and VG3 at 0.676 V.

Cause: the clamp is an NMOS follower from K = V0 + VSG,p; with W=0.5u L=0.5u its VGS at 14 to
42 nA (source at ~0.52 V) is only 0.23 to 0.27 V (t_cl.sp), so it took the sink current ~0.14 V
above the intended level.

Fix: clamp devices W=0.3u L=0.13u (VGS 0.36 to 0.40 V at 14 to 42 nA) and the K follower MK3
W=1.5u L=1u. VG1 now stops at 0.524 V (SPEED low) and 0.502 V (SPEED high, twice the current), lz_ramp_law.sp; MK3 W=1u (clamp 0.536 V) cost 0.3 dB of law error and 1 kOhm at the end.

Second fault (channel, signoff sim span at tt): with the clamps at ~0.56 V for branches 2 and 3
(14 nA sinks), those gates never fell below V0 - 50 mV, so a trim that looked for that level found
nothing. Fix: MK3 W = 8u lowers K by ~60 mV; the clamps now sit at ~0.46 V (branch 1) and ~0.50 V
(branches 2, 3), below the trim's end level V0 (0.61 V); the sinks keep >= 0.15 V on their cascodes
there (the tgc bench prints the lowest node voltages).
