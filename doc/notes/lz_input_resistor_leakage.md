# lz_input: gate current of NMOS pseudo-resistors moved ML and VCMR at 85 C

Cause: an NMOS resistor with its gate at VDD passes its gate current out through its own channel;
the node it feeds shifts by ~I_gate x R / 2, which grows as L squared. Prototype runs (`p1/b10`,
`p1/b11`, ideal and real IB): ML's gate resistor at L = 60 um raised ML's current at ff 85 C from
76 uA (L = 20 um) to 104 uA (A_in 11.3, below 12); the VCMR filter at L = 28 / 40 um put VCMR 4.3 / 8.7 mV above
VCM at ff 85 C.

Fix: RL and RFV are rhigh (no gate): ML's current 71 uA at ff_hot, VCMR - VCM < 0.01 mV, and en at
tt 1.33 nV/rtHz. RF, the REF1 filter, is an NMOS of L = 20 um
(the first cut had 80 um): REF1 - REPL 1 mV at ff_hot.

Also met: a long NMOS resistor (0.15u x 100u, gate at VDD) from XG to OUT1 raised alpha from 0.85
to 0.90 and en from 1.33 to 1.39 nV/rtHz at tt (lz_input_ac.sp): OUT1's swing reaches PG through the
device's channel charge at 3 MHz. XG is held instead by MXB, a 1u x 1u NMOS with its gate on its
source (leakage only, ~0.03 to 1 GOhm), and set to OUT1 during start-up by SXP/SXN.
