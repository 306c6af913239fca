# lz_ramp: at ff_hot the ITRIM diode sat under 4 UT and the trimmed window ended 1.9 us late

Found in: lz_ramp_law.sp at ff_hot (schematic): the last gate crossed VEND 1.9 us after the trimmed window's
end (100 us), so the 100 % point was read on branch 3 still on: tails 17.7 % of 1/R_END. Two transients at
ITRIM 0.99 and 1.14 uA (scratch) put the ramp current at a + 0.157 a per uA: an offset the trim's linear
scaling cannot follow.

Cause: the W=1u L=2u sink unit runs at VGS = 0.083 V at ff_hot for 34 nA (VT is low at ff and 85 C), so the
diode's VDS (= VGS) is 2.7 UT: the diode lost 7 to 27 % against its saturated outputs, more at low current.
The output/input ratio read 1.37 at ff_hot, 1.21 at tt, 1.15 at ss_cold.

Fix: every sink unit is W=0.3u L=10u (VGS 0.165 V at ff_hot, ratio 1.06; 1.04 at tt, 1.02 at ss_cold) and
the diode is 25 of them, so a unit is still ~42 nA at 1 uA. The crossing now lands 0.28 us late at ff_hot,
0.1 us early at tt; a stopped unit passes ~3 % of its current at ff_hot (12 % before).
