# lz_ramp: a DC pull-down accelerator latched the frozen points

Found in: lz_ramp_law.sp (tt, schematic): with a pull-down of 100 times the
branch sink switched on by each gate's comparator, every gate held at its start level through 100 MOhm
sat at 0 V (hold errors 0.56 to 0.82 V); an operating point with the gates held at 0.8 V showed the
pull-down passing 8 nA (fz.sp).

Cause: ITRIM = 0 does not stop the sink units: a W=1u L=2u NMOS passes 0.17 nA at VGS = 0 at tt and 6 nA
at ff_hot (VDS 0.5 V, off.sp). The comparator's tail leakage reached its reference side, the mirrors
amplified it, and with the gate low the pull-down held it low: a second DC solution, which the operating
point found first. Any DC turn-off strong enough for the law keeps that solution at ff_hot, where every
ITRIM-gated unit still runs at 5 to 15 % of its current.

Fix: the turn-off is a capacitive kick (an inverter on a MIM cap into the gate): in DC it is open, so
the frozen state has one solution. Hold errors at every frozen point and corner: lz_ramp_law.sp.
