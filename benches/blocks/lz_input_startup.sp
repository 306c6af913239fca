* lz_input: start-up with the real lz_bias, VDD ramping 0 -> vdd in 10 us; which node settles last (schematic)
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include lz_input.spice
.include lz_bias.spice
.temp 27
.param vdd=1.2
.option method=gear reltol=1e-4
vss vss 0 0
vdd vdd 0 pwl(0 0 10u {vdd})
xb vdd vss ib o2 o3 o4 o5 lz_bias
vo2 o2 vss 0.8
vo3 o3 vss 0.8
vo4 o4 vss 0.8
vo5 o5 vss 0.8
x1 vdd vss in out1 ref1 vcmr ib vss lz_input
esv sv vss out1 ref1 1000
rsv sv in 1meg
cin in vss 1p
rt in t 1.2k
ct t vss 1n
cl out1 vss 0.3p
.control
set num_threads=1
save i(vdd) v(in) v(out1) v(ref1) v(vcmr) v(ib) v(x1.pg) v(x1.vbnc) v(x1.vbpc) v(x1.gl) v(x1.t) vdd
tran 100n 200u uic
let ivdd = -1e3*i(vdd)
meas tran ipk_mA max ivdd from=0 to=100u
meas tran ifin_mA avg ivdd from=180u to=200u
let bad = abs(ivdd - ifin_mA) gt 0.01*ifin_mA
let ts = vecmax(bad*time)
let tl = ts
let ts_us = 1e6*ts
echo "supply current: final_mA = $&ifin_mA  peak_mA = $&ipk_mA  last_out_us = $&ts_us"
* IN and IB are watched; the internal nodes are listed to show which is slowest
foreach nd in ib x1.pg x1.vbnc x1.vbpc x1.gl ref1 vcmr out1
  meas tran nfin avg v($nd) from=180u to=200u
  let bad = abs(v($nd) - nfin) gt 5e-3
  let ts = vecmax(bad*time)
  let ts_us = 1e6*ts
  echo "$nd: final_V = $&nfin  last_out_us = $&ts_us"
end
meas tran infin avg v(in) from=180u to=200u
let bad = abs(v(in) - infin) gt 5e-3
let ts = vecmax(bad*time)
let tl = tl + (ts - tl)*(ts gt tl)
meas tran ibfin avg v(ib) from=180u to=200u
let bad = abs(v(ib) - ibfin) gt 5e-3
let ts = vecmax(bad*time)
let tl = tl + (ts - tl)*(ts gt tl)
meas tran vfin find v(vdd) at=200u
let hv = vfin/2
meas tran trel when v(x1.t)=hv rise=1
let trel_us = 1e6*trel
echo "t_release_us = $&trel_us"
let settle_us = 1e6*tl
echo "settle_us = $&settle_us"
.endc
.end
