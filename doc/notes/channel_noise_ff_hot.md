# Channel noise at ff_hot: 2.28 pA/rtHz on the first cut

Found in: the first cut's whole sign-off run (noise bench, schematic): 2.28 pA/rtHz at ff_hot
against 2.0, with |Zt| at the window's end 24.5 kOhm; a contribution run gave VGA #1 42 % of the
total there (MD 1.19 pA/rtHz, its tails 0.87 and 0.83).

Cause: the gain at the window's end, not the VGA itself. At 85 C the first cut's last branch still
conducted at its end level (clamped 3 n UT under V0), so the feedback resistance at the frozen end
was half of R_END: the input-referred noise of everything after the input stage doubles as |Zt|
halves, and VGA #1, the first stage after it, rose most.

Fix: the second pass's end level VEND about 6 n UT under V0 (3 n UT at ff_hot), each gate kicked
past it by its comparator, and no clamps on the gates (doc/notes/lz_ramp_end_level_law.md,
lz_ramp_frozen_leakage.md). Noise bench, extracted core: |Zt| at the end 45.0 kOhm at ff_hot and
1.74 pA/rtHz; the five largest contributors there are the input PMOS 0.95 pA/rtHz (29.9 % of the
power), the input NMOS 0.58 (11.2 %), the PMOS gate's bias device 0.51 (8.7 %), VGA #1's MD 0.40
(5.4 %) and one of VGA #1's pair 0.34 (3.7 %); R_END's 25 segments share their noise, so none of
them is among the five.
