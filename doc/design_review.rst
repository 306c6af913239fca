LUZIA design review
===================

The plan (``../shared/architecture.md`` in the project's working set, not part of this
repository) was reviewed before design by reviewers who had the specification and the plan only.
Their ten findings, R1 to R10, were fixed in the plan before any circuit was drawn. A second
reading of the plan (issue 4, cases 1 to 4) came in while the first cut was built. The table below
keeps, for each finding and for each fault met while building (F1 onward), the failing case, its
severity, the fix or the reason for none, and the row or run that covers it with its result here.

Every figure below comes from the schematic (xschem leaf cells with estimated wire loads), at the
typical corner (tt, 1.2 V, 27 C), from the named bench run with ``signoff sim signoff/luzia.toml
BENCH --corner tt`` unless another run is named. Corners and mismatch have not been closed yet:
``signoff/pending`` lists what is open. Block-bench figures (``benches/blocks/``) come from plain
ngspice runs of those decks at tt.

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
     - Block bench ``lz_fbnet_hd3.sp`` (network alone, OUT driven 100 mV at 3 MHz, IN held):
       HD3 -79 dBc, HD2 -35 dBc with the bootstrap; -56.6 dBc and -17.5 dBc without it, so the
       bootstrap's loss shows as HD2 more than HD3. The channel's row ``hd3`` is missed for
       another cause (F1).
   * - R2
     - Ramp sink headroom: one ramp falling 0.75 V stalls the sinks at 72 to 87 % of the window.
     - blocks span, function
     - One cap_cmim node and one cascoded sink per branch and for VD, ratioed from one ITRIM
       mirror. The plan's "every node >= 0.5 V" is replaced by the condition it stands for: each
       sink's cascode keeps >= 0.15 V across it at the node's lowest point (F5).
     - ``tgc`` prints each ramp node's lowest voltage: VG1 0.457 V, VG2 0.567 V, VG3 0.586 V,
       VD 0.448 V (run of the first cut); the sinks stay saturated (cascode gate on V0 = 0.61 V).
   * - R3
     - Gain law: a common start with halving slopes is +-3.2 dB off dB-linear.
     - blocks gain error, function
     - Per-branch slopes, branch 1 fastest (16 units, 7.75 mV/us), branch 2 (8 units,
       3.25 mV/us), branch 3 slowest and last off (4 units, 2.96 mV/us); R_END 50 kOhm rppd.
       The start levels came out equal (ck = 1, F7). The weak-inversion tails bend each segment.
     - Row ``function_typical``: 1.57 dB envelope ripple at nominal trim (limit 3);
       ``function`` 1.86 dB trimmed (limit 4). The model's gain-error rows are not built
       (pending).
   * - R4
     - Temperature: a start level held by the replica alone leaves branch 3 conducting at
       ss_hot: span <= 32.3 dB.
     - blocks span
     - Start servo against an rppd reference 100 x below R_END (the span is a ratio); trim at
       the corner.
     - Rows ``span_100``, ``span_50`` at every corner: see ``signoff/pending``.
   * - R5
     - VGA tracking: a linear triode law on VD cannot hold the loop gain; PM about -24 deg.
     - blocks phase margin
     - PMOS degeneration near weak inversion, exponential in VD; VD falls linearly, -85 mV per
       decade of Rf (``benches/blocks/loop_study.sp``).
     - Rows ``phase_margin`` and ``bandwidth`` (nine points): 82.6 to 89.6 deg, 7.4 to
       13.1 MHz at tt.
   * - R6
     - Pole budget: four non-dominant poles at 3 x UGF leave 16 deg.
     - blocks phase margin
     - Crossover 10 to 13 MHz, Miller-split compensation in the buffer (5 pF, 1.07 kOhm), no
       shunt cap at OUT1 (its pole is 305 MHz with 0.3 pF of load).
     - Same rows as R5.
   * - R7
     - Noise: the REF1 replica and a dominant pole at OUT1 would give 4.5 pA/rtHz.
     - blocks noise
     - REF1 through an NMOS pseudo-resistor of about 2.5 MOhm and 5 pF; A_in = 14 at 3 MHz,
       broadband; cascoded input devices.
     - Row ``noise``: missed, 2.87 pA/rtHz at tt; the cause is the VGA chain (F2).
   * - R8
     - Source return to a fixed level pulls DC through Rf.
     - blocks noise, span, PM
     - The bench fixture (``benches/lib/fixture.inc``) returns the 1.2 kOhm through 1 nF; the
       loop alone sets VCM.
     - Every bench includes the fixture; VCM = 0.394 V at tt.
   * - R9
     - Replica servo load changes about 40 x at the START edge.
     - blocks replica loop PM
     - Precharge from PMOS source followers, never from the servo node.
     - Row ``replica_loop_pm``: 75.1 deg (START low), 75.2 deg (START high).
   * - R10
     - Power-up with START high: no DC path from OUT to IN.
     - blocks startup
     - R_END always in the network.
     - Row ``startup`` (START low and high): OUT settles at VCM in both; the row is missed for
       another cause (F3).

