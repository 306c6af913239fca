# The planted Miller-cap fault was not caught on the second pass

Found in: a sign-off run of a trimmed copy of luzia.toml (replicaloop and biasloop only): the fault
replica_miller_to_vss (CS1's top plate on VSS) moved replica_loop_pm to -4 to 8 deg at tt, ss_hot
and ff_hot, yet signoff reported no catch: at ss_cold the faulty loop's gain never fell through
1 below 1 GHz, the bench stopped with exit 1, and an error is no catch.

Cause: at ss_cold the replica-loop bench's operating point comes from ngspice's transient fallback
(signoff notes it), and with the cap on VSS that state has no crossover to measure.

Fix: the planted slip is now CS1 typed 8 um a side for 26 um (tests/faults/replica_miller_small.patch):
the loop stays measurable and reads 48.9 deg at tt and 38.3 deg at ss_cold (scratch runs of the
patched copy, then the whole run's faults check: caught).
