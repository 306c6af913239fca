# lz_vga: MRG gate current moved the frozen VD by 27 mV in the noise and loop benches

Met in: the channel noise bench at the window's end (tt, schematic; copy in /tmp/luzia_runs/b2/fast).

Cause: the frozen-point convention holds each ramp node through 100 MOhm. The old MRG (NMOS pseudo-
resistor, 0.15u/10u, gate at VDD) passes ~80 pA of gate tunnelling current into VD per VGA; with the
ramp's own leakage about 0.27 nA flowed through the 100 MOhm, and the .op put VD at 0.4495 V instead
of the 0.4229 V the transient reached. MD then sat ~2x further off than in the real ramp: the bench
read 2.87 pA where a hard hold at 0.4229 V gives 2.13 pA, and the loop bench's UGF fell to 6.4 MHz
at 75 % (base_loop) where a hard hold gives 10.4 to 13.3 MHz everywhere (loopv).

Fix: MRG is now a PMOS (1u/5u, gate at VSS, n-well at VD): Vsg = VD, no gate drive from VDD. With the
old VGA otherwise unchanged, the held VD reads 0.4225 V (bench target 0.4229). Its resistance is
0.17 to 0.57 MOhm for VD 0.62 to 0.42 V (tt, /tmp/luzia_runs/b2/blk/mrg.sp), the same span as before, so
the 0.5 pF bootstrap and the < 1 mV lag behind the ramp hold.

Not fixed here (benches are the lead's): 100 MOhm is weak against leakage of a few 100 pA; a hold of
~1 MOhm or less, or a check that the held node equals the transient value, would catch this.
