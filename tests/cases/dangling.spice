* test input for tools/check_netlist.tcl: M2's gate sits on a net nothing else touches
.subckt lz_dangling VDD VSS IN OUT
XM1 OUT IN VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1 m=1
XM2 OUT net1 VDD VDD sg13_lv_pmos w=4u l=0.5u ng=1 m=1
.ends
