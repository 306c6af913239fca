# Model: the first comparison with the channel read 0.81 dB

Found in: the model bench's first version at tt (benches/model.tcl, lz_core extracted, the other
blocks schematic, scratch run before the landing): model against the channel's frozen points
+0.44, -0.34, +0.10, +0.81 and -0.26 dB at 0, 25, 50, 75 and 100 % of the trimmed window (limit
0.5 dB).

Causes, one for each point that was off:

- 0 %: the model started each gate at its ramp line's value at the release, 16 mV (VG1) and 8 mV
  (VG2, VG3) under the precharge level. The frozen 0 % point is taken at the START edge, where the
  gates still sit at VPRE. Fix: the model precharges to VPRE and takes the release's drop (the
  START switches' charge) as a charge step into the gate, c vr / vdd ddt(V(START)).
- 100 %: the knee was read as the gate's voltage when its comparator output had fallen 5 % of the
  supply. On VG3, whose kick is slowed by its current-limited inverter, the kick had by then pulled
  the gate 16 mV under its line, so the model's knee came 4 us late and branch 3 still conducted at
  the window's end. Fix: the knee is the line's value at that instant.
- 75 %: the model took the loop's droop at 3 MHz from a fixed 12 MHz crossover (-0.26 dB). The
  channel's network at the 75 % point reads 52 uS on the core alone (1 kHz and 3 MHz alike), while
  the channel's |Zt| there implies a loop droop near -0.9 dB: the crossover at that point is near
  6 MHz, not 12. Fix: the model's loop is measured rather than assumed. For a network of
  conductance G the closed loop gives 1/Zt = -(u G + w), with u and w set by the amplifier and the
  source. The bench holds the channel's gates off and then on at six levels of VD (START high),
  reads Zt at 3 MHz twice at each level, solves for u and w, and fits each (real and imaginary
  part) by a cubic in VD. The VGAs, the input stage's start gain and its input capacitance all
  follow VD, so the law covers them.

The 25 % point's -0.34 dB is close to the branch law's own misfit near 0.6 V (the EKV law with
mobility reduction is within -0.31 to +0.19 dB of the swept conductance between 0.45 and 0.87 V).

Open, ff_hot: with these fixes the model reads within 0.24 dB of the channel at tt and 0.37 dB at
ss_hot, but 2.09 dB low at ff_hot's window end (35.3 against 44.9 kOhm; the other four points
within 0.40 dB; `signoff sim signoff/luzia.toml model` at commit 80e330e). Cause, read from that
run's logs: VD. lz_core alone (the model's core deck, like the core bench) takes IB from an ideal
5 uA, and its VD precharges to 0.458 V at ff_hot, while the channel's VD, biased by lz_bias, starts
at 0.578 V (tt: 0.565 against 0.567 V; ss_hot: 0.621 against 0.648 V). The model's VD then runs
120 mV low all along the window, and the loop's law, measured over the core's VD range (0.158 to
0.462 V), is read at the wrong levels and past its top. Fix for the next pass: the core deck runs
lz_core from lz_bias as the channel does (or the law's VD range and VD's ramp come from the
channel's frozen points), so that V0, VEND, VPRE and VPRED sit where the channel has them. At
ss_cold the channel's loop at held levels lands on another operating point at all but one level,
so the model has no figure there.

Open, mismatch: in the `.ci/run` of 1920e4f eight of the ten samples at tt read 0.55 to 1.00 dB
after trim, sample 7 2.06 dB and sample 5 79.6 dB; there the trim search ran to 1.4 uA, so the
model's |Zt| left the line by tens of dB somewhere in the window. Sample 5's ramps, branch law and
R_END read like the others' and its loop law held all eight levels. The likely cause is the loop
law's form: u and w, interpolated apart between levels, can nearly cancel in u G + w where the
network is off (G near 1/R_END), which sends |Zt| up. Interpolating 1/Zt of the off state with u
instead would keep the law exact at the off state between levels. Not tried in this pass.
