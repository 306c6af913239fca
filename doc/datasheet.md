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

MODEL

PLOTS

## Layout

lz_core (the feedback network, its replica bias and the ramp generator) is drawn by one Magic
script, `layout/lz_core.tcl`: one row of identical branch and replica units in common centroid with
end dummies, the ramp, bootstrap and kick caps from one unit cap, the sinks and the ITRIM diode in
one array, R_END and the replica's reference from one rppd segment, a substrate ring. AREA

![lz_core layout](lz_core_layout.png)
