* lz_bias: saturation margin of every current source, cascode and sink, and the sink currents (schematic)
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include lz_bias.spice
.temp 27
.param vdd=1.2
.option method=gear reltol=1e-4
vdd vdd 0 pwl(0 0 10u {vdd})
vss vss 0 0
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
.control
set num_threads=1
tran 50n 40u uic
* DEVICES
set nd = ( m2 m2c m5 m5c m10 m11 m12 m13 m14 m20 m21 m22 m23 m24 )
set pd = ( m3 m3c m4 m4c )
let worst = 10
foreach d $nd
  let m = @n.x1.x{$d}.nsg13_lv_nmos[vds] - @n.x1.x{$d}.nsg13_lv_nmos[vdss]
  let mmv = m*1e3
  echo "margin_{$d}_mv = $&mmv"
  let worst = worst + (m - worst)*(m lt worst)
end
foreach d $pd
  let m = @n.x1.x{$d}.nsg13_lv_pmos[vds] - @n.x1.x{$d}.nsg13_lv_pmos[vdss]
  let mmv = m*1e3
  echo "margin_{$d}_mv = $&mmv"
  let worst = worst + (m - worst)*(m lt worst)
end
let worst_mv = worst*1e3
echo "smallest_margin_mv = $&worst_mv"
* SINKS
let n = length(time)
foreach k 1 2 3 4 5
  let ik = -1e6*i(va$k)[n-1]
  echo "i_sink{$k}_ua = $&ik"
end
let vvn = v(x1.vn)[n-1]
let vvnc = v(x1.vnc)[n-1]
let vvp = v(x1.vp)[n-1]
let vvpc = v(x1.vpc)[n-1]
echo "vn_v = $&vvn"
echo "vnc_v = $&vvnc"
echo "vp_v = $&vvp"
echo "vpc_v = $&vvpc"
.endc
.end
