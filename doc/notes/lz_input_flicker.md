# lz_input: en above 1.0 nV/rtHz at 3 MHz (kit flicker noise and gate noise)

Cause: the plan's en <= 1.0 nV/rtHz assumed channel thermal noise only (gm_in ~ 17 mS). In the
kit's PSP models the flicker corner of the input devices is near the signal band: single-device
.noise at the stage's bias (schematic, run `t/fl.sp`, tt) gave, input-referred at 3 MHz, PMOS
280u/0.13u: flicker 2.4, thermal 1.3 nV/rtHz (corner ~9 MHz); NMOS 192u/0.2u: flicker 1.1,
thermal 1.0. Gate ("igig") noise adds ~0.3 nV each. The first sized stage gave en = 1.75 nV/rtHz.

Fix (partial): MP 560u/0.2u (224 fingers), MN 288u/0.2u (144 fingers), CC raised to ~8 pF to keep
alpha ~0.85 against the larger PMOS. en = 1.37 nV/rtHz at tt, 1.53 at ss 85 C (ideal 5 uA IB),
Cin = 1.9 pF (schematic, benches/blocks/lz_input_ac.sp). The per-device summary at tt: MP 1.0
(flicker 0.67, thermal 0.66, gate 0.35), MN 0.72, RPG 0.31, ML 0.26 nV/rtHz.

Still unmet: thermal plus gate noise alone of the two input devices is ~0.95 nV/rtHz at 0.56 mA,
so 1.0 needs either more stage current or several times more gate area (PMOS flicker falls only
as 1/sqrt(area); 1000u/0.2u PMOS still showed 1.6 nV/rtHz alone), which the Cin budget and the
lz_input current budget do not allow. Recorded for the lead: the 1.0 nV row needs a new budget.
