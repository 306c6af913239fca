# lz_vga: start gain too high for the loop (first cut)

Met in: loop_study (tt, schematic), first lz_vga with R0 = 28 kOhm, pair 40u/0.2u.

Cause: with the degeneration device MD off, each VGA gave 0.54; at Rf = 0.5 kOhm the loop then
crossed at 17.8 MHz (PM 97 deg), above the 10 to 12 MHz window, and no VD could lower it.

Fix: R0 sets the start gain on its own. Raised to 35.5 kOhm (two 17.8 kOhm halves, whose midpoint
biases MD's n-well): start gain 0.43, loop crossing 11.2 MHz at Rf = 0.5 kOhm with MD off
(loop_study, run /tmp/luzia_runs/b/final_loop2.log, schematic).
