# lz_input: the start-gated gain must be linear over 0.1 Vpp at OUT1

Design: at the ramp's start (GS high) MG closes CG (2.8 pF) from OUT1 to MP's gate PG. PG then
takes 0.23 of OUT1 besides its share of IN, so MP works as a linear load of ~2.2 mS at OUT1:
A_in 15.5 -> 4.6 at 3 MHz, no DC current, OUT1 and IN keep their DC. With GS <= VCM + 0.15 V MG
is off and the stage is the maximum-gain one.

Failure met: the plan's way, a second diode-connected NMOS through a GS switch, keeps OUT1's load
exponential: 0.1 Vpp is +-1.4 e-folds of a weak-inversion diode. Scratch variant of
lz_input_hd3.sp (tt, schematic, `alt/`): with 48 or 64 fingers (2u/0.5u) it draws 150 / 171 uA
from OUT1 (IN moves -18 / -21 mV), A_in 7.2 / 6.7, HD3 -31 / -34 dBc, HD2 -17 / -19 dBc at 20 mVpp
on IN. A bench-only linear 407 Ohm from OUT1 to a source at OUT1's DC level, on the first cut,
read HD3 -51.5 dBc (`s1/`): the load's linearity is what counts; ML, a diode at AC, is ~1/3 of the load at the start.

Results (schematic; lz_input_gs.sp, lz_input_hd3.sp, lz_input_ac.sp; tt / ss_cold / ss_hot /
ff_hot): A_in at GS = 1.0 V 4.65 / 4.74 / 4.55 / 4.48 (ideal 5 uA IB); HD3 -53.8 / -51.0 / -56.9 /
-57.8 dBc and HD2 -24.3 / -23.4 / -26.3 / -26.4 dBc (20 mVpp on IN, OUT1 89 to 96 mVpp, real
lz_bias); IN moves < 1 uV over GS 0.3..1.0 V; current into GS at 1.0 V 0.07 / 0.02 / 0.02 / 0.21 nA.
The change of A_in happens over ~0.15 V of GS, at GS - OUT1 = 0.2 to 0.35 V (MG's threshold at
L = 0.5 um): 0.55 to 0.70 V at tt, 0.60 to 0.75 V at ss_hot, where OUT1 is highest.

Cost: Cin rises at the start, since CC (8 pF) sees PG in antiphase with IN: 12.8 / 14.1 / 13.7 /
11.3 pF against 2.9 pF at maximum gain. With the 1.2 kOhm source and 0.5 kOhm of network this is a
pole near 30 MHz in the loop's feedback factor at the start. A smaller CC lowers it (5.4 pF:
9.2 pF at the start) but raises en (1.42 nV/rtHz at tt, prototype `p1/`), past the 1.37 budget.
