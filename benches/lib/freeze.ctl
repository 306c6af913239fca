* LUZIA frozen ramp point (control snippet; signoff inlines it where a deck .includes it).
* Before: $vsup (the supply, V); the deck has vstart (a pulse), iitrim at its trim, and holds rh1
* rh2 rh3 rhd (1e15 Ohm while the ramp runs), each in series with 1 kH (lh1 lh2 lh3 lhd) to the
* sources vh1 vh2 vh3 vhd. After: START high, each hold 1 mOhm and its inductor. The deck then sets
* the voltages to hold (benches/lib/hold.ctl) and runs its AC or noise analysis.
* ITRIM keeps its trimmed value, so every bias of the ramp generator sits where it runs: at ITRIM = 0
* the comparators' mirrors, the kick stages and VEND had no level and ss_cold found no operating
* point. The holds carry the running sinks (tens of nA). Through resistive holds (1 MOhm, then
* 100 kOhm) each point needed its holds corrected over two to seven operating points, and a gate a
* few mV above its comparator's threshold was pulled by its own sink switch.
alter @vstart[pulse] = [ $vsup $vsup 0 2n 2n 1 2 ]
alter rh1 = 1e-3
alter rh2 = 1e-3
alter rh3 = 1e-3
alter rhd = 1e-3
