# lz_ramp: the trim spread follows the start swing of the long unit

Found in: lz_ramp_law.sp, 100 us window (schematic, second pass, ITRIM diode of 25 units): trims 0.939 uA at
tt, 0.916 at ss_cold, 1.268 at ss_hot, 1.060 at ff_hot; ss_hot was over the 1.25 uA bound.

Cause: the ramps run from VPRE to a knee near V0 in the window; with 24 units of W=2u L=1u the swing is
0.28 V at ss_cold, 0.33 V at tt, 0.41 V at ss_hot and 0.44 V at ff_hot (the sinks are ~4 % stronger at
ff_hot, and the caps are the wcs/bcs set), so the trim spans 1.38 to 1.

Fix: a diode of 24 units instead of 25 (every sink 4 % stronger): 0.90 uA at tt, 0.88 at ss_cold, 1.22 at
ss_hot, 1.02 at ff_hot, scaled from the 25-unit run (the ramps' shape does not change). The margin to
1.25 uA at ss_hot is 2.5 %.
