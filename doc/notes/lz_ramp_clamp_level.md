# lz_ramp: first clamps held the gates at 0.64 to 0.68 V and stalled the gain at 11 kOhm

Found in: law bench draft (law.sp, tt, schematic, run folder /tmp/luzia_runs/c): R at 102 us
10.9 kOhm, VG1 stopped at 0.640 V and VG3 at 0.676 V.

Cause: the clamp is an NMOS follower from K = V0 + VSG,p; with W=0.5u L=0.5u its VGS at 14 to
42 nA (source at ~0.52 V) is only 0.23 to 0.27 V (t_cl.sp), so it took the sink current ~0.14 V
above the intended level.

Fix: clamp devices W=0.3u L=0.13u (VGS 0.36 to 0.40 V at 14 to 42 nA) and the K follower MK3
W=1.5u L=1u. VG1 now stops at 0.524 V (SPEED low) and 0.502 V (SPEED high, twice the current), lz_ramp_law.sp; MK3 W=1u (clamp 0.536 V) cost 0.3 dB of law error and 1 kOhm at the end.
