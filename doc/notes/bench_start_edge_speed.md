# The span bench printed a span of 0 dB for one mismatch sample

Found in: signoff sim span at tt, mismatch sample 3 (schematic, second pass of the core):
`span100_db = 0`, `gend100_pct = 11187`. The trimmed transient had stopped at 5.0006 us
("timestep too small ... trouble with node speed"), the window's end points were never measured,
and the end's hold took the start's voltages again.

Cause: two faults. The START edge couples through the switches' gates into SPEED, which the
fixture drove through 1 kOhm onto femtofarads: a node of picoseconds. And the bench went on after a
transient that stopped short, since a failed measure leaves the old value in place.

Fix: the fixture puts 1 pF of pin and wiring on START and SPEED (1 ns with the 1 kOhm), and
`benches/lib/tranok.ctl` checks that each transient reached its stop time: span, noise, loop,
hd3, headroom and the core bench print no figure from a transient that stopped short.
