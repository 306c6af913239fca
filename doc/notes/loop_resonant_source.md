# Main loop with a resonant element: phase margin 20 deg against 50 (open)

Found in: signoff sim loop at tt (schematic), second pass of each frozen point with a
Butterworth-Van Dyke element in place of the plan's 1.2 kOhm (issue 4, case 1): series branch
1.2 kOhm, 127 uH, 22.1 fF (3 MHz, Q = 2), 1 pF across. With the low-noise VGA chain the margin reads
86.7 deg at the ramp's start, falling to 51.8 deg at 37.5 % and 20.1 deg near the end; the
crossover rises from 10 to 25 MHz (resistive source) to 18 to 25 MHz. The resistive source reads
86.9 to 100 deg in the same run.

Cause: above resonance the element's series branch turns inductive and open, so IN sees only the
capacitances (about 4 pF with the input devices and the wiring). beta = Zs/(Zs + Rf) then carries
up to -90 deg of its own at the crossover and its magnitude rises; at high Rf the loop loses the
margin the resistive source shows.

Fix: not done. A fixed feedback capacitor across the network helps only near the end (its zero
1/(2 pi Rf Cf) moves 100 x along the ramp); a damping branch at IN (R in series with C to VSS)
keeps Zs resistive above ~10 MHz but adds 0.6 to 0.8 pA/rtHz at 3 MHz against a 0.4 pA margin at
ss 85 C. The rows phase_margin_bvd (missed) and bandwidth_bvd (met) stay in the configuration.
