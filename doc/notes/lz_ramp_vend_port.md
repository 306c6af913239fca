# lz_ramp, lz_replica: the VEND port needs the symbols and lz_core to follow

Found in: a merge of these cells with main (scratch copy, make netlists): lz_ramp's netlist lost its VEND
pin and the netlist check stopped on "net VEND touches one pin only"; lz_core.sch did not wire VEND.

Cause: main now holds xschem/lz_ramp.sym, lz_replica.sym and lz_core.sch, drawn for the first cut's pins;
xschem takes a cell's .subckt pin list from its symbol.

Fix (for the merge, not files of these cells): a VEND pin at the end of lz_replica.sym (out) and
lz_ramp.sym (in), and lz_core.sch wiring VEND from xrep to xramp; the channel SPICE passes vend to xrep and
xramp (pin order: lz_replica ... VPRED VEND, lz_ramp ... VD VEND). With those the merge netlists and checks
clean, and the hd3 and span benches run.
