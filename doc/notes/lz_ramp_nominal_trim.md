# lz_ramp: at nominal ITRIM the window ran 7 % short at tt

Found in: the echo transient at tt (tgc, whole run of the second pass, sch+ext): ripple_db 3.36 dB at
ITRIM = 1 uA against 3 dB, 1.07 dB trimmed. The span bench's trims were 0.932 uA at tt, 0.933 at
ss_cold, 1.245 at ss_hot and 1.033 at ff_hot (100 us window): at 1 uA every sink ran 7 % fast at tt.

Cause: the ITRIM diode MI0 of 24 units was chosen to keep ss_hot under a 1.25 uA bound
(lz_ramp_trim_range.md); it put the typical trim at 0.93 uA instead of 1.0.

Fix: MI0 is 25 units (`mirror_n 25` in layout/lz_core.tcl). Trims of the core alone (core bench,
`signoff sim signoff/luzia_core.toml core`, extracted), 100 us window:

| diode units | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| 25 | 0.969 | 0.943 | 1.303 | 1.104 |
| 26 | 1.005 | 0.978 | 1.352 | 1.145 |

26 units puts tt nearest 1.0 uA but ss_hot at 1.352 uA, past the 1.35 uA margin to the pin's
1.4 uA; 25 units keeps every corner inside 0.8 to 1.35 uA. The 50 us window trimmed 1 to 2 % higher
than the 100 us one in the span bench, so ss_hot's 50 us trim is near 1.32 uA (not run).

With 25 units, the echo transient at tt (`signoff sim signoff/luzia.toml tgc --corner tt`, sch+ext,
20 minutes): ripple_db 2.22 dB at nominal ITRIM (function_typical met), trimmed_ripple_db 1.05 dB,
gain error 1.88 dB nominal and 0.55 dB trimmed, trim 0.969 uA, 1.58 mW. `signoff run
signoff/luzia_core.toml`: DRC 0, LVS match (329 devices), span_100 39.92 to 40.26 dB over the four
corners, the layout fault caught: SIGNOFF PASS, 0.201 mm2.
