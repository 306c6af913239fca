# lz_replica: single-stage start servo left the start resistance 9 % high

Found in: t_rep.sp (lz_replica + lz_fbnet at the replica's levels, tt, schematic).

Cause: a 5-transistor OTA drove the followers directly. The replica leg moves only ~0.14 V per
volt of start level (30 mV across it, d ln g/dV ~4.7 /V), so the loop gain was ~10: VB - VA was
2.8 mV of 30 mV and the network read 545.6 Ohm instead of 500.

Fix: a second, inverting stage (MS5/MS6, 1.25 uA) with a 1 pF Miller cap (CS1). The network now
reads 501.3 Ohm (lz_replica_dc.sp); loop DC gain 47.5 dB, PM 75 deg in both START states
(replicaloop.sp).
