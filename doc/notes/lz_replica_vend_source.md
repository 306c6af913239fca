# lz_replica: VEND cannot sit 6 n UT under V0 at ff_hot

Found in: an operating point of lz_replica (tt, VCMR 0.40 V): V0 0.645 V, VEND 0.480 V (5.2 n UT); then
lz_ramp_law.sp at ff_hot (VCM 0.250 V, schematic, second pass): V0 0.348 V, VEND 0.252 V (3.1 n UT at 85 C).

Cause: the first shortfall was the divider's single output unit (drain-induced barrier lowering) and the
start-up follower. The second is the unit itself: VEND's diodes are network units from VEND to MA (= VCM),
and a diode cannot pass current with its gate under its source, so VEND >= VCM. At ff_hot the unit's
threshold current flows only 0.098 V above VCM, so VCM is 3.1 n UT under V0.

Fix: the output is two PMOS units in series (~1.2 nA into 24 diode units: 1/380 of V0's current density,
5.9 n UT) and the start-up follower is W=0.3u L=0.13u. At ff_hot VEND rests on VCM; the trim's end level
is then 3 n UT under V0 and the branches' share at the end is the largest of the corners (2.6 %, within
the 3 % bound, lz_ramp_law.sp). VEND's filter is 0.15 pF (it fed 1 pF and the VD clamp bias before).
