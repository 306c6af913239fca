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
| START | digital input | low: ramps precharged, gain held at its minimum; the rising edge starts the window |
| SPEED | static digital input | low: 100 us window; high: 50 us (every sink doubled) |
| ITRIM | static current input | 1.0 uA nominal, 0.7 to 1.4 uA; scales every sink and so the window's length |

## Operating conditions

| quantity | value |
|---|---|
| supply | 1.08 to 1.32 V |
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
  VD) held through 100 kOhm at the voltage that the trimmed transient had at that instant. Each
  hold is corrected up to six times for the running sink and leakage, and a point where any node
  sits more than 5 mV off prints no figure (`benches/lib/freeze.ctl`, `hold.ctl`). The loop rows
  take nine points (0 to 100 % of the 100 us window), their mismatch rows three (0, 50, 100 %),
  span and noise the window's ends, the model's comparison five (0, 25, 50, 75, 100 %).
- The echo transient (`tgc`) runs the channel with a 3 MHz echo of 100 uA decaying 40 dB over the
  window, at nominal and at trimmed ITRIM, and judges the output's envelope.
- HD2 and HD3 are taken at the ramp's start (START low), 3 MHz, with the drive scaled until the
  output is within 1 % of the level asked for (200 mVpp for the rows).
- Gain error is the deviation of |Zt| at 3 MHz from the ideal line, 0.5 kOhm at the window's start
  to 50 kOhm at its end in dB-linear steps, over the middle 90 % of the window.
- The transducer is a Norton current with 1.2 kOhm in parallel, returned through 1 nF, with 1 pF at
  IN and 2 pF of load at OUT (`benches/lib/fixture.inc`). The project's resonant-element rows use a
  Butterworth-Van Dyke element (1.2 kOhm, 127 uH, 22.1 pF in series, 22 pF across).
- Input noise is taken by .noise at the frozen end of the 100 us window, with the source's
  resistor noiseless.

RESULTS

GAINERROR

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

PLOTS

## Layout

lz_core (the feedback network, its replica bias and the ramp generator) is drawn by one Magic
script, `layout/lz_core.tcl`: one row of identical branch and replica units in common centroid with
end dummies, the ramp, bootstrap and kick caps from one unit cap, the sinks and the ITRIM diode in
one array, R_END and the replica's reference from one rppd segment, a substrate ring. AREA

![lz_core layout](lz_core_layout.png)
