# lz_replica: VEND settles slowly after power-up (open)

Found in: lz_replica_dc.sp (schematic, VDD ramped from 0 in 2 us, VCM 0.40 V): 60 us after power-up VEND
reads 0.479 V at tt, 0.422 V at ss_cold and 0.410 V at ff_hot, where the operating point gives 0.456 V at
tt (V0 - VEND 0.189 V); lz_ramp_law.sp, which starts from the operating point, reads 0.456, 0.542, 0.430
and 0.407 V at tt, ss_cold, ss_hot and ff_hot.

Cause: VEND is 16 diode units at 1.2 nA with 1 pF: once the start-up follower from V0 lets go, the last
tens of mV move at ~1 mV/us.

Fix: not done. VEND sets only the trim's end level and the VD clamp's bias (the comparators' knees use
V0), so the first window after power-up sees a VD clamp off its level. A stronger divider (more current
into more units at the same density) or a smaller filter cap shortens it.
