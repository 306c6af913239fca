# LUZIA receive channel: datasheet

LUZIA is one receive channel of a miniature 3D cardiac ultrasound probe chip, on IHP SG13G2 with
its 1.2 V devices. It is a transimpedance low-noise amplifier whose transimpedance at 3 MHz rises
continuously and dB-linearly by 40 dB, from 0.5 kOhm to 50 kOhm, along a 100 us receive window
(SPEED low) or a 50 us one (SPEED high). The rising edge of START releases the ramps; ITRIM trims
the window's length. There is no logic and no clock.

The feedback network is R_END (50.5 kOhm, rppd) in parallel with three branches of back-to-back
NMOS units in triode. Each branch's gate is a precharged cap_cmim node discharged by a cascoded
NMOS sink, a mirror of ITRIM, so it falls linearly in time; near the replica's threshold V0 a
comparator kicks it past the end level, and the branch turns off. The branches' sizes and slopes
bend the sum of three ramps towards the exponential law. A fourth ramp, VD, sets the degeneration
of the two variable-gain stages so that the loop's crossover stays near 10 MHz while the feedback
factor falls 30 dB.

## Pins

| pin | kind | function |
|---|---|---|
| VDD, VSS | supply | 1.2 V nominal, 1.08 to 1.32 V |
| IN | analog input | transducer current; the DC level is set by the loop (0.25 to 0.39 V over the corners) |
| OUT | analog output | single-ended, DC at the input's level, 200 mVpp at minimum gain into 2 pF |
| START | digital input | low: ramps precharged, gain held at its minimum; hold low for at least 20 us between windows to precharge the ramps; 10 us is seen failing at ss_cold (sch+ext, runs outside CI); the rising edge starts the window |
| SPEED | static digital input | low: 100 us window; high: 50 us (every sink doubled) |
| ITRIM | static current input | 1.0 uA nominal, 0.7 to 1.4 uA; scales every sink and so the window's length |

## Operating conditions

| quantity | value |
|---|---|
| supply | 1.08 to 1.32 V |
| supply ramp | 0 to VDD in 10 us (the start-up figures) |
| temperature | 0 to 85 C |
| source | a piezo element at resonance: 1.2 kOhm, AC-coupled (1 nF), 1 pF at IN |
| load | 2 pF at OUT |
| ITRIM source | 10 MOhm, 0.2 pF |
| START edge | 2 ns, through 1 kOhm |
| trim | ITRIM set at the operating corner (see Gain error) |

## Measurement conventions

- The ramp is trimmed at each corner before it is measured: ITRIM is scaled so that the latest
  gate reaches its end level VEND at the window's end (`benches/lib/trim.ctl`). Every trimmed
  bench prints its trim.
