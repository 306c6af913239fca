* lz_vga: levels, current and gain against the degeneration control VPRED - VD, loaded by a second lz_vga
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2 vcm=0.36 vpred=0.63
.include lz_vga.spice
.option method=gear reltol=1e-4
VDD vdd 0 {vdd}
VA1 vdd vdd1 0
VSS vss 0 0
VCM cm 0 {vcm}
VIP inp cm dc 0 ac 0.5
VIN inn cm dc 0 ac -0.5
VPR vpred 0 {vpred}
VVD vd 0 {vpred}
* BIAS: lz_bias sinks 5 uA from each IB
IB1 ib1 0 5u
IB2 ib2 0 5u
X1 vdd1 vss inp inn o1p o1n vd vpred ib1 vdd lz_vga
X2 vdd vss o1p o1n o2p o2n vd vpred ib2 vdd lz_vga
.control
set num_threads=1
op
let idd_ua = abs(i(VA1))*1e6
let headroom_v = v(vdd) - v(x1.sa)
let tail_margin_mv = (@n.x1.xmta.nsg13_lv_pmos[vds] - @n.x1.xmta.nsg13_lv_pmos[vdss])*1e3
let conv_margin_mv = (@n.x1.xmt.nsg13_lv_nmos[vds] - @n.x1.xmt.nsg13_lv_nmos[vdss])*1e3
print idd_ua v(x1.sa) v(o1p) v(o1n) headroom_v tail_margin_mv conv_margin_mv
echo "dV gain_1MHz f3db_Hz"
foreach dv 0 0.025 0.05 0.075 0.1 0.125 0.15 0.175 0.2 0.225
  let vdn = @VPR[dc] - $dv
  alter VVD dc = $&vdn
  ac dec 20 1e5 2e9
  let g = abs(v(o1p)-v(o1n))
  meas ac gain find g at=1e6
  let gt = gain/sqrt(2)
  let f3db = 0
  meas ac f3db when g=gt fall=last
  echo "ROW $dv $&gain $&f3db"
  let end_margin_mv = (@n.x1.xmt.nsg13_lv_nmos[vds] - @n.x1.xmt.nsg13_lv_nmos[vdss])*1e3
end
print end_margin_mv
.endc
.end
