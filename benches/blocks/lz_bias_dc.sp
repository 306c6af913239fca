* lz_bias: sink currents against supply, and sink compliance (schematic)
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include lz_bias.spice
.temp 27
.param vdd=1.2
vdd vdd 0 {vdd}
vss vss 0 0
* x1: supply current = the block's total (the stand-ins return the sinks' current)
* x1: every sink into a consumer's diode-connected PMOS (stand-in), through 0 V ammeters
x1 vdd vss o1 o2 o3 o4 o5 lz_bias
va1 o1 d1 0
va2 o2 d2 0
va3 o3 d3 0
va4 o4 d4 0
va5 o5 d5 0
xd1 d1 d1 vdd vdd sg13_lv_pmos w=2u l=1u
xd2 d2 d2 vdd vdd sg13_lv_pmos w=2u l=1u
xd3 d3 d3 vdd vdd sg13_lv_pmos w=2u l=1u
xd4 d4 d4 vdd vdd sg13_lv_pmos w=2u l=1u
xd5 d5 d5 vdd vdd sg13_lv_pmos w=2u l=1u
* x2: IB_IN forced by vc (compliance sweep), the other sinks held at 0.8 V
vdd2 vdd2 0 {vdd}
x2 vdd2 vss c1 c2 c2 c2 c2 lz_bias
vc c1 vss 0.8
vc2 c2 vss 0.8
.control
set num_threads=1
foreach v 1.08 1.2 1.32
  alterparam vdd=$v
  reset
  op
  echo "vdd = $v"
  let iin = -1e6*i(va1)
  let iv1 = -1e6*i(va2)
  let iv2 = -1e6*i(va3)
  let ibuf = -1e6*i(va4)
  let irep = -1e6*i(va5)
  let itot = -1e6*i(vdd)
  let vib = v(d1)
  print iin iv1 iv2 ibuf irep itot vib
  let vmax = $v - 0.15
  dc vc 0.35 $&vmax 0.01
  let ic = -1e6*i(vc)
  let icmin = vecmin(ic)
  let icmax = vecmax(ic)
  let spread_pct = 100*(icmax-icmin)/mean(ic)
  print icmin icmax spread_pct
end
.endc
.end
