* LUZIA frozen ramp point (control snippet; signoff inlines it where a deck .includes it).
* Before: $vsup (the supply, V); the deck has vstart (a pulse), iitrim, and holds rh1 rh2 rh3 rhd
* (1e15 Ohm while the ramp runs) from the ramp nodes to the sources vh1 vh2 vh3 vhd.
* After: START high, ITRIM = 0 (the ramps stop), each hold 100 MOhm. The deck then sets the
* voltages to hold (benches/lib/hold.ctl) and runs its AC or noise analysis.
alter @vstart[pulse] = [ $vsup $vsup 0 2n 2n 1 2 ]
alter iitrim dc = 0
alter rh1 = 100e6
alter rh2 = 100e6
alter rh3 = 100e6
alter rhd = 100e6
