* lz_bias: start-up with VDD ramping 0 -> vdd in 10 us (schematic)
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
save i(va1) i(va2) i(va3) i(va4) i(va5) i(vdd) vdd
tran 20n 40u uic
let tset_max = 0
foreach k 1 2 3 4 5
  let ik = -1e6*i(va$k)
  meas tran ifin find ik at=40u
  let lo = 0.98*ifin
  let hi = 1.02*ifin
* a sink that never reaches 98 % keeps tlo = 1 s (fails); one that never passes 102 % keeps thi = 0
  let tlo = 1
  let thi = 0
  meas tran tlo when ik=lo cross=last
  meas tran thi when ik=hi cross=last
  if thi > tlo
    let tk = thi
  else
    let tk = tlo
  end
  let tkus = 1e6*tk
  echo "sink$k: i_final_uA = $&ifin  t_settle_us = $&tkus"
  if tk > tset_max
    let tset_max = tk
  end
end
let itot_uA = -1e6*i(vdd)
meas tran itot find itot_uA at=40u
let tset_us = 1e6*tset_max
echo "settle_us = $&tset_us"
echo "itot_uA = $&itot"
.endc
.end
