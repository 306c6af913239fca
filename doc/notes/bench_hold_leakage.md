# Frozen ramp points: 100 MOhm holds left the nodes tens of mV off

Found in: the span bench at tt (signoff sim span, schematic, first cut): |Zt| at the frozen start
read 0.565 kOhm where the network reads 0.50 kOhm; an operating point of the frozen state showed
VG1 at 0.865 V, VG2 0.887 V, VG3 0.893 V against the 0.906 V found in the transient.

Cause: the branches' gate leakage (about 0.4 nA on VG1's 17 units at tt) and the VD gate resistor's
leakage flow through the 100 MOhm hold that the measurement convention prescribes, so the node
settles 40 mV from its hold source.

Fix: benches/lib/hold.ctl keeps the 100 MOhm hold and corrects each hold source four times by the
node's error at the operating point, so each node sits at the voltage found (largest error printed
by the bench: 0.1 to 1.7 mV). The start |Zt| now reads 0.475 kOhm and span100 rose by 1.7 dB.
