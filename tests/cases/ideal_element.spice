* test input for tools/check_netlist.tcl: an ideal resistor is not a kit device
.subckt lz_ideal VDD VSS IN OUT
XM1 OUT IN VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1 m=1
R1 VDD OUT 10k
.ends
