* lz_ramp_law: gain law, trim, span, tails, leakage and frozen-point holds of lz_replica + lz_ramp + lz_fbnet (schematic)
* Run folder: the netlists lz_replica.spice, lz_ramp.spice, lz_fbnet.spice, .spiceinit, and corner.inc with the
* corner's .lib lines (mos, res, cap), .temp and .param vdd= vcm= (tt: mos_tt res_typ cap_typ, 27 C, vdd=1.2
* vcm=0.322).  ngspice -b lz_ramp_law.sp  (about 2 minutes a corner)
* IN held at VCM, OUT at VCM + 5 mV (DC probe: R(t) = 5 mV / I(IN)) with 1 V AC for |Z| at 3 MHz, lz_ramp's OUT pin
* on the same source (bootstrap in place); VCMR = VCM; IB 5 uA; ITRIM through 10 MOhm || 0.2 pF; START through
* 1 kOhm, rising at 5 us; 0.7 pF on VD stands for the VGAs' MD gates and the VD wire.
* For each window (100 us SPEED low, 50 us SPEED high): the trim at the corner (the latest gate reaches VEND at the
* window's end), the trimmed ramp and the law's error over the middle 90 % against the absolute line 0.5k -> 50k
* (err_max/err_min) and against the line scaled by the corner's R_END (erel_max/erel_min); frozen points at 0, 25,
* 50, 75 and 100 % (ITRIM = 0, START high, each node held through 100 MOhm and the hold corrected six times, as the sign-off snippet): the
* hold error, the leakage into each node other than its own stopped sink and that sink's residual current, both in
* % of the node's running sink current, and |Z| at 3 MHz; span (100 % over 0 %), and the branches' share at the end
* (tails, % of 1/R_END, from |Z| with the gates held at 0 V); running sinks taken as ITRIM/24 times 2, 1, 2/3 and
* 1/4 unit for VG1, VG2, VG3 and VD (doubled with SPEED high). The sink stacks' top and middle node where each gate
* crosses VEND, and VD at and after the window's end; VG3 against VEND at the window's end and
* VG3's crossing of VEND against the window's end (the end point on branch 3's slow kick).
.include corner.inc
.include lz_replica.spice
.include lz_ramp.spice
.include lz_fbnet.spice
.option method=gear reltol=1e-4
* FIXTURE (ideal sources, bench only)
vvdd vdd 0 {vdd}
vcm vcmr 0 {vcm}
iib ib 0 5u
* lz_bias wire
cib ib 0 15f
iitrim 0 itrim dc 1u
rtr itrim 0 10meg
ctr itrim 0 0.2p
vstart stin 0 pulse(0 {vdd} 5u 2n 2n 1 2)
rst stin start 1k
vspeed speed 0 dc 0
vin in 0 {vcm} ac 0
vout out 0 {vcm+0.005} ac 1
* MD gates of both VGAs and the VD wire
cvd vd 0 0.7p
XR vdd 0 vcmr ib v0 vpre1 vpre2 vpre3 vpred vend lz_replica
XA vdd 0 start speed itrim v0 vpre1 vpre2 vpre3 vpred out vg1 vg2 vg3 vd vend lz_ramp
XF in out vg1 vg2 vg3 0 lz_fbnet
* frozen-point holds: open while the ramp runs, 100 MOhm when frozen
rh1 vg1 hv1 1e15
rh2 vg2 hv2 1e15
rh3 vg3 hv3 1e15
rhd vd hvd 1e15
vh1 hv1 0 0
vh2 hv2 0 0
vh3 hv3 0 0
vhd hvd 0 0
.save v(vg1) v(vg2) v(vg3) v(vd) v(vend) v(v0) i(vin) v(itrim) v(xa.s1) v(xa.1a0_1) v(xa.s2) v(xa.2a0_1) v(xa.s3) v(xa.3a0_1) v(xa.sD) v(xa.Da0_1)
.control
set num_threads=1
optran 1 1 1 1u 200u 0
let vs = @vvdd[dc]
set vsup = $&vs
set tstart = 5e-6
* WINDOW 100 us (SPEED low)
set tw = 100e-6
alter vspeed dc = 0
alter @vstart[pulse] = [ 0 $vsup $tstart 2n 2n 1 2 ]
alter iitrim dc = 1e-6
alter rh1 = 1e15
alter rh2 = 1e15
alter rh3 = 1e15
alter rhd = 1e15
* trim: the ramp alone at ITRIM = 1 uA; ITRIM scaled so that the latest gate reaches VEND at the window's end
let tsim = $tstart + 1.6*$tw
let tmax = $tw/400
tran $&tmax $&tsim
let e1 = v(vg1) - v(vend)
let c1 = -1
meas tran c1 when e1=0 fall=1
let e2 = v(vg2) - v(vend)
let c2 = -1
meas tran c2 when e2=0 fall=1
let e3 = v(vg3) - v(vend)
let c3 = -1
meas tran c3 when e3=0 fall=1
let tlast = c1
let tlast = tlast + (c2 - tlast)*(c2 gt tlast)
let tlast = tlast + (c3 - tlast)*(c3 gt tlast)
meas tran vpin avg v(itrim) from=$tstart to=$&tsim
let itrv = (1e-6 - vpin/10e6)*(tlast - $tstart)/$tw + vpin/10e6
set itr = $&itrv
alter iitrim dc = $itr
* the trimmed ramp to the window's end
let tend = $tstart + $tw
set tend = $&tend
let tstop = $tend + 2e-6
set tstop = $&tstop
let tmax = $tw/500
tran $&tmax $tstop 0 $&tmax
let r = 0.005/i(vin)
let err = 20*log10(r/500) - 40*(time - $tstart)/$tw
let ta = $tstart + 0.05*$tw
let tb = $tstart + 0.95*$tw
meas tran err_max max err from=$&ta to=$&tb
meas tran err_min min err from=$&ta to=$&tb
meas tran vpre find v(vg1) at=4.9e-6
meas tran vendv find v(vend) at=$tend
meas tran v0v find v(v0) at=$tend
let e1 = v(vg1) - v(vend)
meas tran x1 when e1=0 fall=1
meas tran s1top find v(xa.s1) at=x1
meas tran s1mid find v(xa.1a0_1) at=x1
let e2 = v(vg2) - v(vend)
meas tran x2 when e2=0 fall=1
meas tran s2top find v(xa.s2) at=x2
meas tran s2mid find v(xa.2a0_1) at=x2
let e3 = v(vg3) - v(vend)
meas tran x3 when e3=0 fall=1
meas tran s3top find v(xa.s3) at=x3
meas tran s3mid find v(xa.3a0_1) at=x3
meas tran vdend find v(vd) at=$tend
meas tran sdtop find v(xa.sD) at=$tend
meas tran sdmid find v(xa.Da0_1) at=$tend
meas tran vdmin min v(vd) from=$tend to=$tstop
meas tran g3end find v(vg3) at=$tend
let g3_vend_mv = 1e3*(g3end - vendv)
let x3_us = 1e6*(x3 - $tend)
let itrim_ua = $itr*1e6
let vstar = vpre - v0v
echo "WINDOW 100 us"
print itrim_ua err_max err_min vpre v0v vendv vstar
print s1top s1mid s2top s2mid s3top s3mid vdend sdtop sdmid vdmin g3_vend_mv x3_us
wrdata law_100.txt r v(vg1) v(vg2) v(vg3) v(vd) err
set errmax = $&err_max
set errmin = $&err_min
let tp = $tstart + 0*$tw
meas tran a1 find v(vg1) at=$&tp
set h1_0 = $&a1
meas tran a2 find v(vg2) at=$&tp
set h2_0 = $&a2
meas tran a3 find v(vg3) at=$&tp
set h3_0 = $&a3
meas tran ad find v(vd) at=$&tp
set hd_0 = $&ad
* frozen points: ITRIM = 0, START high, each ramp node held through 100 MOhm, the hold corrected six times (as the sign-off snippet)
let tp = $tstart + 0.25*$tw
meas tran a1 find v(vg1) at=$&tp
set h1_25 = $&a1
meas tran a2 find v(vg2) at=$&tp
set h2_25 = $&a2
meas tran a3 find v(vg3) at=$&tp
set h3_25 = $&a3
meas tran ad find v(vd) at=$&tp
set hd_25 = $&ad
* frozen points: ITRIM = 0, START high, each ramp node held through 100 MOhm, the hold corrected six times (as the sign-off snippet)
let tp = $tstart + 0.5*$tw
meas tran a1 find v(vg1) at=$&tp
set h1_50 = $&a1
meas tran a2 find v(vg2) at=$&tp
set h2_50 = $&a2
meas tran a3 find v(vg3) at=$&tp
set h3_50 = $&a3
meas tran ad find v(vd) at=$&tp
set hd_50 = $&ad
* frozen points: ITRIM = 0, START high, each ramp node held through 100 MOhm, the hold corrected six times (as the sign-off snippet)
let tp = $tstart + 0.75*$tw
meas tran a1 find v(vg1) at=$&tp
set h1_75 = $&a1
meas tran a2 find v(vg2) at=$&tp
set h2_75 = $&a2
meas tran a3 find v(vg3) at=$&tp
set h3_75 = $&a3
meas tran ad find v(vd) at=$&tp
set hd_75 = $&ad
* frozen points: ITRIM = 0, START high, each ramp node held through 100 MOhm, the hold corrected six times (as the sign-off snippet)
let tp = $tstart + 1*$tw
meas tran a1 find v(vg1) at=$&tp
set h1_100 = $&a1
meas tran a2 find v(vg2) at=$&tp
set h2_100 = $&a2
meas tran a3 find v(vg3) at=$&tp
set h3_100 = $&a3
meas tran ad find v(vd) at=$&tp
set hd_100 = $&ad
* frozen points: ITRIM = 0, START high, each ramp node held through 100 MOhm, the hold corrected six times (as the sign-off snippet)
alter @vstart[pulse] = [ $vsup $vsup 0 2n 2n 1 2 ]
alter iitrim dc = 0
alter rh1 = 100e6
alter rh2 = 100e6
alter rh3 = 100e6
alter rhd = 100e6
alter vh1 dc = $h1_0
alter vh2 dc = $h2_0
alter vh3 dc = $h3_0
alter vhd dc = $hd_0
foreach pass 1 2 3 4 5 6
  op
  let n1 = @vh1[dc] + $h1_0 - v(vg1)
  let n2 = @vh2[dc] + $h2_0 - v(vg2)
  let n3 = @vh3[dc] + $h3_0 - v(vg3)
  let nd = @vhd[dc] + $hd_0 - v(vd)
  alter vh1 dc = $&n1
  alter vh2 dc = $&n2
  alter vh3 dc = $&n3
  alter vhd dc = $&nd
end
op
let e1 = 1e3*abs(v(vg1) - $h1_0)
let l1 = 100*((@vh1[dc] - v(vg1))/100e6 - @n.xa.xms1.nsg13_lv_nmos[ids])/(2*$itr/24*1)
let k1 = 100*@n.xa.xms1.nsg13_lv_nmos[ids]/(2*$itr/24*1)
let e2 = 1e3*abs(v(vg2) - $h2_0)
let l2 = 100*((@vh2[dc] - v(vg2))/100e6 - @n.xa.xms2.nsg13_lv_nmos[ids])/(1*$itr/24*1)
let k2 = 100*@n.xa.xms2.nsg13_lv_nmos[ids]/(1*$itr/24*1)
let e3 = 1e3*abs(v(vg3) - $h3_0)
let l3 = 100*((@vh3[dc] - v(vg3))/100e6 - @n.xa.xms3.nsg13_lv_nmos[ids])/(0.6667*$itr/24*1)
let k3 = 100*@n.xa.xms3.nsg13_lv_nmos[ids]/(0.6667*$itr/24*1)
let ed = 1e3*abs(v(vd) - $hd_0)
let ld = 100*((@vhd[dc] - v(vd))/100e6 - @n.xa.xmsD.nsg13_lv_nmos[ids])/(0.25*$itr/24*1)
let kd = 100*@n.xa.xmsD.nsg13_lv_nmos[ids]/(0.25*$itr/24*1)
echo "frozen 0 %: hold error mV VG1 $&e1 VG2 $&e2 VG3 $&e3 VD $&ed; leakage into the node in % of its sink VG1 $&l1 VG2 $&l2 VG3 $&l3 VD $&ld; the stopped sink itself VG1 $&k1 VG2 $&k2 VG3 $&k3 VD $&kd"
ac lin 1 3e6 3e6
let z = 1/mag(i(vin))
set z_0 = $&z
echo "frozen 0 %: |Z| $&z Ohm"
alter vh1 dc = $h1_25
alter vh2 dc = $h2_25
alter vh3 dc = $h3_25
alter vhd dc = $hd_25
foreach pass 1 2 3 4 5 6
  op
  let n1 = @vh1[dc] + $h1_25 - v(vg1)
  let n2 = @vh2[dc] + $h2_25 - v(vg2)
  let n3 = @vh3[dc] + $h3_25 - v(vg3)
  let nd = @vhd[dc] + $hd_25 - v(vd)
  alter vh1 dc = $&n1
  alter vh2 dc = $&n2
  alter vh3 dc = $&n3
  alter vhd dc = $&nd
end
op
let e1 = 1e3*abs(v(vg1) - $h1_25)
let l1 = 100*((@vh1[dc] - v(vg1))/100e6 - @n.xa.xms1.nsg13_lv_nmos[ids])/(2*$itr/24*1)
let k1 = 100*@n.xa.xms1.nsg13_lv_nmos[ids]/(2*$itr/24*1)
let e2 = 1e3*abs(v(vg2) - $h2_25)
let l2 = 100*((@vh2[dc] - v(vg2))/100e6 - @n.xa.xms2.nsg13_lv_nmos[ids])/(1*$itr/24*1)
let k2 = 100*@n.xa.xms2.nsg13_lv_nmos[ids]/(1*$itr/24*1)
let e3 = 1e3*abs(v(vg3) - $h3_25)
let l3 = 100*((@vh3[dc] - v(vg3))/100e6 - @n.xa.xms3.nsg13_lv_nmos[ids])/(0.6667*$itr/24*1)
let k3 = 100*@n.xa.xms3.nsg13_lv_nmos[ids]/(0.6667*$itr/24*1)
let ed = 1e3*abs(v(vd) - $hd_25)
let ld = 100*((@vhd[dc] - v(vd))/100e6 - @n.xa.xmsD.nsg13_lv_nmos[ids])/(0.25*$itr/24*1)
let kd = 100*@n.xa.xmsD.nsg13_lv_nmos[ids]/(0.25*$itr/24*1)
echo "frozen 25 %: hold error mV VG1 $&e1 VG2 $&e2 VG3 $&e3 VD $&ed; leakage into the node in % of its sink VG1 $&l1 VG2 $&l2 VG3 $&l3 VD $&ld; the stopped sink itself VG1 $&k1 VG2 $&k2 VG3 $&k3 VD $&kd"
ac lin 1 3e6 3e6
let z = 1/mag(i(vin))
set z_25 = $&z
echo "frozen 25 %: |Z| $&z Ohm"
alter vh1 dc = $h1_50
alter vh2 dc = $h2_50
alter vh3 dc = $h3_50
alter vhd dc = $hd_50
foreach pass 1 2 3 4 5 6
  op
  let n1 = @vh1[dc] + $h1_50 - v(vg1)
  let n2 = @vh2[dc] + $h2_50 - v(vg2)
  let n3 = @vh3[dc] + $h3_50 - v(vg3)
  let nd = @vhd[dc] + $hd_50 - v(vd)
  alter vh1 dc = $&n1
  alter vh2 dc = $&n2
  alter vh3 dc = $&n3
  alter vhd dc = $&nd
end
op
let e1 = 1e3*abs(v(vg1) - $h1_50)
let l1 = 100*((@vh1[dc] - v(vg1))/100e6 - @n.xa.xms1.nsg13_lv_nmos[ids])/(2*$itr/24*1)
let k1 = 100*@n.xa.xms1.nsg13_lv_nmos[ids]/(2*$itr/24*1)
let e2 = 1e3*abs(v(vg2) - $h2_50)
let l2 = 100*((@vh2[dc] - v(vg2))/100e6 - @n.xa.xms2.nsg13_lv_nmos[ids])/(1*$itr/24*1)
let k2 = 100*@n.xa.xms2.nsg13_lv_nmos[ids]/(1*$itr/24*1)
let e3 = 1e3*abs(v(vg3) - $h3_50)
let l3 = 100*((@vh3[dc] - v(vg3))/100e6 - @n.xa.xms3.nsg13_lv_nmos[ids])/(0.6667*$itr/24*1)
let k3 = 100*@n.xa.xms3.nsg13_lv_nmos[ids]/(0.6667*$itr/24*1)
let ed = 1e3*abs(v(vd) - $hd_50)
let ld = 100*((@vhd[dc] - v(vd))/100e6 - @n.xa.xmsD.nsg13_lv_nmos[ids])/(0.25*$itr/24*1)
let kd = 100*@n.xa.xmsD.nsg13_lv_nmos[ids]/(0.25*$itr/24*1)
echo "frozen 50 %: hold error mV VG1 $&e1 VG2 $&e2 VG3 $&e3 VD $&ed; leakage into the node in % of its sink VG1 $&l1 VG2 $&l2 VG3 $&l3 VD $&ld; the stopped sink itself VG1 $&k1 VG2 $&k2 VG3 $&k3 VD $&kd"
ac lin 1 3e6 3e6
let z = 1/mag(i(vin))
set z_50 = $&z
echo "frozen 50 %: |Z| $&z Ohm"
alter vh1 dc = $h1_75
alter vh2 dc = $h2_75
alter vh3 dc = $h3_75
alter vhd dc = $hd_75
foreach pass 1 2 3 4 5 6
  op
  let n1 = @vh1[dc] + $h1_75 - v(vg1)
  let n2 = @vh2[dc] + $h2_75 - v(vg2)
  let n3 = @vh3[dc] + $h3_75 - v(vg3)
  let nd = @vhd[dc] + $hd_75 - v(vd)
  alter vh1 dc = $&n1
  alter vh2 dc = $&n2
  alter vh3 dc = $&n3
  alter vhd dc = $&nd
end
op
let e1 = 1e3*abs(v(vg1) - $h1_75)
let l1 = 100*((@vh1[dc] - v(vg1))/100e6 - @n.xa.xms1.nsg13_lv_nmos[ids])/(2*$itr/24*1)
let k1 = 100*@n.xa.xms1.nsg13_lv_nmos[ids]/(2*$itr/24*1)
let e2 = 1e3*abs(v(vg2) - $h2_75)
let l2 = 100*((@vh2[dc] - v(vg2))/100e6 - @n.xa.xms2.nsg13_lv_nmos[ids])/(1*$itr/24*1)
let k2 = 100*@n.xa.xms2.nsg13_lv_nmos[ids]/(1*$itr/24*1)
let e3 = 1e3*abs(v(vg3) - $h3_75)
let l3 = 100*((@vh3[dc] - v(vg3))/100e6 - @n.xa.xms3.nsg13_lv_nmos[ids])/(0.6667*$itr/24*1)
let k3 = 100*@n.xa.xms3.nsg13_lv_nmos[ids]/(0.6667*$itr/24*1)
let ed = 1e3*abs(v(vd) - $hd_75)
let ld = 100*((@vhd[dc] - v(vd))/100e6 - @n.xa.xmsD.nsg13_lv_nmos[ids])/(0.25*$itr/24*1)
let kd = 100*@n.xa.xmsD.nsg13_lv_nmos[ids]/(0.25*$itr/24*1)
echo "frozen 75 %: hold error mV VG1 $&e1 VG2 $&e2 VG3 $&e3 VD $&ed; leakage into the node in % of its sink VG1 $&l1 VG2 $&l2 VG3 $&l3 VD $&ld; the stopped sink itself VG1 $&k1 VG2 $&k2 VG3 $&k3 VD $&kd"
ac lin 1 3e6 3e6
let z = 1/mag(i(vin))
set z_75 = $&z
echo "frozen 75 %: |Z| $&z Ohm"
alter vh1 dc = $h1_100
alter vh2 dc = $h2_100
alter vh3 dc = $h3_100
alter vhd dc = $hd_100
foreach pass 1 2 3 4 5 6
  op
  let n1 = @vh1[dc] + $h1_100 - v(vg1)
  let n2 = @vh2[dc] + $h2_100 - v(vg2)
  let n3 = @vh3[dc] + $h3_100 - v(vg3)
  let nd = @vhd[dc] + $hd_100 - v(vd)
  alter vh1 dc = $&n1
  alter vh2 dc = $&n2
  alter vh3 dc = $&n3
  alter vhd dc = $&nd
end
op
let e1 = 1e3*abs(v(vg1) - $h1_100)
let l1 = 100*((@vh1[dc] - v(vg1))/100e6 - @n.xa.xms1.nsg13_lv_nmos[ids])/(2*$itr/24*1)
let k1 = 100*@n.xa.xms1.nsg13_lv_nmos[ids]/(2*$itr/24*1)
let e2 = 1e3*abs(v(vg2) - $h2_100)
let l2 = 100*((@vh2[dc] - v(vg2))/100e6 - @n.xa.xms2.nsg13_lv_nmos[ids])/(1*$itr/24*1)
let k2 = 100*@n.xa.xms2.nsg13_lv_nmos[ids]/(1*$itr/24*1)
let e3 = 1e3*abs(v(vg3) - $h3_100)
let l3 = 100*((@vh3[dc] - v(vg3))/100e6 - @n.xa.xms3.nsg13_lv_nmos[ids])/(0.6667*$itr/24*1)
let k3 = 100*@n.xa.xms3.nsg13_lv_nmos[ids]/(0.6667*$itr/24*1)
let ed = 1e3*abs(v(vd) - $hd_100)
let ld = 100*((@vhd[dc] - v(vd))/100e6 - @n.xa.xmsD.nsg13_lv_nmos[ids])/(0.25*$itr/24*1)
let kd = 100*@n.xa.xmsD.nsg13_lv_nmos[ids]/(0.25*$itr/24*1)
echo "frozen 100 %: hold error mV VG1 $&e1 VG2 $&e2 VG3 $&e3 VD $&ed; leakage into the node in % of its sink VG1 $&l1 VG2 $&l2 VG3 $&l3 VD $&ld; the stopped sink itself VG1 $&k1 VG2 $&k2 VG3 $&k3 VD $&kd"
ac lin 1 3e6 3e6
let z = 1/mag(i(vin))
set z_100 = $&z
echo "frozen 100 %: |Z| $&z Ohm"
* R_END alone: the gates held at 0 V
alter vh1 dc = 0
alter vh2 dc = 0
alter vh3 dc = 0
op
ac lin 1 3e6 3e6
let zoff = 1/mag(i(vin))
let tails_pct = 100*(zoff/$z_100 - 1)
let span_db = 20*log10($z_100/$z_0)
let erel_max = $errmax - 20*log10(zoff/50.5e3)
let erel_min = $errmin - 20*log10(zoff/50.5e3)
let itrim_ua = $itr*1e6
echo "RESULT 100 us: trim, span, tails (% of 1/R_END), law error absolute and against the corner's R_END"
print itrim_ua span_db tails_pct zoff erel_max erel_min
* WINDOW 50 us (SPEED high)
set tw = 50e-6
alter vspeed dc = $vsup
alter @vstart[pulse] = [ 0 $vsup $tstart 2n 2n 1 2 ]
alter iitrim dc = 1e-6
alter rh1 = 1e15
alter rh2 = 1e15
alter rh3 = 1e15
alter rhd = 1e15
* trim: the ramp alone at ITRIM = 1 uA; ITRIM scaled so that the latest gate reaches VEND at the window's end
let tsim = $tstart + 1.6*$tw
let tmax = $tw/400
tran $&tmax $&tsim
let e1 = v(vg1) - v(vend)
let c1 = -1
meas tran c1 when e1=0 fall=1
let e2 = v(vg2) - v(vend)
let c2 = -1
meas tran c2 when e2=0 fall=1
let e3 = v(vg3) - v(vend)
let c3 = -1
meas tran c3 when e3=0 fall=1
let tlast = c1
let tlast = tlast + (c2 - tlast)*(c2 gt tlast)
let tlast = tlast + (c3 - tlast)*(c3 gt tlast)
meas tran vpin avg v(itrim) from=$tstart to=$&tsim
let itrv = (1e-6 - vpin/10e6)*(tlast - $tstart)/$tw + vpin/10e6
set itr = $&itrv
alter iitrim dc = $itr
* the trimmed ramp to the window's end
let tend = $tstart + $tw
set tend = $&tend
let tstop = $tend + 2e-6
set tstop = $&tstop
let tmax = $tw/500
tran $&tmax $tstop 0 $&tmax
let r = 0.005/i(vin)
let err = 20*log10(r/500) - 40*(time - $tstart)/$tw
let ta = $tstart + 0.05*$tw
let tb = $tstart + 0.95*$tw
meas tran err_max max err from=$&ta to=$&tb
meas tran err_min min err from=$&ta to=$&tb
meas tran vpre find v(vg1) at=4.9e-6
meas tran vendv find v(vend) at=$tend
meas tran v0v find v(v0) at=$tend
let e1 = v(vg1) - v(vend)
meas tran x1 when e1=0 fall=1
meas tran s1top find v(xa.s1) at=x1
meas tran s1mid find v(xa.1a0_1) at=x1
let e2 = v(vg2) - v(vend)
meas tran x2 when e2=0 fall=1
meas tran s2top find v(xa.s2) at=x2
meas tran s2mid find v(xa.2a0_1) at=x2
let e3 = v(vg3) - v(vend)
meas tran x3 when e3=0 fall=1
meas tran s3top find v(xa.s3) at=x3
meas tran s3mid find v(xa.3a0_1) at=x3
meas tran vdend find v(vd) at=$tend
meas tran sdtop find v(xa.sD) at=$tend
meas tran sdmid find v(xa.Da0_1) at=$tend
meas tran vdmin min v(vd) from=$tend to=$tstop
meas tran g3end find v(vg3) at=$tend
let g3_vend_mv = 1e3*(g3end - vendv)
let x3_us = 1e6*(x3 - $tend)
let itrim_ua = $itr*1e6
let vstar = vpre - v0v
echo "WINDOW 50 us"
print itrim_ua err_max err_min vpre v0v vendv vstar
print s1top s1mid s2top s2mid s3top s3mid vdend sdtop sdmid vdmin g3_vend_mv x3_us
wrdata law_50.txt r v(vg1) v(vg2) v(vg3) v(vd) err
set errmax = $&err_max
set errmin = $&err_min
let tp = $tstart + 0*$tw
meas tran a1 find v(vg1) at=$&tp
set h1_0 = $&a1
meas tran a2 find v(vg2) at=$&tp
set h2_0 = $&a2
meas tran a3 find v(vg3) at=$&tp
set h3_0 = $&a3
meas tran ad find v(vd) at=$&tp
set hd_0 = $&ad
* frozen points: ITRIM = 0, START high, each ramp node held through 100 MOhm, the hold corrected six times (as the sign-off snippet)
let tp = $tstart + 0.25*$tw
meas tran a1 find v(vg1) at=$&tp
set h1_25 = $&a1
meas tran a2 find v(vg2) at=$&tp
set h2_25 = $&a2
meas tran a3 find v(vg3) at=$&tp
set h3_25 = $&a3
meas tran ad find v(vd) at=$&tp
set hd_25 = $&ad
* frozen points: ITRIM = 0, START high, each ramp node held through 100 MOhm, the hold corrected six times (as the sign-off snippet)
let tp = $tstart + 0.5*$tw
meas tran a1 find v(vg1) at=$&tp
set h1_50 = $&a1
meas tran a2 find v(vg2) at=$&tp
set h2_50 = $&a2
meas tran a3 find v(vg3) at=$&tp
set h3_50 = $&a3
meas tran ad find v(vd) at=$&tp
set hd_50 = $&ad
* frozen points: ITRIM = 0, START high, each ramp node held through 100 MOhm, the hold corrected six times (as the sign-off snippet)
let tp = $tstart + 0.75*$tw
meas tran a1 find v(vg1) at=$&tp
set h1_75 = $&a1
meas tran a2 find v(vg2) at=$&tp
set h2_75 = $&a2
meas tran a3 find v(vg3) at=$&tp
set h3_75 = $&a3
meas tran ad find v(vd) at=$&tp
set hd_75 = $&ad
* frozen points: ITRIM = 0, START high, each ramp node held through 100 MOhm, the hold corrected six times (as the sign-off snippet)
let tp = $tstart + 1*$tw
meas tran a1 find v(vg1) at=$&tp
set h1_100 = $&a1
meas tran a2 find v(vg2) at=$&tp
set h2_100 = $&a2
meas tran a3 find v(vg3) at=$&tp
set h3_100 = $&a3
meas tran ad find v(vd) at=$&tp
set hd_100 = $&ad
* frozen points: ITRIM = 0, START high, each ramp node held through 100 MOhm, the hold corrected six times (as the sign-off snippet)
alter @vstart[pulse] = [ $vsup $vsup 0 2n 2n 1 2 ]
alter iitrim dc = 0
alter rh1 = 100e6
alter rh2 = 100e6
alter rh3 = 100e6
alter rhd = 100e6
alter vh1 dc = $h1_0
alter vh2 dc = $h2_0
alter vh3 dc = $h3_0
alter vhd dc = $hd_0
foreach pass 1 2 3 4 5 6
  op
  let n1 = @vh1[dc] + $h1_0 - v(vg1)
  let n2 = @vh2[dc] + $h2_0 - v(vg2)
  let n3 = @vh3[dc] + $h3_0 - v(vg3)
  let nd = @vhd[dc] + $hd_0 - v(vd)
  alter vh1 dc = $&n1
  alter vh2 dc = $&n2
  alter vh3 dc = $&n3
  alter vhd dc = $&nd
end
op
let e1 = 1e3*abs(v(vg1) - $h1_0)
let l1 = 100*((@vh1[dc] - v(vg1))/100e6 - @n.xa.xms1.nsg13_lv_nmos[ids])/(2*$itr/24*2)
let k1 = 100*@n.xa.xms1.nsg13_lv_nmos[ids]/(2*$itr/24*2)
let e2 = 1e3*abs(v(vg2) - $h2_0)
let l2 = 100*((@vh2[dc] - v(vg2))/100e6 - @n.xa.xms2.nsg13_lv_nmos[ids])/(1*$itr/24*2)
let k2 = 100*@n.xa.xms2.nsg13_lv_nmos[ids]/(1*$itr/24*2)
let e3 = 1e3*abs(v(vg3) - $h3_0)
let l3 = 100*((@vh3[dc] - v(vg3))/100e6 - @n.xa.xms3.nsg13_lv_nmos[ids])/(0.6667*$itr/24*2)
let k3 = 100*@n.xa.xms3.nsg13_lv_nmos[ids]/(0.6667*$itr/24*2)
let ed = 1e3*abs(v(vd) - $hd_0)
let ld = 100*((@vhd[dc] - v(vd))/100e6 - @n.xa.xmsD.nsg13_lv_nmos[ids])/(0.25*$itr/24*2)
let kd = 100*@n.xa.xmsD.nsg13_lv_nmos[ids]/(0.25*$itr/24*2)
echo "frozen 0 %: hold error mV VG1 $&e1 VG2 $&e2 VG3 $&e3 VD $&ed; leakage into the node in % of its sink VG1 $&l1 VG2 $&l2 VG3 $&l3 VD $&ld; the stopped sink itself VG1 $&k1 VG2 $&k2 VG3 $&k3 VD $&kd"
ac lin 1 3e6 3e6
let z = 1/mag(i(vin))
set z_0 = $&z
echo "frozen 0 %: |Z| $&z Ohm"
alter vh1 dc = $h1_25
alter vh2 dc = $h2_25
alter vh3 dc = $h3_25
alter vhd dc = $hd_25
foreach pass 1 2 3 4 5 6
  op
  let n1 = @vh1[dc] + $h1_25 - v(vg1)
  let n2 = @vh2[dc] + $h2_25 - v(vg2)
  let n3 = @vh3[dc] + $h3_25 - v(vg3)
  let nd = @vhd[dc] + $hd_25 - v(vd)
  alter vh1 dc = $&n1
  alter vh2 dc = $&n2
  alter vh3 dc = $&n3
  alter vhd dc = $&nd
end
op
let e1 = 1e3*abs(v(vg1) - $h1_25)
let l1 = 100*((@vh1[dc] - v(vg1))/100e6 - @n.xa.xms1.nsg13_lv_nmos[ids])/(2*$itr/24*2)
let k1 = 100*@n.xa.xms1.nsg13_lv_nmos[ids]/(2*$itr/24*2)
let e2 = 1e3*abs(v(vg2) - $h2_25)
let l2 = 100*((@vh2[dc] - v(vg2))/100e6 - @n.xa.xms2.nsg13_lv_nmos[ids])/(1*$itr/24*2)
let k2 = 100*@n.xa.xms2.nsg13_lv_nmos[ids]/(1*$itr/24*2)
let e3 = 1e3*abs(v(vg3) - $h3_25)
let l3 = 100*((@vh3[dc] - v(vg3))/100e6 - @n.xa.xms3.nsg13_lv_nmos[ids])/(0.6667*$itr/24*2)
let k3 = 100*@n.xa.xms3.nsg13_lv_nmos[ids]/(0.6667*$itr/24*2)
let ed = 1e3*abs(v(vd) - $hd_25)
let ld = 100*((@vhd[dc] - v(vd))/100e6 - @n.xa.xmsD.nsg13_lv_nmos[ids])/(0.25*$itr/24*2)
let kd = 100*@n.xa.xmsD.nsg13_lv_nmos[ids]/(0.25*$itr/24*2)
echo "frozen 25 %: hold error mV VG1 $&e1 VG2 $&e2 VG3 $&e3 VD $&ed; leakage into the node in % of its sink VG1 $&l1 VG2 $&l2 VG3 $&l3 VD $&ld; the stopped sink itself VG1 $&k1 VG2 $&k2 VG3 $&k3 VD $&kd"
ac lin 1 3e6 3e6
let z = 1/mag(i(vin))
set z_25 = $&z
echo "frozen 25 %: |Z| $&z Ohm"
alter vh1 dc = $h1_50
alter vh2 dc = $h2_50
alter vh3 dc = $h3_50
alter vhd dc = $hd_50
foreach pass 1 2 3 4 5 6
  op
  let n1 = @vh1[dc] + $h1_50 - v(vg1)
  let n2 = @vh2[dc] + $h2_50 - v(vg2)
  let n3 = @vh3[dc] + $h3_50 - v(vg3)
  let nd = @vhd[dc] + $hd_50 - v(vd)
  alter vh1 dc = $&n1
  alter vh2 dc = $&n2
  alter vh3 dc = $&n3
  alter vhd dc = $&nd
end
op
let e1 = 1e3*abs(v(vg1) - $h1_50)
let l1 = 100*((@vh1[dc] - v(vg1))/100e6 - @n.xa.xms1.nsg13_lv_nmos[ids])/(2*$itr/24*2)
let k1 = 100*@n.xa.xms1.nsg13_lv_nmos[ids]/(2*$itr/24*2)
let e2 = 1e3*abs(v(vg2) - $h2_50)
let l2 = 100*((@vh2[dc] - v(vg2))/100e6 - @n.xa.xms2.nsg13_lv_nmos[ids])/(1*$itr/24*2)
let k2 = 100*@n.xa.xms2.nsg13_lv_nmos[ids]/(1*$itr/24*2)
let e3 = 1e3*abs(v(vg3) - $h3_50)
let l3 = 100*((@vh3[dc] - v(vg3))/100e6 - @n.xa.xms3.nsg13_lv_nmos[ids])/(0.6667*$itr/24*2)
let k3 = 100*@n.xa.xms3.nsg13_lv_nmos[ids]/(0.6667*$itr/24*2)
let ed = 1e3*abs(v(vd) - $hd_50)
let ld = 100*((@vhd[dc] - v(vd))/100e6 - @n.xa.xmsD.nsg13_lv_nmos[ids])/(0.25*$itr/24*2)
let kd = 100*@n.xa.xmsD.nsg13_lv_nmos[ids]/(0.25*$itr/24*2)
echo "frozen 50 %: hold error mV VG1 $&e1 VG2 $&e2 VG3 $&e3 VD $&ed; leakage into the node in % of its sink VG1 $&l1 VG2 $&l2 VG3 $&l3 VD $&ld; the stopped sink itself VG1 $&k1 VG2 $&k2 VG3 $&k3 VD $&kd"
ac lin 1 3e6 3e6
let z = 1/mag(i(vin))
set z_50 = $&z
echo "frozen 50 %: |Z| $&z Ohm"
alter vh1 dc = $h1_75
alter vh2 dc = $h2_75
alter vh3 dc = $h3_75
alter vhd dc = $hd_75
foreach pass 1 2 3 4 5 6
  op
  let n1 = @vh1[dc] + $h1_75 - v(vg1)
  let n2 = @vh2[dc] + $h2_75 - v(vg2)
  let n3 = @vh3[dc] + $h3_75 - v(vg3)
  let nd = @vhd[dc] + $hd_75 - v(vd)
  alter vh1 dc = $&n1
  alter vh2 dc = $&n2
  alter vh3 dc = $&n3
  alter vhd dc = $&nd
end
op
let e1 = 1e3*abs(v(vg1) - $h1_75)
let l1 = 100*((@vh1[dc] - v(vg1))/100e6 - @n.xa.xms1.nsg13_lv_nmos[ids])/(2*$itr/24*2)
let k1 = 100*@n.xa.xms1.nsg13_lv_nmos[ids]/(2*$itr/24*2)
let e2 = 1e3*abs(v(vg2) - $h2_75)
let l2 = 100*((@vh2[dc] - v(vg2))/100e6 - @n.xa.xms2.nsg13_lv_nmos[ids])/(1*$itr/24*2)
let k2 = 100*@n.xa.xms2.nsg13_lv_nmos[ids]/(1*$itr/24*2)
let e3 = 1e3*abs(v(vg3) - $h3_75)
let l3 = 100*((@vh3[dc] - v(vg3))/100e6 - @n.xa.xms3.nsg13_lv_nmos[ids])/(0.6667*$itr/24*2)
let k3 = 100*@n.xa.xms3.nsg13_lv_nmos[ids]/(0.6667*$itr/24*2)
let ed = 1e3*abs(v(vd) - $hd_75)
let ld = 100*((@vhd[dc] - v(vd))/100e6 - @n.xa.xmsD.nsg13_lv_nmos[ids])/(0.25*$itr/24*2)
let kd = 100*@n.xa.xmsD.nsg13_lv_nmos[ids]/(0.25*$itr/24*2)
echo "frozen 75 %: hold error mV VG1 $&e1 VG2 $&e2 VG3 $&e3 VD $&ed; leakage into the node in % of its sink VG1 $&l1 VG2 $&l2 VG3 $&l3 VD $&ld; the stopped sink itself VG1 $&k1 VG2 $&k2 VG3 $&k3 VD $&kd"
ac lin 1 3e6 3e6
let z = 1/mag(i(vin))
set z_75 = $&z
echo "frozen 75 %: |Z| $&z Ohm"
alter vh1 dc = $h1_100
alter vh2 dc = $h2_100
alter vh3 dc = $h3_100
alter vhd dc = $hd_100
foreach pass 1 2 3 4 5 6
  op
  let n1 = @vh1[dc] + $h1_100 - v(vg1)
  let n2 = @vh2[dc] + $h2_100 - v(vg2)
  let n3 = @vh3[dc] + $h3_100 - v(vg3)
  let nd = @vhd[dc] + $hd_100 - v(vd)
  alter vh1 dc = $&n1
  alter vh2 dc = $&n2
  alter vh3 dc = $&n3
  alter vhd dc = $&nd
end
op
let e1 = 1e3*abs(v(vg1) - $h1_100)
let l1 = 100*((@vh1[dc] - v(vg1))/100e6 - @n.xa.xms1.nsg13_lv_nmos[ids])/(2*$itr/24*2)
let k1 = 100*@n.xa.xms1.nsg13_lv_nmos[ids]/(2*$itr/24*2)
let e2 = 1e3*abs(v(vg2) - $h2_100)
let l2 = 100*((@vh2[dc] - v(vg2))/100e6 - @n.xa.xms2.nsg13_lv_nmos[ids])/(1*$itr/24*2)
let k2 = 100*@n.xa.xms2.nsg13_lv_nmos[ids]/(1*$itr/24*2)
let e3 = 1e3*abs(v(vg3) - $h3_100)
let l3 = 100*((@vh3[dc] - v(vg3))/100e6 - @n.xa.xms3.nsg13_lv_nmos[ids])/(0.6667*$itr/24*2)
let k3 = 100*@n.xa.xms3.nsg13_lv_nmos[ids]/(0.6667*$itr/24*2)
let ed = 1e3*abs(v(vd) - $hd_100)
let ld = 100*((@vhd[dc] - v(vd))/100e6 - @n.xa.xmsD.nsg13_lv_nmos[ids])/(0.25*$itr/24*2)
let kd = 100*@n.xa.xmsD.nsg13_lv_nmos[ids]/(0.25*$itr/24*2)
echo "frozen 100 %: hold error mV VG1 $&e1 VG2 $&e2 VG3 $&e3 VD $&ed; leakage into the node in % of its sink VG1 $&l1 VG2 $&l2 VG3 $&l3 VD $&ld; the stopped sink itself VG1 $&k1 VG2 $&k2 VG3 $&k3 VD $&kd"
ac lin 1 3e6 3e6
let z = 1/mag(i(vin))
set z_100 = $&z
echo "frozen 100 %: |Z| $&z Ohm"
* R_END alone: the gates held at 0 V
alter vh1 dc = 0
alter vh2 dc = 0
alter vh3 dc = 0
op
ac lin 1 3e6 3e6
let zoff = 1/mag(i(vin))
let tails_pct = 100*(zoff/$z_100 - 1)
let span_db = 20*log10($z_100/$z_0)
let erel_max = $errmax - 20*log10(zoff/50.5e3)
let erel_min = $errmin - 20*log10(zoff/50.5e3)
let itrim_ua = $itr*1e6
echo "RESULT 50 us: trim, span, tails (% of 1/R_END), law error absolute and against the corner's R_END"
print itrim_ua span_db tails_pct zoff erel_max erel_min
.endc
.end
