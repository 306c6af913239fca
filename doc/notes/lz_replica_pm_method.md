# replicaloop.sp: zeroing the loop at VB under-read the loop gain

Found in: the first replicaloop.sp run (tt, schematic): loop DC gain 30.5 dB, against ~56 dB from
an open-loop sweep of a copy with the servo input broken (t_brk.sp).

Cause: with VB held at AC ground, the replica's current change still reaches the servo through the
bottom node C and the reference leg VA (C-buffer output impedance), a second path that stayed
closed in the "open" copy, so Z_0 was too low.

Fix: the open copy holds VPRE1..3 (the followers' outputs, which every path crosses) at AC ground
with 1 F each. Loop DC gain 47.5 dB, UGF 0.50 / 0.56 MHz, PM 75.1 / 75.1 deg (START low / high).
