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
- `benches/frozen.tcl` runs the loop and span decks in two passes. Pass 0 trims the ramp, runs it
  at the trim and pauses at each point, where `wrnodev` writes every node's voltage; pass 1, one
  ngspice run a point, takes those voltages as nodesets. In a mismatch sample the span bench takes
  the 100 us window only, the one its row reads.
- The model bench's loop at held VD levels runs one state a run, each with the last state's
  operating point as nodesets.
- tgc at a 10 ns step (33 points a period): ripple_db 2.0204 against 2.0157 at 5 ns, at tt.

Result (`signoff sim` at tt, extracted core, about 20 runs sharing the 8 cores): points from the
ramp's own voltages converge in a few Newton steps, 8 s a point with both sources. The start (0 %)
and, in this run, the 87.5 % point still took gmin stepping: their voltages are taken 10 ns after
the START edge and at the paused step, while the held levels are the ramp's at the instant. The
loop bench took about 5.5 minutes, the span bench 4.3 at the corner and 2.4 to 2.9 in the mismatch
samples, the model's loop 2 minutes against 9. The figures equal the earlier ones: span_100
40.0016 dB, span_50 40.0157 dB, phase margin 71.67 deg worst, crossover 7.22 to 17.24 MHz, 4.63 deg
worst with the resonant element.
