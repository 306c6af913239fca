# Main loop with a resonant element: phase margin far below 50 deg (open)

Found in: the loop bench's resonant-element pass (a bench of its own until the fourth pass, benches/loopbvd.sp; now the loop bench's second source), schematic, tt.
The first cut's element had 22.1 fF where 22.1 pF is meant: its series branch resonated at
95 MHz and the pass measured a bare capacitance. With the element as meant (1.2 kOhm, 127 uH,
22.1 pF in series: 3.00 MHz, Q = 2; C0 = 22 pF across, k2 = 0.50) the first cut read 54.2 deg at
the ramp's start falling to 12.2 deg (signoff sim loop at tt, first cut).

Cause: above resonance the series branch is inductive and nearly open, so IN sees C0 plus the
input capacitance, about 25 pF. beta = Zs/(Zs + Rf) then has a pole at 1/(2 pi Rf 25 pF), which
falls from 13 MHz at the start to 130 kHz at the end of the window: the loop turns two-pole below
its crossover.

Attempt 1 (a fixed feedback capacitor, Rf Cf = 25 ns at the end): 0.5 pF across the network
(bench element between IN and OUT) in a scratch copy of the resonant-element deck, tt, schematic,
with the new VGA and buffer and the input stage's start gain emulated by 2 mS from OUT1 to REF1.
Without it: 30.6 deg at the start, 23.0, 14.8, 9.4, 6.2, 4.1 and 3.3 deg at 12.5 to 75 %. With
it: 31.7, 25.0, 18.7, 16.0, 16.3 and 19.6 deg at 0 to 62.5 %. It helps at the end only, as
expected: its zero moves 100 x along the ramp. The margin at the start also fell from the first
cut's 54 deg because the buffer's lead resistor was cut to keep the resistive source's start
crossover under 30 MHz (doc/notes/lz_buffer_class_a.md).

Attempt 2 (a feedback capacitance that follows the network, Rf Cf near 25 ns): in a scratch copy of
benches/loopbvd.sp, tt, schematic netlists of every cell (lz_core as its xschem schematic, not
extracted), frozen points 0, 50 and 100 %. Bench elements: across IN and OUT one capacitor per
branch behind an NMOS (L = 1 um) from IN whose gate is that branch's gate node, sized at the start
point as 25 ns times the branch's conductance (from the units' gds: 16.7, 18.8 and 14.6 pF for 669,
753 and 586 uS), and 0.495 pF across R_END (25 ns / 50.5 kOhm); 50.7 pF in all. Each point is taken
with the capacitors at 1 aF and at their values; the loss is |Zt(3 MHz)| with them against without,
resistive source. With the switches at 1 % of their width, the element gives 43.6, 38.0 and 5.4 deg
(bandwidth 23.4, 13.6 and 9.7 MHz).

| switch W/L, times its branch's | 0 % | 50 % | 100 % |
|---|---|---|---|
| 20 (128, 144, 112 um): margin with the element, capacitors out / in | 46.3 / 80.5 deg | 57.6 / 23.6 deg | 17.1 / 60.0 deg |
| crossover, bandwidth with them in | 21.5, 8.2 MHz | 65.8, 4.6 MHz | 9.6, 8.6 MHz |
| margin with the resistive source, in | 97.9 deg | -7.4 deg | 103.3 deg |
| Rf x Cf at 3 MHz; loss at 3 MHz | 25.0 ns; -1.04 dB | 137.7 ns; -9.73 dB | 25.0 ns; -2.20 dB |
| 5 (32, 36, 28 um): margin with the element, out / in | 44.4 / 71.7 deg | 42.2 / 56.4 deg | 8.2 / 56.5 deg |
| crossover, bandwidth with them in | 21.2, 7.9 MHz | 26.3, 6.8 MHz | 8.8, 8.7 MHz |
| margin with the resistive source, in | 92.9 deg | 67.2 deg | 116.0 deg |
| Rf x Cf at 3 MHz; loss at 3 MHz | 24.7 ns; -1.26 dB | 73.0 ns; -7.90 dB | 25.0 ns; -2.00 dB |

It does not work as a following capacitance. A branch's capacitor stays in until its switch's
conductance falls below the capacitor's admittance near crossover, that is until the branch is down
to about 2 pi f tau / a of its start conductance (a the switch's ratio), while Rf rises all the way:
at 50 % branch 3 still carries its 14.6 pF with Rf at 4.2 to 4.5 kOhm, Rf Cf is 73 to 138 ns, the
loop crosses over at 26 to 66 MHz and the gain at 3 MHz falls 8 to 10 dB, against a gain-error
budget of 1.5 dB. The 5x switch reaches 50 deg at the three points, at that loss; the points between
them are not measured. At the ends the capacitance does what the behavioural model said (Rf Cf 25
ns, 56 to 81 deg, -1.0 to -1.3 dB at the start), and the end's loss is -2.0 to -2.2 dB with the
loop's droop. The 20x switches' gates (112 to 144 um2 on each gate node) also slow the ramp: the
trim rose from 0.90 to 1.00 uA, and their capacitance from IN to the gates alone raised the end's
margin from 5.4 to 17.1 deg, which is the fixed Cf of attempt 1 again.

Left: a capacitance that follows Rf within a segment needs its own law (for example capacitors split
over switches with staggered gate levels, which the shared gate nodes do not give), or one of the
other ways: damping IN without thermal noise, or IN's capacitance setting the dominant pole with the
compensation following the ramp. The rows phase_margin_bvd (missed) and bandwidth_bvd stay in the
configuration.
