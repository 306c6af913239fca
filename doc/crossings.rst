LUZIA crossing runs
===================

``make crossings`` runs each block's shortest bench once at four crossings of the ranges, outside
CI (``tools/crossings.tcl``, one ngspice at a time; block benches on the leaf schematics, the
core's cells without wire loads as drawn):

- slow_cold: ss, passives typical, 1.08 V, 0 C (VCM 0.385 V for the core's benches)
- fast_hot_low: ff, passives typical, 1.08 V, 85 C (VCM 0.250 V)
- slow_low_rc: ss, res and cap bcs (low), 1.08 V, 0 C (VCM 0.385 V)
- fast_high_rc: ff, res and cap wcs (high), 1.32 V, 85 C (VCM 0.250 V)

The figures below are from the run of 2026-12-21 on the second pass (the tree of the whole
sign-off run the README quotes; ``build/crossings/summary.txt`` holds every printed figure). All
28 runs ran to their end. A figure marked MISS is outside what its block needs; each miss is listed
in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 18 20 20 20 20

   * - bench, figure
     - slow_cold
     - fast_hot_low
     - slow_low_rc
     - fast_high_rc
   * - lz_bias_dc: output current at 1.08 / 1.2 / 1.32 V (5 uA nominal)
     - 4.41 / 4.44 / 4.47 uA
     - 6.31 / 6.35 / 6.38 uA
     - 5.07 / 5.10 / 5.13 uA
     - 5.57 / 5.60 / 5.63 uA
   * - lz_bias_dc: spread over the five outputs
     - 1.5 to 1.9 %
     - 1.4 to 1.7 %
     - 1.5 to 1.8 %
     - 1.5 to 1.8 %
   * - lz_input_ac: gain at 3 MHz, GS low (maximum gain) / GS high (ramp start)
     - 16.3 / 4.77
     - 14.5 / 4.47
     - 16.3 / 4.81
     - 14.5 / 4.43
   * - lz_input_ac: -3 dB bandwidth, GS low / high
     - 190 / 694 MHz
     - 166 / 451 MHz
     - 184 / 638 MHz
     - 170 / 530 MHz
   * - lz_input_ac: input noise voltage, GS low / high
     - 1.20 / 1.41 nV/rtHz
     - 1.53 / 1.76 nV/rtHz
     - 1.22 / 1.41 nV/rtHz
     - 1.54 / 1.78 nV/rtHz
   * - lz_vga_gain: tail / converter saturation margin (>= 50 mV)
     - 87 / 221 mV
     - 263 / 337 mV
     - 88 / 221 mV
     - 500 / 343 mV
   * - lz_buffer_ol: DC gain, phase margin (loaded)
     - 48.2, 93 deg
     - 32.8, 93 deg
     - 49.2, 93 deg
     - 31.6, 94 deg
   * - lz_fbnet_hd3: HD2 / HD3 at the start level, 100 mV at 3 MHz
     - -42.9 / -71.3 dBc
     - -45.3 / -80.2 dBc
     - -42.8 / -80.6 dBc
     - -45.2 / -74.3 dBc
   * - lz_fbnet_hd3: start resistance (follows the rppd reference; 500 Ohm at tt)
     - 488 Ohm
     - 500 Ohm
     - 440 Ohm
     - 549 Ohm
   * - lz_replica_dc: V0 - VEND
     - 276 mV
     - 96 mV
     - 260 mV
     - 96 mV
   * - lz_replica_dc: VDD - VPRE1 (>= 0.12 V)
     - 0.115 V MISS
     - 0.321 V
     - 0.094 V MISS
     - 0.586 V
   * - lz_replica_dc: start followers' sources, VDS - vdss (>= 50 mV)
     - -96 mV MISS
     - 75 mV
     - -117 mV MISS
     - 340 mV
   * - lz_core_startup: slowest level settled within 5 mV (START low / high)
     - 117 / 119 us
     - 35 / 35 us
     - 111 / 112 us
     - 37 / 37 us

Misses and their place:

- At ss and 1.08 V the start level VPRE1..3 comes within 0.115 V (0.094 V with low-resistance
  passives) of VDD, and the start followers' PMOS current sources leave saturation: the 24 branch
  units of W=2u L=1u need a larger V* than the plan's 38 units would
  (doc/notes/lz_replica_follower_headroom.md). At the ss_cold corner of the limits (res and cap
  wcs) the channel's headroom bench reads VDD - VPRE1 = 0.133 V. The followers still hold the start
  levels (the span and hd3 rows read them), but the margin is short: ``core_headroom`` in
  ``signoff/pending``.
- The slowest of the core's levels at ss is the VD clamp's bias K, which follows VEND, fed by
  about 1.2 nA into 24 diode units (doc/notes/lz_replica_vend_settling.md): 111 to 119 us. The
  channel's ``startup`` row counts the supply current, OUT and the bias lines, as the row reads;
  the startup bench prints the core's levels beside it (``levels_settle_us``): ``vend_settling``
  in ``signoff/pending``.
