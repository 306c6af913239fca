* LUZIA frozen ramp point (control snippet; signoff inlines it where a deck .includes it).
* Before: $vsup (the supply, V); the deck has vstart (a pulse), iitrim, and holds rh1 rh2 rh3 rhd
* (1e15 Ohm while the ramp runs) from the ramp nodes to the sources vh1 vh2 vh3 vhd.
* After: START high, ITRIM at 10 nA (the ramps stop), each hold 100 MOhm. The deck then sets the
* voltages to hold (benches/lib/hold.ctl) and runs its AC or noise analysis.
* ITRIM stays at 10 nA, 1 % of its running value: at 0 the comparators' mirrors, the kick stages
* and VEND's diodes carry no current and have no level of their own (ss_cold found no operating
* point). The sinks' 1 % is carried by the holds and corrected by hold.ctl.
alter @vstart[pulse] = [ $vsup $vsup 0 2n 2n 1 2 ]
alter iitrim dc = 10e-9
alter rh1 = 100e6
alter rh2 = 100e6
alter rh3 = 100e6
alter rhd = 100e6
