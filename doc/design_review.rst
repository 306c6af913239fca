LUZIA design review
===================

The plan (blocks, ports, levels and budgets, kept outside this repository with the specification)
was reviewed before design by reviewers who had the specification and the plan only. Their ten
findings, R1 to R10, were fixed in the plan before any circuit was drawn. A second reading of the
plan (cases I1 to I4) came in while the first cut was built, and a second round of review (S1 to
S11) after the first transistor cut. The tables below keep, for each finding and for each fault
met while building (F1 onward), the failing case, its severity, the fix or the reason for none,
and the row, test or run that covers it with its result here.

Every figure below comes from the whole sign-off run of the second pass (``.ci/run`` on a clean
clone at commit 04bd8e9), unless another run is named; F16 onward quote the whole run of the third
pass, the run the README's table quotes. In both, lz_bias, lz_input, lz_vga and lz_buffer as xschem schematics with
estimated wire loads, lz_core as its extracted layout (capacitance only), unless another run is
named. Corner names are those of ``signoff/luzia.limits.toml``: tt (1.2 V, 27 C), ss_cold
(1.08 V, 0 C), ss_hot (1.08 V, 85 C), ff_hot (1.32 V, 85 C). ``signoff/pending`` lists what is
open.

Findings of the review of the plan
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by, result here
   * - R1
     - HD3 at minimum gain: back-to-back branch devices with fixed gates act as one long device
       the loop cannot correct; predicted -29 to -35 dBc at 200 mVpp.
     - blocks hd3
     - Each gate node bootstrapped from OUT by a MIM cap equal to its ramp cap (the gate follows
       0.497 of OUT); precharge through a PMOS switch and about 210 kOhm of rppd.
     - Block bench ``benches/blocks/lz_fbnet_hd3.sp`` (network alone, OUT driven 100 mV at
       3 MHz, IN held; first cut at tt): HD3 -79 dBc, HD2 -35 dBc with the bootstrap, -56.6 dBc
       and -17.5 dBc without it. Second pass at the crossing runs: HD3 -71 to -81 dBc
       (doc/crossings.rst). Row ``hd3`` met: -52.3 dBc worst (ss_cold).
   * - R2
     - Ramp sink headroom: one ramp falling 0.75 V stalls the sinks at 72 to 87 % of the window.
     - blocks span, function
     - One cap_cmim node and one cascoded sink per branch and for VD, ratioed from one ITRIM
       mirror. The plan's "every node >= 0.5 V" is replaced by the condition it stood for: each
       sink keeps its cascode saturated at the node's lowest point (F5).
     - ``tgc`` prints each ramp node's lowest voltage (nominal ITRIM): at tt VG1 0.211 V, VG2
       0.174 V, VG3 0.188 V, VD 0.299 V; the kicked gates rest below their sinks' saturation,
       which is meant: a kicked branch's sink is stopped by its kick switch.
   * - R3
     - Gain law: a common start with halving slopes is +-3.2 dB off dB-linear.
     - blocks gain error, function
     - Per-branch slopes (first cut: 17, 8 and 3 units; second pass: 8, 9 and 7 units, slopes
       3 : 1.1 : 1, each gate kicked past VEND at its knee, doc/notes/lz_ramp_end_level_law.md);
       R_END 50.5 kOhm of rppd. The start levels are equal (ck = 1, F7).
     - Row ``function_typical``: 3.36 dB at tt (nominal trim), missed. Row ``function``
       (trimmed): 1.07 dB tt, 1.19 ss_cold; ss_hot and ff_hot took past 30 minutes in the
       whole run, and read 1.42 and 1.71 dB in single-corner runs (signoff sim tgc, 60 minutes).
       The model's gain-error rows are not built (pending).
   * - R4
     - Temperature: a start level held by the replica alone leaves branch 3 conducting at
       ss_hot: span <= 32.3 dB.
     - blocks span
     - Start servo against an rppd reference 100 x below R_END (the span is a ratio); trim at
       the corner.
     - Row ``span_100`` met at every corner: 40.01 dB tt, 39.42 ss_cold, 39.88 ss_hot, 39.97
       ff_hot.
   * - R5
     - VGA tracking: a linear triode law on VD cannot hold the loop gain; PM about -24 deg.
     - blocks phase margin
     - PMOS degeneration near weak inversion, exponential in VD; VD falls linearly (about
       -94 mV per decade of Rf) from a start level that follows the degeneration device's
       threshold (F9).
     - Rows ``phase_margin`` and ``bandwidth`` (nine points): 69.9 to 87.7 deg and 8.7 to
       35.3 MHz at ss_hot, 54.5 to 78.7 deg and 15.6 to 53.2 MHz at ff_hot; no figure at tt and
       ss_cold (F14, pending).
   * - R6
     - Pole budget: four non-dominant poles at 3 x UGF leave 16 deg.
     - blocks phase margin
     - Crossover near 10 to 20 MHz, Miller compensation in the buffer (6.5 pF with its zero
       resistor), no shunt cap at OUT1 (its pole is 305 MHz with 0.3 pF of load).
     - Same rows as R5.
   * - R7
     - Noise: the REF1 replica and a dominant pole at OUT1 would give 4.5 pA/rtHz.
     - blocks noise
     - REF1 through an NMOS pseudo-resistor of about 2.5 MOhm and 5 pF; A_in = 14 at 3 MHz,
       broadband; cascoded input devices. The VGA chain's own noise needed a redesign (F2).
     - Row ``noise``: 1.62 pA/rtHz at tt, 1.70 at ss_hot, 1.74 at ff_hot; no figure at
       ss_cold (F14, pending).
   * - R8
     - Source return to a fixed level pulls DC through Rf.
     - blocks noise, span, PM
     - The bench fixture (``benches/lib/fixture.inc``) returns the 1.2 kOhm through 1 nF; the
       loop alone sets VCM.
     - Every bench includes the fixture; VCM 0.322 V at tt, 0.383 V at ss_cold (headroom bench).
   * - R9
     - Replica servo load changes about 40 x at the START edge.
     - blocks replica loop PM
     - Precharge from PMOS source followers, never from the servo node.
     - Row ``replica_loop_pm`` (leaf schematics): 70.5 to 82.4 deg over the four corners, START
       low and high. Planted fault ``replica_miller_small`` (the servo's Miller cap typed 8 um a
       side for 26 um) is caught by it (38.3 deg at ss_cold and 48.9 at tt with the slip).
   * - R10
     - Power-up with START high: no DC path from OUT to IN.
     - blocks startup
     - R_END always in the network.
     - Row ``startup`` (START low / high): 24.1 / 35.5 us at tt, 43.7 / 52.8 us at ss_cold,
       55.0 us worst at ss_hot, 38.0 us at ff_hot; the core's VEND settles later at ss_cold
       (``vend_settling`` in ``signoff/pending``).

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by, result here
   * - I1
     - The loop is shown stable only with a source that stays 1.2 kOhm far above resonance; a
       real element's series branch turns reactive at the crossover and raises beta.
     - blocks phase margin
     - The loop bench takes every frozen point a second time with a Butterworth-Van Dyke element
       (1.2 kOhm, 127 uH, 22.1 fF in series, 1 pF across: 3 MHz, Q = 2). No compensation for it
       yet: the case holds (doc/notes/loop_resonant_source.md).
     - Project rows ``phase_margin_bvd`` (missed: 20.5 deg at tt, 15.6 at ff_hot) and
       ``bandwidth_bvd`` (met where measured).
   * - I2
     - rppd spread moves every Zt by the same factor; ITRIM, which scales time only, cannot
       correct it, and the early trough eats the gain-error budget.
     - blocks gain error
     - Not built: gain error is a model row. The rule goes into the model's description
       (``signoff/pending``, row ``model``): gain error is taken against the absolute line.
     - Listed in ``signoff/pending`` with the model's rows.
   * - I3
     - Loop and noise benches on an untrimmed ramp never see the last 11 dB at a corner that
       needs ITRIM = 1.4 uA.
     - blocks phase margin, noise
     - The loop and noise benches trim at the corner before freezing, as span and tgc do
       (``benches/lib/trim.ctl``), and print no figure when a gate never reaches V0 or the trim
       falls outside 0.7 to 1.4 uA.
     - Rows ``phase_margin``, ``bandwidth``, ``noise``; trims 0.97 uA (tt), 1.29 uA (ss_hot),
       0.99 uA (ff_hot). ``tests/test_ctl.tcl`` tests the trim on ramps of known slope.
   * - I4
     - Loop gain is exponential in VD; a 10 mV offset on VD costs 10 to 20 deg of margin, and no
       mismatch run covers the loop.
     - blocks phase margin
     - Project rows with 10 mismatch samples on the loop bench.
     - Project rows ``phase_margin_mismatch``, ``bandwidth_mismatch``.

