# lz_vga: distortion from the degeneration device at the start of the ramp

Met in: loop_study HD run at Rf = 0.5 kOhm, 200 mVpp, 3 MHz at OUT (tt, schematic).

Cause: with A_in = 15 and the crossover at 11 MHz, |T(3 MHz)| is only ~3.7, so OUT1 swings
0.55 to 0.78 Vpp single-ended around 0.40 V (REF1 still). The VGA#1 sources follow the gate that moves;
the degeneration PMOS, whose gate sat fixed at VD, turned on at the top of each swing (a weak-inversion
device conducts as sinh(Vds / 2 Ut)). VGA#1 alone at 0.59 Vpp: HD2 -8 dBc, HD3 -17 dBc with MD slightly
on (VD = 0.56 V); -27 / -42 dBc with MD off. First closed-loop HD3 was -36.6 dBc, HD2 -27 dBc.

Fix (part): MD's gate is now driven from VD through an NMOS pseudo-resistor (MRG, 0.3 to 0.65 MOhm)
and bootstrapped to the sources' common mode SC by CB = 0.5 pF, so a one-sided swing no longer turns it
on. At the start, R0 alone sets the gain (MD off). Closed loop at Rf = 0.5 kOhm: HD2 -30.7 dBc,
HD3 -42.7 dBc (loop_study, run /tmp/luzia_runs/b/final_loop2.log, schematic). Still short of -50 dBc.
Tried and not kept: MD as four series devices (HD3 of VGA#1 alone -25 instead of -19.5 dBc, at 16x the
gate area).

Open: the swing at OUT1 is set by the loop plan, not by this block (OUT1pp = OUTpp x A_in x beta / |T(3 MHz)|).
Levers: less A_in at minimum gain, or a loop gain that falls at 40 dB/dec below the crossover
(a pole-zero pair near 4 to 5 MHz costs ~25 deg of the 74 to 91 deg of margin and gives ~1.8x at 3 MHz).
