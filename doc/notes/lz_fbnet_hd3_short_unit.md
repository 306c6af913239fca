# lz_fbnet: HD3 of the network at the start level is -47 dBc with the 0.5 um unit (open)

Found in: lz_fbnet_hd3.sp (tt, VCM 0.40 V, schematic, run folder /tmp/lz/core/hd3): 100 mV peak at OUT,
3 MHz, START low: HD3 -46.9 dBc and HD2 -26.1 dBc with the bootstrap (the gate swings 105 mVpp, half of
OUT); -33.7 and -11.5 dBc without it. The first cut read -79 and -35 dBc.

Cause: the unit went from W=2u L=1u to W=2u L=0.5u and from 28 to 40 units: the start overdrive V* fell
from ~0.30 to 0.17 V, so 50 mV across each device is a larger part of it (the bootstrap cancels the
square term of a long-channel device, not the rest), and the 0.5 um device adds its own short-channel
curvature. Both were taken for the start levels' headroom and for gate leakage (the 1 um unit's gate
current at ff_hot would be ~10 % of branch 2's sink).

Fix: not done. Levers: a longer unit with larger sinks and caps (leakage then stays under 2 %), a
bootstrap ratio nearer n/2 (a larger boot cap), fewer but wider units at the same gate area.