- A frozen ramp point is the channel with START high, ITRIM at its trim and each ramp node (VG1..3,
  VD) held at the voltage that the trimmed transient had at that instant, through 1 mOhm and 1 kH
  (exact at DC, over 600 MOhm from 100 kHz up); a point whose operating point fails or leaves a
  node more than 5 mV off prints no figure (`benches/lib/freeze.ctl`, `hold.ctl`). The point's
  operating point starts from every node's voltage in the trimmed transient at that instant, as
  nodesets (`benches/frozen.tcl`; the start's voltages are taken 200 ns after the START edge). The loop rows
  take nine points (0 to 100 % of the 100 us window), their mismatch rows three (0, 50, 100 %),
  span and noise the window's ends, the model's comparison five (0, 25, 50, 75, 100 %).
- The echo transient (`tgc`) runs the channel with a 3 MHz echo of 100 uA decaying 40 dB over the
  window, at nominal and at trimmed ITRIM, and judges the output's envelope.
- HD2 and HD3 are taken at the ramp's start (START low), 3 MHz, with the drive scaled until the
  output is within 1 % of the level asked for (200 mVpp for the rows).
- Gain error is the deviation of |Zt| at 3 MHz from the ideal line, 0.5 kOhm at the window's start
  to 50 kOhm at its end, straight in dB, over the middle 90 % of the window.
- The transducer is a Norton current with 1.2 kOhm in parallel, returned through 1 nF, with 1 pF at
  IN and 2 pF of load at OUT (`benches/lib/fixture.inc`). The project's resonant-element rows use a
  Butterworth-Van Dyke element (1.2 kOhm, 127 uH, 22.1 pF in series, 22 pF across).
- Input noise is taken by .noise at the frozen end of the 100 us window, with the source's
  resistor noiseless.
- The closed-loop -3 dB bandwidth is referred to |Zt| at 3 MHz.
- Start-up is timed from the start of a 10 us supply ramp. A supply that ramps in 1 ms is seen
  failing the 100 us start-up at tt and ss_cold (sch+ext, runs outside CI).

## Results

Every row of `signoff/luzia.limits.toml` (the specification's) and of `signoff/luzia.toml` (the
project's own) at every corner: tt (1.2 V, 27 C), ss_cold (1.08 V, 0 C, res and cap wcs), ss_hot
(1.08 V, 85 C, wcs), ff_hot (1.32 V, 85 C, bcs), and the 10 mismatch samples at tt where a row asks
for them. A range is the lowest and highest value a bench printed at that corner (the loop rows:
over their frozen points). "sch+ext" is a bench on lz_bias, lz_input, lz_vga and lz_buffer as
schematics with estimated wire loads and lz_core as its extracted layout; "sch" the replica loop's
bench on the leaf schematics; "model" the Verilog-A model with its parameters from sch+ext
simulations of the same corner. "no figure" means the bench printed none there
(`signoff/pending` gives why). Every figure comes from the whole run of the fourth pass (`.ci/run`
on a clean clone of commit 2de4b1d, both configurations, the model bench included).

| row | limit | unit | tt | ss_cold | ss_hot | ff_hot | samples | from |
|---|---|---|---|---|---|---|---|---|
| noise | <= 2.0 | pA/rtHz | 1.624 | 1.554 | 1.705 | 1.739 |  | sch+ext |
| noise_stretch | <= 1.2 (stretch) | pA/rtHz | 1.624 |  |  |  |  | sch+ext |
| span_100 | >= 38 | dB | 40 | 39.38 | 39.88 | 39.92 |  | sch+ext |
| span_50 | >= 38 | dB | 40.02 | 39.48 | 39.89 | 39.94 |  | sch+ext |
| span_mismatch | >= 38 | dB |  |  |  |  | 38.92 to 41.05 (10 of 10) | sch+ext |
| phase_margin | >= 50 | deg | 71.67 to 86.06 | 75.61 to 92.28 | 69.84 to 87.72 | 54.52 to 78.66 |  | sch+ext |
| bandwidth | >= 5 | MHz | 9.968 to 23.5 | 7.635 to 18.89 | 8.652 to 35.13 | 15.59 to 52.67 |  | sch+ext |
| hd3 | <= -40 | dBc | -56.45 | -52.19 | -59.46 | -57.74 |  | sch+ext |
| hd3_mismatch | <= -40 | dBc |  |  |  |  | -58.15 to -53.94 (10 of 10) | sch+ext |
| power | <= 2.5 | mW | 1.578 |  |  |  |  | sch+ext |
| gain_error_100 | <= 1.5 | dB | 0.64 | no figure | 0.66 | 1.711 |  | model |
| gain_error_50 | <= 1.5 | dB | 0.712 | no figure | 0.706 | 1.714 |  | model |
| gain_error_mismatch | <= 1.5 | dB |  |  |  |  | 0.553 to 79.58 (10 of 10) | model |
| gain_error_100_stretch | <= 0.75 (stretch) | dB | 0.64 | no figure | 0.66 | 1.711 |  | model |
| gain_error_50_stretch | <= 0.75 (stretch) | dB | 0.712 | no figure | 0.706 | 1.714 |  | model |
| model_match | <= 0.5 | dB | 0.235 | no figure | 0.374 | 2.08 |  | model |
| function_typical | <= 3.0 | dB | 2.02 |  |  |  |  | sch+ext |
| function | <= 4.0 | dB | 1.012 | 1.116 | 1.401 | 1.771 |  | sch+ext |
| bias_loop_pm | >= 50 | deg | 82.24 | 83.36 | 82.56 | 80.23 |  | sch+ext |
| replica_loop_pm | >= 50 | deg | 77.05 to 77.28 | 60.18 to 66.95 | 78.87 to 79.5 | 80.36 to 82.08 |  | sch |
| startup | <= 100 | us | 24.06 to 35.43 | 43.73 to 52.48 | 27.27 to 54.95 | 21.57 to 37.94 |  | sch+ext |
| phase_margin_bvd | >= 50 | deg | 4.625 to 43.21 | 11.27 to 53.73 | 4.599 to 48.16 | 1.638 to 39.81 |  | sch+ext |
| bandwidth_bvd | >= 5 | MHz | 9.77 to 23.47 | 8.714 to 23 | 9.242 to 21.02 | 11.89 to 27.59 |  | sch+ext |
| phase_margin_mismatch | >= 50 | deg |  |  |  |  | 73.48 to 88.61 (10 of 10) | sch+ext |
| bandwidth_mismatch | >= 5 | MHz |  |  |  |  | 8.623 to 28.46 (10 of 10) | sch+ext |
| crossover | >= 8, <= 25 | MHz | 7.22 to 17.24 | 5.334 to 14.58 | 6.404 to 18.32 | 10.59 to 26.29 |  | sch+ext |
| crossover_start | >= 8, <= 30 | MHz | 19.63 | 16.93 | 17.87 | 23.59 |  | sch+ext |
| headroom | >= 50 | mV | 56.52 | 52.77 | 53.99 | 60.08 |  | sch+ext |

Written by tools/results_table.tcl from the .ci/run of the fourth pass (commit 2de4b1d).

The drawn core alone (`signoff run signoff/luzia_core.toml` in the same run, extracted): zero DRC
errors, an LVS match, the core's span_100 39.91 to 40.26 dB over the four corners, the layout fault
caught: SIGNOFF PASS.

## Gain error before and after trim

The model's gain error is its |Zt| at 3 MHz against the ideal line over the middle 90 % of each
window, at nominal ITRIM (1 uA) and at the trim that its search finds (the .ci/run of the fourth
pass, commit 2de4b1d; the model's parameters from that run's sch+ext simulations):

| corner | window | before trim (1 uA) | after trim | trim |
|---|---|---|---|---|
| tt | 100 us | 2.53 dB | 0.64 dB | 0.950 uA |
| tt | 50 us | 3.38 dB | 0.71 dB | 0.930 uA |
| ss_cold | 100 us, 50 us | no figure | no figure | the channel's loop held both states at 5 of the 8 levels of VD |
| ss_hot | 100 us | 7.39 dB | 0.66 dB | 1.256 uA |
| ss_hot | 50 us | 6.91 dB | 0.71 dB | 1.243 uA |
| ff_hot | 100 us | 4.12 dB | 1.71 dB | 1.169 uA |
| ff_hot | 50 us | 4.22 dB | 1.71 dB | 1.173 uA |

After trim the model is within the 1.5 dB limit at tt and ss_hot, and within the 0.75 dB stretch
limit there, but not at ff_hot. At ff_hot R_END reads about 9 % low (rppd at 85 C and bcs), a
uniform loss that ITRIM, which scales time only, cannot take away; the model's VD there also runs
120 mV under the channel's, because its core deck takes an ideal 5 uA for IB, so ff_hot's model
figures are the least certain (doc/notes/model_first_comparison.md). Before trim the window's length
is off by the sinks' and the caps' spread: at ss_hot the trim sits at 1.26 uA.

The echo transient (`tgc`) measures the same on transistors, as the envelope's worst deviation from
100 uA x the ideal line at the bench's own trim (VG3 at VEND at the window's end), the same run,
sch+ext, 10 ns step:

| corner | nominal ITRIM | trimmed | trim | envelope ripple, nominal / trimmed |
|---|---|---|---|---|
| tt | 1.64 dB | 0.52 dB | 0.975 uA | 2.02 / 1.01 dB |
| ss_cold | 2.13 dB | 1.38 dB | 0.975 uA | 1.76 / 1.12 dB |
| ss_hot | -8.63 dB | 0.70 dB | 1.302 uA | 8.56 / 1.40 dB |
| ff_hot | -5.04 dB | -3.02 dB | 1.080 uA | 3.69 / 1.77 dB |

A part trimmed once at 27 C and run at 0 or 85 C moves its window by -10.6 % and +25 % (`make
drift`, doc/drift.rst): the trim must be made at the operating temperature.

## Model

`model/luzia_tgc.va` is the channel's gain against time and control voltage, one Verilog-A module
compiled by OpenVAF (`make model`). Its pins are START, SPEED, ITRIM (a current, sensed by 1 MOhm),
the ramp nodes VG1..VG3 and VD, and ZT, whose voltage is |Zt| at 3 MHz in kOhm.

- Each ramp is a current into a capacitance, released by START:
  C_k dV_k/dt = -(ITRIM / 1 uA) (1 + m_k SPEED) i_k until the gate reaches its knee vk_k, then a
  kick takes it to vp_k within tk_k. START's edge takes vr_k off the precharge level vs_k. VD has
  no knee and stops at its clamp vfd.
- Each branch conducts by an EKV law from weak to strong inversion, with the source at the
  channel's common mode: G_k = g0_k l (1 - e^-l) / (1 + 2 th_k n_k U_T l), with
  l = ln(1 + exp((V_k - vt_k) / (2 n_k U_T))).
- The network is G = 1 / R_END + G_1 + G_2 + G_3.
- The closed loop at 3 MHz is 1/Zt = -(u G + w), where u and w (complex) depend on VD alone: the
  VGAs' gain, the input stage's start gain and its input capacitance all follow VD. They are taken
  at eight levels of VD and run linearly between them.

The model bench (`benches/model.tcl`) takes every parameter at the corner (and each mismatch
sample) from simulations of that run:

| parameters | simulation |
|---|---|
| vs_k, vr_k, the rate i_k / C_k, vk_k, vp_k, tk_k, m_k; the same for VD | lz_core alone (IN and OUT at the channel's common mode), transients of both windows at ITRIM = 1 uA (`benches/model_core.sp`) |
| i_k | lz_core alone, START high, each gate forced to 0.70 V (VD to 0.45 V): the sink's current |
| g0_k, vt_k, n_k, th_k; R_END | lz_core alone, START low, OUT 2 mV above IN, each gate swept 0 to 1 V with the others at 0 V |
| u, w at eight levels of VD | the channel, START high, VD held at each level, the gates held off and then on: |Zt| at 3 MHz twice (`benches/model_loop.sp`) |

It then runs the model over ITRIM from 0.70 to 1.40 uA (10 nA steps, then 1 nA around the best)
and keeps the trim with the smallest gain error, prints that error and the error at nominal ITRIM
(1 uA) for both windows, and, at the corners, compares the model with the channel at the five
frozen points of the channel's own trimmed window, at the channel's trim less what its 10 MOhm
source keeps (`benches/model_points.sp`).

## Plots

The plots are drawn by `tools/plots.tcl` (gnuplot) from the runs named in each title; `make plots`
runs them again at tt.

![|Zt| against time](plots/zt.png)

|Zt| at 3 MHz against time from START at both speeds, model, trimmed, with the ideal line and the
channel's five frozen points of the 100 us window.

![input noise](plots/noise.png)

Input-referred current noise against frequency at maximum gain (the frozen end of the 100 us
window), tt.

![phase margin and bandwidth](plots/loop.png)

Phase margin and closed-loop bandwidth at the nine frozen points, resistive source, at the corners
where the loop bench printed them.

![harmonics against output level](plots/hd3.png)

HD2 and HD3 at 3 MHz against the output level at minimum gain (START low), tt, from runs before
this pass's ITRIM diode and replica follower changes, which move the start levels by under 1 mV.

## Layout

lz_core (the feedback network, its replica bias and the ramp generator) is drawn by one Magic
script, `layout/lz_core.tcl`: one row of identical branch and replica units in common centroid with
end dummies, the ramp, bootstrap and kick caps from one unit cap, the sinks and the ITRIM diode in
one array, R_END and the replica's reference from one rppd segment, a substrate ring. Its area is
0.203 mm2 (`signoff run signoff/luzia_core.toml`).

![lz_core layout](lz_core_layout.png)
