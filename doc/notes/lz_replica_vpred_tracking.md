# lz_replica: the VD start level did not follow the degeneration device's threshold

Found in: signoff run of the whole configuration (CI run of the first cut, schematic): at ss 85 C
and ff 85 C the main loop crossed over at 40 to 130 MHz (11 to 14 MHz at tt) with 31 to 75 deg of
margin, and the resonant-source pass lost its margin entirely; a scratch copy of the loop deck at
the ramp's start (START low) read 52 deg at ss 85 C.

Cause: VPRED was VCMR + VSG(PMOS follower) - VGS(NMOS follower). The VGAs' degeneration device MD
works in weak inversion, so its conductance at the start goes as exp((SA - VD - |Vtp|)/(n UT));
|Vtp| falls about 70 mV from 27 to 85 C, and an NMOS-referred VPRED does not follow it: MD
conducted ~6 x more at 85 C and each VGA started ~3 x hotter.

Fix: VPRED = SA' - VSG,MD'(1.25 uA) + 1.25 uA x RS, where SA' is a copy of the VGA source node (a
pair unit at the pair's current density, as a follower of VCMR) and MD' a diode-connected copy of
MD (L = 0.5 um, well at its source); RS (0.21 MOhm rppd) sets the start ~0.16 V of gate drive below
the replica's. The step 1.25 uA x RS is PTAT (constant-gm bias), which also offsets the growth of
n UT with temperature. Start-point loop (scratch copies of the loop deck, START low): PM 99.9 deg
at tt (crossover 14 MHz), 87.3 deg at ss 85 C (42 MHz), 96.5 deg at ff 85 C (21 MHz).
Open: at ss 0 C and 1.08 V the copy SA' has no headroom (VCM 0.46 V puts SA near 0.93 V), D
collapses and VPRED reads 0.33 V: the same headroom fault as the VGAs' own tails (see
channel_ss_cold_headroom.md).
Open: noise at ff_hot rose from 1.99 pA/rtHz (CI run of the first cut, VPRED from the NMOS
follower) to 2.28 pA/rtHz (CI runs after this change); VD's end level at ff_hot moved with VPRED,
but the cause has not been separated yet. The row noise stays pending.

Second pass: with VCM at 0.383 V at ss_cold VPRED reads 0.592 V there (headroom bench); the ff_hot
noise rise came from the gain at the window's end, not from VPRED (channel_noise_ff_hot.md).
