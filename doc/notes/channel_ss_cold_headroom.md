# The channel at ss, 0 C, 1.08 V: no headroom (open)

Found in: signoff run of the whole configuration (CI run of the first cut, schematic): at ss_cold
the noise bench read 60 pA/rtHz and |Zt| at the frozen start 0.08 kOhm; the span bench's frozen
points could not be held (hold errors 70 to 90 mV) and its 50 us trim ran out of range.

Cause: at ss 0 C the input NMOS needs VGS 0.46 V for its 0.56 mA, so VCM = IN = OUT1 = 0.46 V
(plan: 0.35 to 0.45 V). VGA #1's PMOS pair then puts its sources at 0.93 V, leaving its tail
sources 0.15 V at 1.08 V (a scratch operating point of the hd3 deck), and the replica's levels
follow: V0 = 0.75 V, the start levels VPRE = 1.01 V, whose PMOS followers' current sources sit
70 mV from VDD; the branch clamps' bias K saturates at VDD, so the clamps stop holding the gates.

Fix: not done. The levers: a lower VCM at ss_cold (input devices of lower threshold or deeper weak
inversion, at the cost of Cin), a VGA #1 input level shifted below VCM, and more branch units so
the start overdrive V* (and VPRE) falls. Every row at ss_cold stays in signoff/pending.

Second pass: VCM 0.383 V at ss_cold (lz_input_vcmr.md), OUT1 0.339 V, VDD - VPRE1 0.133 V (headroom
bench); the headroom row (lz_bias, lz_input, lz_vga, lz_buffer) is met at every corner. What is
left at ss_cold: the start followers' current sources (core_headroom in signoff/pending) and the
frozen points past the ramp's start, whose operating point the channel does not find
(bench_frozen_op_ss_cold.md).