Second round, after the first transistor cut
--------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by, result here
   * - S1
     - Frozen points held through 100 MOhm: a clamp conducting at 85 C defeated the hold's
       correction (57 mV at ff_hot), so those figures were taken off the ramp's state.
     - blocks every frozen-point row at ff_hot
     - No clamps on VG1..3; sink units W=0.3u L=10u (3 % of their current at ITRIM = 0 at
       ff_hot); kicked gates rest above VSS (doc/notes/lz_ramp_frozen_leakage.md). The frozen
       points keep ITRIM at its trim and hold each node through 1 MOhm (F14); ``hold.ctl``
       corrects each hold up to six times and a point more than 5 mV off prints no figure.
     - Every frozen-point bench prints ``hold_mv``: 0.5 mV or less at every held point at ff_hot (loop, span, noise); points past the start at ss_cold and single points elsewhere are not held (F14, ``signoff/pending``). ``tests/test_ctl.tcl`` case
       hold-unholdable.
   * - S2
     - OUT1 at the ramp's start: 0.75 Vpp at OUT1 on the first cut, HD3 -31 dBc and HD2 -16 dBc
       at tt.
     - blocks hd3, function at ss_cold
     - Gain redistributed at the start: VGA #1's control current takes the input stage's start
       gain away through GSI (doc/notes/lz_input_start_gain.md, lz_vga_start_spread.md); the
       network's units at L = 1 um with their bootstrap (doc/notes/lz_fbnet_hd3_short_unit.md).
     - ``hd3`` prints out1_mvpp, in_mvpp and the start's loop gain at 3 MHz: OUT1 108 mVpp at tt (86 to 132 over the corners), IN 24 mVpp (20 to 29), T(3 MHz) 17.1 dB (15.6 to 18.9); row ``hd3`` met, -52.3 dBc worst.
   * - S3
     - Start levels at ss_hot: VPRE near the supply, branch 1 starting short.
     - blocks span at ss_hot, headroom
     - The second pass has 24 network units of W=2u L=1u (40 units at L = 0.5 um broke HD3:
       -34 to -40 dBc in the channel), so V* is larger than the plan's 38 units give. VDD - VPRE
       reads 0.115 V at ss, 1.08 V, 0 C (crossing runs), under the 0.12 V bound, and the start
       followers' current sources lose saturation at ss (doc/notes/lz_replica_follower_headroom.md).
     - Row ``headroom`` (lz_bias, lz_input, lz_vga, lz_buffer: 52.8 mV worst, at ss_cold, met; VDD - VPRE1 0.133 V at ss_cold); the core's margins from
       ``benches/blocks/lz_replica_dc.sp`` and the crossing runs; listed in ``signoff/pending``.
   * - S4
     - End level: the clamp 3 n UT under V0 left tails of 7 to 22 % of 1/R_END.
     - blocks span_mismatch, span at ff_hot
     - VEND from the replica, about 6 n UT under V0 (3 n UT at ff_hot, where it rests on VCM);
       each gate ramps to a knee near V0 and a comparator kicks it past VEND
       (doc/notes/lz_ramp_end_level_law.md, lz_replica_vend_source.md).
     - ``span`` prints gend{100,50}_pct: 0.04 to 0.33 % of 1/R_END at the end at tt, ss_cold and ss_hot, 2.6 % at ff_hot, where VEND rests on VCM; span_100 met at every corner (39.42 dB worst), span_mismatch met (39.30 dB worst).
   * - S5
     - Uniform gain losses (rppd spread, the loop's droop, a feedback time constant) that a
       time-only trim cannot remove.
     - blocks gain_error_100/50 at ff_hot
     - R_END from 25 rppd segments, its start reference from two of the same; the tgc post script
       prints the envelope's worst deviation from 50 mV, nominal and trimmed. The law's own
       error (comparators' knees) is open (doc/notes/lz_ramp_end_level_law.md).
     - ``tgc``: envelope against 50 mV with the trim: 0.58 dB at tt, 1.48 dB at ss_cold, and 0.76 dB at ss_hot and -2.95 dB at ff_hot in single-corner runs; 3.18 and 3.50 dB at tt and ss_cold at nominal ITRIM. Open: the uniform loss at ff_hot. The model rows are not built (``signoff/pending``).
   * - S6
     - The loop bench's element had 22.1 fF for 22.1 pF and a coupling no element has.
     - blocks phase_margin_bvd
     - The element is 1.2 kOhm, 127 uH, 22.1 pF in series and 22 pF across (3 MHz); one recorded
       compensation attempt, a fixed 0.5 pF across R_END (doc/notes/loop_resonant_source.md).
     - Project rows ``phase_margin_bvd``, ``bandwidth_bvd``: 4.6 deg at ss_hot and 1.6 deg at ff_hot, worst point; pending.
   * - S7
     - HD2 -15.9 dBc at tt and -12.4 dBc at ff_hot at 200 mVpp.
     - major
     - As S2.
     - ``hd3`` prints hd2_dbc: -30.3 dBc at tt, -27.2 at ss_cold, -31.8 at ss_hot, -35.4 at ff_hot.
   * - S8
     - Crossover 9 to 75 MHz over the corners.
     - blocks phase_margin_bvd; noise risk
     - VPRED follows the degeneration device's threshold (F9); the start gain set through GSI.
     - Project rows ``crossover`` (8 to 25 MHz) and ``crossover_start`` (8 to 30 MHz): 6.4 to 18.4 MHz at ss_hot and 10.6 to 26.5 at ff_hot, missed at both ends; no figure at tt and ss_cold (F14); pending.
   * - S9
     - The hd3 bench drove 176 mVpp at ff_hot.
     - blocks hd3 at ff_hot
     - The drive is scaled up to five times until the output is within 1 % of 200 mVpp; otherwise
       no figure; a transient that stops short gives no figure either (F13).
     - ``hd3`` prints each pass: every corner and sample within 1 % (198.7 to 200.0 mVpp).
   * - S10
     - The trim needed 1.29 uA at ss_hot, near the pin's 1.4 uA.
     - major
     - The ITRIM diode of 24 units (trims 0.88 to 1.22 uA, doc/notes/lz_ramp_trim_range.md).
     - Every trimmed bench prints its trim. The span bench read 0.932 uA at tt, 0.933 at ss_cold,
       1.245 at ss_hot and 1.033 at ff_hot (100 us window); the ITRIM diode is now 25 units (F18).
   * - S11
     - CI time: the first cut's whole run took 32 minutes against a 30-minute aim, before the
       drawn core's configuration joined it.
     - CI budget
     - Mismatch samples run only where a row asks for them; nothing else was shortened.
     - The README's CI time: 4600 s of ``make test`` (77 minutes) at 04bd8e9; 1290 s (21.5
       minutes) in the ``.ci/run`` of 20522ff.

Faults met while building
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by, result here
   * - F1
     - HD3 at minimum gain: the crossover near 14 MHz leaves a loop gain of about 4.3 at 3 MHz
       at the ramp's start, so IN carries about 38 mVpp for 200 mVpp at OUT; the weak-inversion
       input pair (HD3 ~ (v/nUt)^2/24) and OUT1's 0.75 Vpp on a diode load distort.
     - blocks hd3
     - The input stage's start gain taken away through GSI by VGA #1, and the network's units at
       L = 1 um (S2; doc/notes/channel_hd3_min_gain.md).
     - Row ``hd3``: -56.5 dBc at tt, -52.3 at ss_cold, -59.5 at ss_hot, -57.8 at ff_hot; met,
       and ``hd3_mismatch`` met (-53.7 dBc worst).
   * - F2
     - Noise at maximum gain: with a split tail each tail source's noise reaches the VGA output
       differentially unless the degeneration is near a short; VGA #1 gave 7.2e-8 of the
       1.03e-7 V/rtHz at OUT (2.87 pA/rtHz at tt, signoff sim noise).
     - blocks noise
     - VGA gain range moved up 1.6 x (MD 120u/0.5u, R0 2 x 8.6k), tails in strong inversion,
       buffer Miller 8 pF (doc/notes/lz_vga_noise_range.md).
     - Row ``noise``: 1.62 pA/rtHz at tt.
   * - F3
     - Start-up: the input PMOS gate's MOhm x pF network and the filters settled in about 210 us.
     - blocks startup
     - Power-on transmission gates short the four MOS resistors for the first ~35 us
       (doc/notes/lz_input_startup_settle.md).
     - Row ``startup``: met at every corner (R10).
   * - F4
     - The plan's trim ("VG3 reaches its end level") did not fit the ramp as first built:
       branch 2 was the slowest, and branches 2 and 3 stalled at 0.56 V on their clamps.
     - blocks span, noise, loop
     - The trim takes the latest of VG1..3 to reach the off level V0; branch 3 made the slowest;
       the clamp bias lowered (MK3 W 1.5 -> 8 um): clamps at 0.46 to 0.50 V, below V0.
     - ``benches/lib/trim.ctl`` in span, noise, loop and tgc; tests in ``tests/test_ctl.tcl``.
   * - F5
     - VD must fall to about 0.43 V (the VGA law), below the plan's 0.5 V node floor.
     - blocks loop
     - The floor stood for sink saturation; VD's sink keeps its cascode saturated there.
     - ``tgc`` prints vmin_vd_v (0.439 V at tt).
   * - F6
     - VGA outputs at 0.35 V (plan) put the two VGAs at different source levels, so one VD could
       not serve both.
     - low
     - VGA outputs at 0.40 V.
     - ``benches/blocks/lz_vga_gain.sp``.
   * - F7
     - V0 at about 0.7 V left the clamped branches with about 20 uS, as much as R_END.
     - blocks span
     - V0 from a replica unit at a lower current: 0.61 V at tt; the start levels equal (ck = 1).
     - ``benches/blocks/lz_replica_dc.sp``.
   * - F8
     - Span margin: where the last gate reaches V0 its weak-inversion tail still conducts, so R
       at the window's end is about 42 kOhm at tt (law model); the magnitude of Zt there reads 37.4 kOhm at tt
       and 24.5 kOhm at ff_hot.
     - blocks span
     - Second pass: the end level VEND about 6 n UT under V0 with each gate kicked past it (S4;
       doc/notes/lz_ramp_window_end.md, lz_ramp_end_level_law.md).
     - Rows ``span_100`` and ``span_mismatch`` met (39.42 and 39.30 dB worst); ``span_50`` met
       where measured, no figure at ss_hot (F14).
   * - F9
     - The VD start level (NMOS-referred) did not follow the PMOS degeneration device's
       threshold: at 85 C each VGA started about 3 x hotter; crossover 40 to 130 MHz.
     - blocks loop
     - VPRED from a replica of the VGA's source node and a diode-connected copy of MD, plus a
       PTAT step (doc/notes/lz_replica_vpred_tracking.md).
     - Rows ``phase_margin``, ``bandwidth`` at ss_hot and ff_hot (R5). The first cut's noise rise
       at ff_hot came from the gain at the window's end (doc/notes/channel_noise_ff_hot.md):
       1.74 pA/rtHz now.
   * - F10
     - ss_cold (1.08 V, 0 C): VCM = 0.46 V leaves VGA #1's tails 0.15 V and the replica's start
       levels (1.01 V) at the supply; operating points fall back to a transient and the channel
       does not work there.
     - blocks every row at ss_cold
     - VCM 0.383 V and OUT1 0.339 V at ss_cold (lz_input), VDD - VPRE1 0.133 V
       (doc/notes/channel_ss_cold_headroom.md).
     - Row ``headroom`` met at ss_cold (52.8 mV); hd3, span_100, span_50, startup and function
       give figures at ss_cold; the frozen points past the start do not (F14).
   * - F11
     - Frozen points held through 100 MOhm sat up to 40 mV off: the gates leak about 0.4 nA.
     - blocks span, loop, noise
     - ``benches/lib/hold.ctl`` corrects each hold source by the node's error
       (doc/notes/bench_hold_leakage.md); tested in ``tests/test_ctl.tcl``.
     - The benches print the largest hold error (0.5 mV or less where held).
   * - F12
     - The trim snippet passed over a gate that never reached its end level (its crossing
       measure failed and the latest of the others was used), so a ramp too slow for the pin's
       range could still report a trim within 0.7 to 1.4 uA.
     - blocks span, loop, noise, tgc
     - Each crossing starts at -1 and the trim is refused unless all three were found
       (doc/notes/bench_trim_missing_crossing.md).
     - ``tests/test_ctl.tcl`` case trim-out-of-range (failed before the fix, passes now).
   * - F13
     - The span bench printed a span of 0 dB for one mismatch sample: its transient had stopped
       at the START edge (a node of femtofarads on SPEED), and the end point took the start's
       voltages again.
     - blocks span, loop, noise, hd3
     - 1 pF of pin and wiring on START and SPEED in the fixture; ``benches/lib/tranok.ctl``:
       no figure from a transient that stopped short (doc/notes/bench_start_edge_speed.md).
     - ``tests/test_ctl.tcl`` cases tranok-reached and tranok-short.
   * - F14
     - Frozen points at ss_cold found no operating point (the comparators, kick stages and VEND
       unbiased at ITRIM = 0), and the transient fallback landed in a state with OUT at the rail.
     - blocks every frozen-point row at ss_cold
     - Frozen points keep ITRIM at its trim with 1 MOhm holds; a failed operating point voids the
       point at once, with no transient fallback (doc/notes/bench_frozen_op_ss_cold.md). Walks of
       the holds between points did not help. Open past the ramp's start at ss_cold.
     - ``tests/test_ctl.tcl`` case hold-op-failed; noise, span and the loop rows at ss_cold and single points elsewhere in ``signoff/pending``.
   * - F15
     - On the first extraction of the drawn core the trim read 1.203 uA against 0.902 uA on the
       schematic: each comparator output (fed by tens of nA) ran on ~300 fF of wire and kicked
       tens of us late.
     - blocks span, gain law on the drawn core
     - Each comparator has a row of its own with its sinks and 30 fF beside its outputs, its PMOS
       over them: 15 to 25 fF of wire left. This departs from the plan's single sink array: the
       array holds the four ramp sinks and the ITRIM diode only (doc/notes/lz_core_layout.md).
     - Core bench on the extracted core: span100 met at every corner, trims 3 to 4 % above the schematic's (doc/notes/lz_core_layout.md).
   * - F16
     - At tt's 25 % point VG1 sat 7 mV above its comparator's DC threshold: the comparator's sink
       switch pulled the gate (80 nA) as hard as its 1 MOhm hold could push, the point held to
       6.4 mV only, and the loop bench printed nothing at tt.
     - blocks the loop rows at tt
     - Holds of 100 kOhm (``benches/lib/freeze.ctl``): a running sink moves a held gate 8 mV at
       most, which the correction removes (doc/notes/bench_frozen_op_ss_cold.md).
     - ``loop`` at tt: every point held, phase_margin 71.7 deg and bandwidth 9.9 MHz worst.
   * - F17
     - The model's first comparison with the channel read 0.81 dB at tt: the release's drop, a
       late knee on VG3 and a loop droop taken from a fixed 12 MHz crossover, where the
       crossover at 75 % of the window is near 6 MHz.
     - blocks model_match
     - Precharge level and release drop, knee on the ramp's line, and the loop's law measured
       against VD in the channel (doc/notes/model_first_comparison.md).
     - ``model`` prints match_db at each corner (README).
   * - F18
     - At nominal ITRIM the window ran 7 % short at tt (trim 0.932 uA): function_typical read
       3.36 dB against 3.
     - blocks function_typical
     - ITRIM diode of 25 units (doc/notes/lz_ramp_nominal_trim.md).
     - ``function_typical`` 2.02 dB at tt; the span bench's 100 us trims 0.975 uA at tt and
       ss_cold, 1.302 at ss_hot, 1.080 at ff_hot.
   * - F19
     - lz_replica's start followers' current sources left saturation at ss (-77 mV at ss_cold,
       -120 mV at ss_hot).
     - headroom at ss
     - Two W=16u L=1u sources each from their own diode: +33 mV at ss_cold and +4.6 mV at ss_hot,
       not 50 (doc/notes/lz_replica_follower_headroom.md). Since this pass's core changes (this
       one and F18, not separated) the channel's frozen start at ss_cold lands on another
       operating point (755 mV off, with 1 MOhm holds too).
     - ``benches/blocks/lz_replica_dc.sp``; ``replica_loop_pm`` 60.2 deg at ss_cold; span at
       ss_cold and core_headroom in ``signoff/pending``.
   * - F20
     - CI of the third pass did not finish within 7200 s. Every operating point, of a hold and in
       front of each AC and noise analysis, was solved from scratch: about 2000 Newton iterations
       of dynamic gmin stepping, 14 to 21 s, some 120 of them a corner in the loop benches. The
       same solutions landed elsewhere at ss_cold.
     - CI; the ss_cold figures of noise, span and the loop rows
     - This departs from the plan's frozen point (holds of 100 MOhm, corrected): each ramp node is
       held through 1 mOhm and 1 kH (exact at DC, over 600 MOhm from 100 kHz), and the noise,
       span, loop and model benches run in two passes (``benches/frozen.tcl``): the trimmed ramp,
       which writes every node's voltage, then each point with those voltages at its instant as
       nodesets. The span bench takes the 100 us window alone in mismatch samples; tgc runs at a
       10 ns step (doc/notes/bench_op_from_scratch.md).
     - ``signoff sim`` at tt equals the earlier figures (span_100 40.0016 dB, phase margin 71.67
       deg worst); at ss_cold noise reads 1.553 pA/rtHz, span_100 39.38 dB and span_50 39.48 dB,
       and the loop holds all nine points once a point not held is tried again with KLU (phase
       margin 75.6 deg worst; whole run of the fourth pass, 2de4b1d); ``tests/test_ctl.tcl`` cases
       hold-leak and hold-clamp, ``tests/test_cmdbench.tcl``.
   * - F21
     - The datasheet omitted the start-up's supply ramp, the START-low time between windows and
       the bandwidth's reference.
     - datasheet
     - Stated: a 10 us supply ramp, 20 us of START low, ``|Zt|`` at 3 MHz; circuit unchanged.
     - Runs outside CI (sch+ext).
