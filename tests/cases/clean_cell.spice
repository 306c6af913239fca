* test input for tools/check_netlist.tcl: every net touches two pins or is a port
.subckt lz_clean VDD VSS IN OUT
XM1 OUT IN VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1 m=1
XR1 VDD OUT VSS rppd w=0.5e-6 l=20e-6 m=1 b=0
XC1 OUT VSS cparasitic C=10f
.ends
