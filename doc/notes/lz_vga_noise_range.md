# lz_vga: channel noise at maximum gain too high (VGA tail and degeneration noise)

Met in: the channel noise bench (frozen at the 100 us window's end, tt, schematic): 2.87 pA/rtHz
against the row's 2.0 (run /tmp/luzia_runs/b2/base_noise). A .noise breakdown (fast copy of that deck,
/tmp/luzia_runs/b2/fast) had VGA#1 at 7.2e-8 V/rtHz of the 1.03e-7 at OUT: tails 4.2e-8 each, MD 3.0e-8.

Cause: (1) with a split tail, each tail's noise current i_t reaches the output differentially in the
ratio R_deg / (R_deg + 2/gm), i.e. it is referred to the input as i_t x R_deg. The old range (0.43 to
2.6 per stage) left R_deg ~ 3.4 kOhm at the end, above 2/gm = 2.2 kOhm, with the tails in weak
inversion (largest noise current per uA). (2) Part was a bench effect: see lz_vga_vd_hold_leak.md.
With VD held at its true end value the old design reads 2.13 pA (schematic, /tmp/luzia_runs/b2/fast).

Fix: the gain range moved up by ~1.6x per stage, so MD ends near 2/gm and tail noise turns common-mode:
- MD 40u -> 120u (L 0.5u); R0 35.5k -> 17.2k: gain 0.73 (VD >= 0.62 V) to 3.33 (VD = 0.435 V).
- Tails 24 units of 1u/1u (strong inversion, 60 uA each) instead of 22 of 4.5u/0.5u; loads 6.6k.
- lz_buffer: degeneration 6k -> 11.4k and Miller cap 5 -> 8 pF to keep the loop crossover.
- VD law needed from lz_ramp/lz_replica: VPRED 0.614 V at the start, 0.435 V at the window's end,
  still linear in time (slope 1.105x today's: about -94 mV per decade of Rf instead of -85).
  Found by matching 1.56x the old gain at each ramp point (lz_vga alone, /tmp/luzia_runs/b2/gain):
  the straight line is within +-0.4 dB of loop gain of that target.

Results (tt, schematic; the VD law above emulated in copies of the sign-off decks by remapping the
frozen VD, everything else as signed off):
- noise: 1.65 pA (/tmp/luzia_runs/b2/new_noise, 1.653; /tmp/luzia_runs/b2/n_tt2 with the blocks as
  built at 19:44, 1.646; the old VGA and buffer in that same build: 2.90, b_tt2). VGA#1 now 2.7e-8.
- ss_hot (1.08 V, 85 C): 1.61 pA against 1.80 for the old VGA and buffer (n_ssh2, b_ssh2); VD there taken
  as the ramp's own end value + 12 mV, an approximation of the new law at that corner.
- loop (new_loop): UGF 9.5 to 13.7 MHz, PM 87 to 99 deg, closed-loop BW 10.1 to 11.4 MHz at the nine
  points (old design with VD held hard: UGF 10.4 to 13.3 MHz, PM 78 to 90 deg, /tmp/luzia_runs/b2/loopv).
- HD3 at minimum gain (hd3 bench, VD forced to 0.614 V): -28.0 dBc, HD2 -15.8 dBc; today's blocks in
  the same bench: -25.0 / -13.9 dBc (base_hd3). Both far from the -40 dBc row: the distortion there
  is not set by this block (the amplifier-alone loop_study gave -42.7 dBc).
- lz_vga alone (lz_vga_gain.sp, /tmp/luzia_runs/b2/blk): 0.123 mA, SA 0.79 V, outputs 0.39 V;
  ss 0 C 1.08 V: VDD - SA = 0.197 V (old design 0.200 V), 0.116 mA.

Open: MD's gate area tripled, so VD's node carries ~0.5 pF more: with today's lz_ramp the VD ramp
ends at 0.431 V instead of 0.424 V (new_noise). The sink or cap of the VD ramp needs resizing with
the new law. Left as possible further cuts: a longer pair (flicker is ~2/3 of M1/M2's share).
