* lz_input: stage current against supply, and start-up / idle current from a transient (schematic)
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include lz_input.spice
.include lz_bias.spice
.temp 27
.param vdd=1.2
.option method=gear reltol=1e-4
vss vss 0 0
* ---- x1: supply sweep at the operating point
vdd1 vdd1 0 {vdd}
x1 vdd1 vss in1 out11 ref11 vcmr1 ib1 vss lz_input
iib1 ib1 vss 5u
esv1 sv1 vss out11 ref11 1000
rsv1 sv1 in1 1g
cin1 in1 vss 1p
rt1 in1 t1 1.2k
ct1 t1 vss 1n
cl1 out11 vss 0.3p
* ---- x2: start-up with the real lz_bias
vdd2 vdd2 0 pwl(0 0 10u {vdd})
xb2 vdd2 vss ib2 o2 o3 o4 o5 lz_bias
vo2 o2 vss 0.8
vo3 o3 vss 0.8
vo4 o4 vss 0.8
vo5 o5 vss 0.8
x2 vdd2 vss in2 out12 ref12 vcmr2 ib2 vss lz_input
esv2 sv2 vss out12 ref12 1000
rsv2 sv2 in2 1meg
cin2 in2 vss 1p
rt2 in2 t2 1.2k
ct2 t2 vss 1n
cl2 out12 vss 0.3p
.nodeset v(in1)=0.35 v(out11)=0.4 v(ref11)=0.4 v(vcmr1)=0.35 v(x1.rep)=0.4 v(ib1)=0.7 v(x1.pg)=0.7
.control
set num_threads=1
foreach v 1.08 1.2 1.32
  alterparam vdd=$v
  reset
  op
  let istage_mA = 1000*@n.x1.xmp.nsg13_lv_pmos[ids]
  let itotal_mA = -1000*i(vdd1)
  let vcm = v(in1)
  let vref1 = v(ref11)
  let vib = v(ib1)
  echo "vdd = $v: istage_mA = $&istage_mA itotal_mA = $&itotal_mA vcm = $&vcm vref1 = $&vref1 vib = $&vib"
end
alterparam vdd=1.2
reset
save i(vdd2) v(in2) v(out12) v(ref12) v(ib2) v(x2.pg) @n.x2.xmp.nsg13_lv_pmos[ids]
tran 100n 400u uic
* vdd2 feeds lz_input and lz_bias's core; the IB_IN sink returns lz_input's IB current, the 0.8 V sinks draw from their own sources
let ist = 1000*@n.x2.xmp.nsg13_lv_pmos[ids]
meas tran istage_end_mA avg ist from=380u to=400u
let ivdd2 = -1000*i(vdd2)
meas tran ivdd2_mA avg ivdd2 from=380u to=400u
meas tran vcm_end find v(in2) at=400u
meas tran ref1_end find v(ref12) at=400u
meas tran out1_end find v(out12) at=400u
let lo = 0.98*istage_end_mA
let hi = 1.02*istage_end_mA
let tlo = 1
let thi = 0
meas tran tlo when ist=lo cross=last
meas tran thi when ist=hi cross=last
if thi > tlo
  let tset_us = 1e6*thi
else
  let tset_us = 1e6*tlo
end
echo "tran: istage_end_mA = $&istage_end_mA settle_2pct_us = $&tset_us vcm = $&vcm_end ref1 = $&ref1_end out1 = $&out1_end"
echo "tran: vdd2 current, lz_input + lz_bias core (mA) = $&ivdd2_mA"
.endc
.end
