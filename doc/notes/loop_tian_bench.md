# loop_study: bench faults met while building the loop-gain measurement

Met in: loop_study and lz_buffer_ol (tt).

1. The operating point failed silently: the node between each bootstrap cap and its ramp cap had no DC
   path (singular matrix, gmin stepping failed), ngspice fell back to a transient op and the 1 F servo
   cap held INN at its start value, so OUT read 0.474 V. Cause: floating cap-cap node. Fix: 1 GOhm from
   each such node to ground (the ramp sink gives that path in the channel).
2. Tian's loop gain needs both AC runs on the same frequency grid; with 20 and 40 points per decade the
   combined vector was garbage (UGF 1.6 MHz, PM -150 deg). Fix: the same sweep in both runs.
3. In ngspice control loops, vectors live in the plot that was current when they were made; plot-qualified
   names built from a variable need braces: {$pa}.v(out). Loop variables are kept in one plot made with
   `setplot new` and the sweep returns to it after each analysis.
