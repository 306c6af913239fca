* LUZIA frozen ramp point (control snippet; signoff inlines it where a deck .includes it).
* Before: $vsup (the supply, V); the deck has vstart (a pulse), iitrim at its trim, and holds rh1
* rh2 rh3 rhd (1e15 Ohm while the ramp runs) from the ramp nodes to the sources vh1 vh2 vh3 vhd.
* After: START high, each hold 100 kOhm. The deck then sets the voltages to hold (benches/lib/hold.ctl)
* and runs its AC or noise analysis.
* ITRIM keeps its trimmed value, so every bias of the ramp generator sits where it runs: at ITRIM = 0
* the comparators' mirrors, the kick stages and VEND had no level and ss_cold found no operating
* point. The holds carry the running sinks (tens of nA, a few mV through 100 kOhm, corrected by
* hold.ctl); 100 kOhm is 13 times the ramp cap's impedance at 3 MHz. With 1 MOhm, a gate a few mV
* above its comparator's DC threshold (VG1 at tt's 25 % point) was pulled by its own sink switch
* (80 nA, 80 mV) and could not be held.
alter @vstart[pulse] = [ $vsup $vsup 0 2n 2n 1 2 ]
alter rh1 = 1e5
alter rh2 = 1e5
alter rh3 = 1e5
alter rhd = 1e5
