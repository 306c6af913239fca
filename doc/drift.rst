LUZIA window drift at a fixed trim
==================================

Every bench trims the ramp at its own corner. A part trimmed once, at 27 C, keeps its ITRIM when
it runs hot or cold, and ``make drift`` records how far its window then moves. The deck
``benches/drift.sp`` runs lz_core alone (its schematic netlist ``build/netlist/lz_core.spice``, with
IN and OUT held at the channel's common-mode level and VD and VPRED loaded as in the core bench).
It trims ITRIM at 27 C as ``benches/lib/trim.ctl`` does (the ramp alone at 1 uA, the instant tlast
at which the last gate crosses VEND, ITRIM scaled so that tlast falls at the window's end), keeps
that ITRIM, and runs the ramp at 0, 27 and 85 C. It prints tlast - tstart for the 100 us window
(SPEED low) and the 50 us window (SPEED high).

The gain figure is the error that the drift alone makes near the end of the window, with the law
running 40 dB a window. A window shorter by x reaches the end level early and stands 40 dB x x
above the line there. A window longer by x is still short of the end level at the window's end,
by 40 dB x x / (1 + x).

Results
-------

``make drift`` (tt, 1.2 V), ``make drift DRIFT_CORNER=ss`` (1.08 V, res and cap wcs) and
``DRIFT_CORNER=ff`` (1.32 V, res and cap bcs) at commit 0b3c40e, schematic lz_core; logs in
``build/drift/``. The ITRIM diode has 25 units since (24 then); the trims scale with it and the
drift was not run again.

.. list-table::
   :header-rows: 1

   * - process, window
     - ITRIM at 27 C
     - window at 0 / 27 / 85 C
     - change at 0 / 85 C
     - gain at the end, 0 / 85 C
   * - tt, 100 us
     - 0.902 uA
     - 89.28 / 99.82 / 124.40 us
     - -10.56 / +24.63 %
     - +4.22 / -7.90 dB
   * - tt, 50 us
     - 0.903 uA
     - 44.63 / 49.92 / 62.47 us
     - -10.60 / +25.12 %
     - +4.24 / -8.03 dB
   * - ss, 100 us
     - 0.981 uA
     - 89.38 / 99.98 / 124.79 us
     - -10.60 / +24.82 %
     - +4.24 / -7.95 dB
   * - ss, 50 us
     - 0.984 uA
     - 44.68 / 49.99 / 62.42 us
     - -10.63 / +24.86 %
     - +4.25 / -7.97 dB
   * - ff, 100 us
     - 0.830 uA
     - 89.32 / 99.54 / 122.10 us
     - -10.27 / +22.66 %
     - +4.11 / -7.39 dB
   * - ff, 50 us
     - 0.832 uA
     - 44.62 / 49.83 / 62.20 us
     - -10.46 / +24.82 %
     - +4.18 / -7.95 dB

The window grows by about a quarter from 27 to 85 C and shrinks by about a tenth at 0 C, at every
process corner and in both windows. At a fixed trim this is 4.1 to 4.3 dB too much gain near the
end of the window at 0 C and 7.4 to 8.0 dB too little at its end at 85 C, several times the
1.5 dB gain error. The trim must therefore be made at the operating temperature, as the benches
make it. The sinks are set by ITRIM while the swing each gate runs, from its start level VPRE to
the knee near V0, grows with temperature (0.28 V at ss_cold to 0.41 V at ss_hot,
``doc/notes/lz_ramp_trim_range.md``). The core bench's trims at ss_cold and ss_hot (0.881 and
1.218 uA, schematic) stand in the same ratio, 1.38, as the ss windows above at 85 and 0 C (1.40).

The 27 C runs read 99.5 to 100.0 us for the 100 us target because the trim scales ITRIM linearly
while the ramp current carries a small offset (``doc/notes/lz_ramp_itrim_diode_vds.md``).

Notes on the fixture:

- The common-mode level is the channel's own at each supply (0.322 V at 1.2 V, 0.385 and 0.343 V
  at 1.08 V, 0.250 V at 1.32 V), as in the core bench. At tt it does not follow temperature. A
  scratch run at tt, 27 C, ITRIM 1 uA moved tlast by 0.1 % between 0.322 and 0.40 V (94.93 and
  94.84 us).
- The ss and ff rows hold the supply and passives of ss_cold and ss_hot (1.08 V, wcs) and of
  ff_hot (1.32 V, bcs) at all three temperatures; ff at 0 C is outside the sign-off corners.
- One corner takes about a minute (one ngspice, schematic core).
