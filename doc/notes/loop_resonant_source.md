# Main loop with a resonant element: phase margin far below 50 deg (open)

Found in: the loop bench's resonant-element pass (now benches/loopbvd.sp), schematic, tt.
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

Not done: a feedback capacitance that follows the network (Rf Cf held near 25 ns at every point,
a capacitor per branch behind a triode switch on that branch's gate) needs about 50 pF at the
start; its area and its loss at 3 MHz (-0.87 dB, taken into R_END's sizing) are not yet spent.
The rows phase_margin_bvd (missed) and bandwidth_bvd stay in the configuration.
