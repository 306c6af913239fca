# Frozen points: every operating point solved from scratch

Found in: CI of the third pass (1920e4f), which did not finish within its 7200 s, and a profile of
the span bench at tt (extracted core, `rusage` after each analysis): the two transients took 37
and 30 s, while each operating point took 14 to 21 s and 1700 to 2600 Newton iterations. ngspice
solves every `op`, and the operating point in front of every `ac` and `.noise`, from its initial
junction guesses: the direct Newton run ends in NaN at IN and OUT, and dynamic gmin stepping takes
about 2000 iterations. The loop bench ran about 60 such solutions at each corner (nine points, up
to seven hold corrections and three AC analyses each), the resonant pass as many again.

Cause: the operating point has no start near its answer. Option changes did not help (scratch
copies of the span deck at a held 50 % point): `itl1` of 1000, node damping, 20 gmin steps (landed
on another solution, VG1 39 mV off), source stepping alone (failed; the transient op landed with
OUT at 0.15 V), `rshunt` of 1 TOhm (1937 iterations), KLU (1787 iterations, 25 % less time), exact
holds (1754). Nodesets of the top-level nodes, or of the core's nodes alone, or of everything but
the core, changed nothing (1895 to 2135). Nodesets of every node, from the same operating point:
5 iterations.

Fix:
- `freeze.ctl` and `hold.ctl`: each ramp node is held through 1 mOhm and 1 kH to its source:
  exact at DC, so one operating point holds a point (the resistive holds needed two to seven
  corrected ones), and over 600 MOhm from 100 kHz up. `hold.ctl` prints the largest current a
  hold carries (hold_na: 9 to 161 nA at tt).
- `benches/frozen.tcl` (with `benches/lib/cmdbench.tcl` and `rampstops.ctl`) runs the noise,
  span and loop decks in two passes, and `benches/model.tcl` its frozen points the same way. Pass
  0 trims the ramp in one ngspice run, which also writes the operating point at the trim, and runs
  the trimmed ramp in another that starts from it as nodesets and writes every node's voltage at
  every step (`wrdata`). Pass 1, one ngspice run a point, takes the voltages at the point's
  instant, interpolated between steps, as nodesets; the start's are taken 200 ns after the START
  edge, once the switches and the release have settled. In a mismatch sample the span bench takes
  the 100 us window only, the one its row reads.
- The model bench's loop at held VD levels runs one state a run, each with the last state's
  operating point as nodesets.
- tgc at a 10 ns step (33 points a period): ripple_db 2.0204 against 2.0157 at 5 ns, at tt.

Attempts on the way (single-corner runs): the ramp's run paused at each point (`stop when time`,
`wrnodev`, `resume`) gave the same nodesets at tt, but at ss_cold the trimmed run's operating point
failed with the pauses ahead (the transient that stands in for a failed operating point stopped at
them), and once past that a resume ended the run at 67.5 us; the start's voltages taken 10 ns
after the START edge left its operating point to gmin stepping (failed at ss_cold in the 50 us
window).

Result (`signoff sim` at tt, extracted core, up to 20 runs sharing the 8 cores): every point of
the loop bench converged from its nodesets without gmin stepping, 8 s a point with both sources,
2.6 minutes for the bench; the span bench took 1 minute a window, the model's loop 2 minutes
against 9. The figures equal the earlier ones: span_100 40.0016 dB, span_50 40.0157 dB, noise
1.6237 pA/rtHz, phase margin 71.67 deg worst, crossover 7.22 to 17.24 MHz, 4.63 deg worst with
the resonant element. At ss_cold the span bench gives both windows (39.38 and 39.48 dB) and the
noise bench 1.553 pA/rtHz, which had no figure there before; three of the loop bench's points
there hold only when tried again with KLU, one of them from the voltages 0.5 us later
(doc/notes/bench_frozen_op_ss_cold.md).
