# lz_replica: the first VEND sat only 4.8 n UT under V0

Found in: an operating point of lz_replica (tt, VCMR 0.40 V, scratch op.sp):
V0 0.645 V, VEND 0.480 V (0.165 V = 5.2 n UT).

Cause: the 1/25 PMOS divider's single output unit passed 1.6 nA instead of ~0.9 nA (its drain sits 0.7 V
from its source; drain-induced barrier lowering), and the start-up follower (W=0.5u L=2u, gate on V0)
passed 1.9 nA more, since the long device's threshold is low.

Fix: the output is two PMOS units in series (1.2 nA into 16 diode units: 1/550 of V0's current density)
and the follower is W=0.3u L=0.13u (0.12 nA at the end level, still microamperes at power-up): VEND
0.456 V, V0 - VEND 0.189 V = 6.0 n UT at tt (lz_replica_dc.sp).

Open: at 85 C VEND sits closer to V0 than 6 n UT: V0 - VEND = 0.209 V at ss_hot (5.5 n UT) and 0.133 V at
ff_hot (3.5 n UT), VCM 0.40 V (lz_ramp_law.sp); the 1.2 nA into VEND is not much above the leakage of the
devices on the node at ff, 85 C (the start-up follower, the divider's drain). The branches' share at the
end stays <= 0.01 % there, because the kick takes the last gate ~0.3 V under its knee, but the trim's end
level is not the 6 n UT level at 85 C. More current into more diode units (same density) would hold it.
