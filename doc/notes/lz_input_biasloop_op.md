# lz_input: bias-loop bench found a false operating point at ss 0 C, 1.08 V

Cause: benches/biasloop.sp sets IN with an unbounded ideal servo (gain 1000). At ss, 0 C, 1.08 V
Newton failed (gmin and source stepping) and ngspice fell back silently to a transient operating
point with IN at -10 V; the first version still printed a phase margin for that point. At tt 1.08 V
the two copies of the circuit (loop closed / loop opened) settled at different points (IB differed
by 486 mV).

Fix: the servo is a bounded behavioural source (0 .. vdd), the deck gives nodesets for the lz_bias
and lz_input bias nodes, and it fails (quit 1, no pm_deg printed) when the two copies' IB nodes
differ by more than 1 mV or OUT1 - REF1 exceeds 5 mV. All eight corner/supply runs then converge
(schematic, run folder `loop/`).
