* lz_input: DC levels and saturation margin of every current source, cascode and input device, fed by the real lz_bias (schematic)
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include lz_input.spice
.include lz_bias.spice
.temp 27
.param vdd=1.2
vdd vdd 0 {vdd}
* lz_input's own supply current through vddi
vddi vdd vddin 0
vss vss 0 0
xb vdd vss ib o2 o3 o4 o5 lz_bias
vo2 o2 vss 0.8
vo3 o3 vss 0.8
vo4 o4 vss 0.8
vo5 o5 vss 0.8
xin vddin vss in out1 ref1 vcmr ib gs lz_input
vgs gs vss 0
esv sv vss out1 ref1 1000
rsv sv in 1g
cin in vss 1p
rt in t 1.2k
ct t vss 1n
cl out1 vss 0.3p
.nodeset v(in)=0.35 v(out1)=0.4 v(ref1)=0.4 v(vcmr)=0.35 v(xin.rep)=0.4 v(ib)=0.7 v(xin.pg)=0.7
.control
set num_threads=1
op
let vcm = v(in)
let vout1 = v(out1)
let vref1 = v(ref1)
let vcmr = v(vcmr)
let vna = v(xin.na)
let vpa = v(xin.pa)
let vib = v(ib)
let iin_mA = 1000*i(vddi)
let istage_mA = 1000*@n.xin.xmp.nsg13_lv_pmos[ids]
let iml_uA = 1e6*@n.xin.xml.nsg13_lv_nmos[ids]
echo "vcm = $&vcm  vout1 = $&vout1  vref1 = $&vref1  vcmr = $&vcmr  vna = $&vna  vpa = $&vpa  vib = $&vib"
echo "iin_mA = $&iin_mA  istage_mA = $&istage_mA  iml_uA = $&iml_uA"
let m_mn = v(xin.na) - abs(@n.xin.xmn.nsg13_lv_nmos[vdss])
let m_mnc = v(out1) - v(xin.na) - abs(@n.xin.xmnc.nsg13_lv_nmos[vdss])
let m_ml = v(out1) - abs(@n.xin.xml.nsg13_lv_nmos[vdss])
let m_mns = v(xin.sd) - abs(@n.xin.xmns.nsg13_lv_nmos[vdss])
let m_mb2 = v(xin.vbpg) - abs(@n.xin.xmb2.nsg13_lv_nmos[vdss])
let m_mp = v(vddin) - v(xin.pa) - abs(@n.xin.xmp.nsg13_lv_pmos[vdss])
let m_mpc = v(xin.pa) - v(out1) - abs(@n.xin.xmpc.nsg13_lv_pmos[vdss])
let m_mpr = v(vddin) - v(xin.par) - abs(@n.xin.xmpr.nsg13_lv_pmos[vdss])
let m_mpcr = v(xin.par) - v(xin.rep) - abs(@n.xin.xmpcr.nsg13_lv_pmos[vdss])
let m_mpm = v(vddin) - v(ib) - abs(@n.xin.xmpm.nsg13_lv_pmos[vdss])
let m_mb1 = v(vddin) - v(xin.vbng) - abs(@n.xin.xmb1.nsg13_lv_pmos[vdss])
let m_mprf = v(vddin) - v(xin.prf) - abs(@n.xin.xmprf.nsg13_lv_pmos[vdss])
let m_mprfc = v(xin.prf) - v(xin.repl) - abs(@n.xin.xmprfc.nsg13_lv_pmos[vdss])
let m_mpl = v(vddin) - v(xin.pl) - abs(@n.xin.xmpl.nsg13_lv_pmos[vdss])
let m_mplc = v(xin.pl) - v(xin.vglb) - abs(@n.xin.xmplc.nsg13_lv_pmos[vdss])
let m_mpb2 = v(vddin) - v(xin.vbd) - abs(@n.xin.xmpb2.nsg13_lv_pmos[vdss])
let mm = m_mn
let mm = mm + (m_mnc - mm)*(m_mnc lt mm)
let mm = mm + (m_ml - mm)*(m_ml lt mm)
let mm = mm + (m_mns - mm)*(m_mns lt mm)
let mm = mm + (m_mb2 - mm)*(m_mb2 lt mm)
let mm = mm + (m_mp - mm)*(m_mp lt mm)
let mm = mm + (m_mpc - mm)*(m_mpc lt mm)
let mm = mm + (m_mpr - mm)*(m_mpr lt mm)
let mm = mm + (m_mpcr - mm)*(m_mpcr lt mm)
let mm = mm + (m_mpm - mm)*(m_mpm lt mm)
let mm = mm + (m_mb1 - mm)*(m_mb1 lt mm)
let mm = mm + (m_mprf - mm)*(m_mprf lt mm)
let mm = mm + (m_mprfc - mm)*(m_mprfc lt mm)
let mm = mm + (m_mpl - mm)*(m_mpl lt mm)
let mm = mm + (m_mplc - mm)*(m_mplc lt mm)
let mm = mm + (m_mpb2 - mm)*(m_mpb2 lt mm)
echo "margin_mn = $&m_mn  margin_mnc = $&m_mnc  margin_ml = $&m_ml  margin_mns = $&m_mns"
echo "margin_mb2 = $&m_mb2  margin_mp = $&m_mp  margin_mpc = $&m_mpc  margin_mpr = $&m_mpr"
echo "margin_mpcr = $&m_mpcr  margin_mpm = $&m_mpm  margin_mb1 = $&m_mb1  margin_mprf = $&m_mprf"
echo "margin_mprfc = $&m_mprfc  margin_mpl = $&m_mpl  margin_mplc = $&m_mplc  margin_mpb2 = $&m_mpb2"
echo "margin_min = $&mm"
.endc
.end
