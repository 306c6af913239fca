* lz_input: HD2 and HD3 of the stage at 3 MHz, 20 mVpp at IN, GS high (ramp start), fed by the real lz_bias (schematic)
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include lz_input.spice
.include lz_bias.spice
.temp 27
.param vdd=1.2 vgs=1.0
vdd vdd 0 {vdd}
vss vss 0 0
xb vdd vss ib o2 o3 o4 o5 lz_bias
vo2 o2 vss 0.8
vo3 o3 vss 0.8
vo4 o4 vss 0.8
vo5 o5 vss 0.8
xin vdd vss in out1 ref1 vcmr ib gs lz_input
vgs gs vss {vgs}
esv sv vss out1 ref1 1000
rsv sv in 1g
cin in vss 1p
rt in t 1.2k
ct t u 1n
vsig u vss dc 0 sin(0 10.5m 3e6 0)
cl out1 vss 0.3p
.nodeset v(in)=0.35 v(out1)=0.4 v(ref1)=0.4 v(vcmr)=0.35 v(xin.rep)=0.4 v(ib)=0.7 v(xin.pg)=0.7
.option method=gear reltol=1e-5
.control
set num_threads=1
set f0 = 3e6
set npp = 200
set ia = 10.5e-3
foreach pass 1 2
  alter @vsig[sin] = [ 0 $ia $f0 0 ]
  let per = 1/$f0
  let dt = per/$npp
  let t0 = 4e-6
  let t1 = t0 + 10*per
  tran $&dt $&t1 $&t0 $&dt
  linearize v(out1) v(in)
  let npts = 10*$npp
  let tt = time[0,npts-1]
  let tt = tt - tt[0]
  let w = 2*pi*$f0
  let vi = v(in)[0,npts-1]
  let ci = 2*mean(vi*cos(w*tt))
  let si = 2*mean(vi*sin(w*tt))
  let ai1 = sqrt(ci*ci + si*si)
  let vo = v(out1)[0,npts-1]
  let c1 = 2*mean(vo*cos(w*tt))
  let s1 = 2*mean(vo*sin(w*tt))
  let c2 = 2*mean(vo*cos(2*w*tt))
  let s2 = 2*mean(vo*sin(2*w*tt))
  let c3 = 2*mean(vo*cos(3*w*tt))
  let s3 = 2*mean(vo*sin(3*w*tt))
  let a1 = sqrt(c1*c1 + s1*s1)
  let a2 = sqrt(c2*c2 + s2*s2)
  let a3 = sqrt(c3*c3 + s3*s3)
  let ianew = $ia*0.010/ai1
  set ia = "$&ianew"
end
let in_mvpp = 2000*ai1
let out1_mvpp = 2000*a1
let gain = a1/ai1
let hd2_dbc = 20*log10(a2/a1)
let hd3_dbc = 20*log10(a3/a1)
echo "in_mvpp = $&in_mvpp  out1_mvpp = $&out1_mvpp  gain = $&gain"
echo "hd2_dbc = $&hd2_dbc"
echo "hd3_dbc = $&hd3_dbc"
.endc
.end