Cases of the second reading (issue 4)
-------------------------------------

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
     - The loop bench takes every frozen point a second time with a Butterworth-Van Dyke
       element (1.2 kOhm, 127 uH, 22.1 fF in series, 1 pF across: 3 MHz, Q = 2).
     - Project rows ``phase_margin_bvd``, ``bandwidth_bvd``.
   * - I2
     - rppd spread moves every Zt by the same factor; ITRIM, which scales time only, cannot
       correct it, and the early trough eats the gain-error budget.
     - blocks gain error
     - Not built: gain error is a model row. The rule goes into the model's description: gain
       error is taken against the absolute line and the ramp law is held to about +-0.5 dB so
       the spread fits.
     - Listed in ``signoff/pending`` with the model's rows.
   * - I3
     - Loop and noise benches on an untrimmed ramp never see the last 11 dB at a corner that
       needs ITRIM = 1.4 uA.
     - blocks phase margin, noise
     - The loop and noise benches trim at the corner before freezing, as span and tgc do
       (``benches/lib/trim.ctl``), and print no figure when the trim falls outside 0.7 to
       1.4 uA.
     - Rows ``phase_margin``, ``bandwidth``, ``noise``; trim 0.976 uA at tt.
   * - I4
     - Loop gain is exponential in VD; a 10 mV offset on VD costs 10 to 20 deg of margin, and no
       mismatch run covers the loop.
     - blocks phase margin
     - Project rows with 10 mismatch samples on the loop bench.
     - Project rows ``phase_margin_mismatch``, ``bandwidth_mismatch``.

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
     - HD3 at minimum gain on transistors: the crossover near 11 MHz leaves a loop gain of only
       about 3.7 at 3 MHz, so IN carries about 38 mVpp for 200 mVpp at OUT; the weak-inversion
       input pair (HD3 ~ (v/nUt)^2/24) and OUT1's 0.75 Vpp on a diode load distort.
     - blocks hd3
     - Open. A higher loop gain at 3 MHz at the ramp's start (a higher crossover there, or a
       second integrator below the crossover) is the lever.
     - Row ``hd3``: -25.0 dBc, HD2 -13.9 dBc at tt (first cut). Pending.
   * - F2
     - Noise at maximum gain: with a split tail each tail source's noise reaches the VGA output
       differentially unless the degeneration is near a short; VGA #1 referred through A_in = 14
       dominates (about 6.8e-8 of 1.03e-7 V/rtHz at OUT).
     - blocks noise
     - Being redesigned (VGA chain); see ``doc/notes/``.
     - Row ``noise``: 2.87 pA/rtHz at tt. Pending.
   * - F3
     - Start-up: the input PMOS gate's MOhm x pF network and the bias loop settle in about
       210 us.
     - blocks startup
     - Being redesigned (lz_input start-up path).
     - Row ``startup``: 211 us at tt (both START states). Pending.
   * - F4
     - The plan's trim ("VG3 reaches its end level") did not fit the ramp as first built:
       branch 2 was the slowest, and branches 2 and 3 stalled at 0.56 V on their clamps, above
       any end level at V0 - 50 mV, so the trim's measure found nothing.
     - blocks span, noise, loop
     - The trim takes the latest of VG1..3 to reach the off level V0; branch 3 made the slowest
       (caps 2 x 2.11 pF); the clamp bias lowered (MK3 W 1.5 -> 8 um) so the clamps sit at
       0.46 to 0.50 V, below V0.
     - ``benches/lib/trim.ctl`` in span, noise, loop, tgc.
   * - F5
     - VD must fall from 0.584 V to about 0.42 V (the VGA law), below the plan's 0.5 V node
       floor.
     - blocks loop
     - The floor stood for sink saturation; VD's sink keeps about 0.15 V on its cascode there.
       VD cap 4.4 pF for 1.75 mV/us.
     - ``tgc`` prints vmin_vd_v; row ``bandwidth``.
   * - F6
     - VGA outputs at 0.35 V (plan) put the two VGAs at different source levels, so one VD
       could not serve both.
     - low
     - VGA outputs at 0.40 V.
     - ``benches/blocks/lz_vga_gain.sp``.
   * - F7
     - V0 at about 0.7 V left the clamped branches with about 20 uS, as much as R_END.
     - blocks span
     - V0 from a replica unit at a lower current: 0.61 V; the start levels equal (ck = 1).
     - ``benches/blocks/lz_replica_dc.sp``.
