# Channel HD3 at minimum gain: -25 dBc against -40 (open)

Found in: signoff sim hd3 at tt (schematic, first cut): HD3 -25.0 dBc, HD2 -13.9 dBc at 200 mVpp,
3 MHz, START low. The feedback network alone reads HD3 -79 dBc with its bootstrap
(benches/blocks/lz_fbnet_hd3.sp) and the VGA chain with an ideal input stage -42.7 dBc
(benches/blocks/loop_study.sp), so the input stage sets it.

Cause: with the crossover near 14 MHz the loop gain at 3 MHz is only ~4.3 at the ramp's start, so
IN carries v_out x beta / T ~ 38 mVpp. The input pair works in weak inversion, where a common-source
stage's HD3 is about (v/nUt)^2/24 (-32 dBc at 19 mV peak alone), and OUT1 swings ~0.75 Vpp on its
diode load.

Runs: a lower start level of VD (more VGA gain at the start, so more loop gain at 3 MHz): VPRED
0.499 V gave HD3 -43.4 dBc at tt with the first VGA (scratch copy of the hd3 deck); with the
low-noise VGA the start point's loop (scratch copy of the loop deck, START low) reads PM 100 deg and
T(3 MHz) 12.6 dB at VD 0.614 V, PM 65 deg and 20.4 dB at 0.52 V; but at ss 85 C the same start
reads PM 52 deg at VD 0.62 V and goes unstable below 0.58 V, and at ff 85 C 49 deg at 0.55 V.

Fix: not done. A start level that tracks the VGA's source node and MD's threshold (a PMOS replica
of MD from a replica of the pair's source) would let the start sit at a fixed distance below MD's
threshold at every corner; then the loop gain at 3 MHz can be raised at the start safely. VPRED
stays at 0.61 V (robust start), so the row stays pending.

Second pass: the input stage's start gain is taken away by VGA #1's control current (GSI,
lz_input_start_gain.md, lz_vga_start_spread.md) and the network's units are L = 1 um with their
bootstrap (lz_fbnet_hd3_short_unit.md). Whole sign-off run of the second pass (make test; lz_core extracted, the other blocks schematic): HD3 -56.5 dBc at tt, -52.3 at ss_cold, -59.5 at
ss_hot, -57.8 at ff_hot; HD2 -30.3 dBc at tt; OUT1 86 to 132 mVpp, IN 20 to 29 mVpp, the start's
loop gain at 3 MHz 15.6 to 18.9 dB. Rows hd3 and hd3_mismatch are met.
