* LUZIA model comparison: the channel's |Zt| at 3 MHz at the five frozen ramp points of the trimmed 100 us window
.include header.spice
.include cells.spice
.include $ROOT/spice/luzia_channel.spice
.include $ROOT/benches/lib/fixture.inc
.param rsn=1 itrim=1u spd=0 tstart=5u
.option method=gear reltol=1e-4
vvdd vdd 0 {vdd}
vstart sdrv 0 pulse(0 {vdd} {tstart} 2n 2n 1 2)
iin tret in dc 0 ac 1
xdut vdd 0 in out start speed itrim luzia_channel

* RAMP HOLDS
rh1 xdut.xl.xcore.vg1 hv1 1e15 noisy=0
rh2 xdut.xl.xcore.vg2 hv2 1e15 noisy=0
rh3 xdut.xl.xcore.vg3 hv3 1e15 noisy=0
rhd xdut.xl.vd hvd 1e15 noisy=0
lh1 hv1 hs1 1k
vh1 hs1 0 0
lh2 hv2 hs2 1k
vh2 hs2 0 0
lh3 hv3 hs3 1k
vh3 hs3 0 0
lhd hvd hsd 1k
vhd hsd 0 0

.control
set num_threads=1
* a failed operating point falls back to 200 us of transient, long enough for the bias loops and V0
optran 1 1 1 1u 200u 0
set xp = xdut.xl.xcore
set xd = xdut.xl.vd
set tstart = 5e-6
set win = 100
set tw = 100e-6
let vs = @vvdd[dc]
set vsup = $&vs

* TRIM AT THE CORNER
.include $ROOT/benches/lib/trim.ctl
* the model's ITRIM: what reaches the pin past the fixture's 10 MOhm
let itr_model = $itr - vpin/10e6
let itrm_ua = itr_model*1e6
echo "model_itrim_ua = $&itrm_ua"

* TRIMMED RAMP
setplot const
let tend = $tstart + $tw
let tstop = tend + 1e-6
set tstopv = $&tstop
tran $&tmax $&tstop
.include $ROOT/benches/lib/tranok.ctl
set l1 = ( )
set l2 = ( )
set l3 = ( )
set ld = ( )
foreach pct 0 25 50 75 100
  let tk = $tstart + $pct*$tw/100
  meas tran h1 find v(xdut.xl.xcore.vg1) at=$&tk
  meas tran h2 find v(xdut.xl.xcore.vg2) at=$&tk
  meas tran h3 find v(xdut.xl.xcore.vg3) at=$&tk
  meas tran hd find v(xdut.xl.vd) at=$&tk
  set l1 = ( $l1 $&h1 )
  set l2 = ( $l2 $&h2 )
  set l3 = ( $l3 $&h3 )
  set ld = ( $ld $&hd )
end

* FROZEN POINTS
.include $ROOT/benches/lib/freeze.ctl
set k = 0
foreach pct 0 25 50 75 100
  let kn = $k + 1
  set k = $&kn
  set t1 = $l1[$k]
  set t2 = $l2[$k]
  set t3 = $l3[$k]
  set td = $ld[$k]
.include $ROOT/benches/lib/hold.ctl
  let vin_mv = v(in)*1e3
  let vout_mv = v(out)*1e3
  echo "model: $pct % point: VG1..3 $t1 $t2 $t3 V, VD $td V, IN $&vin_mv mV, OUT $&vout_mv mV"
  ac lin 1 3e6 3e6
  let zk = abs(v(out))/1e3
  if ($trimok = 1) and ($tranok = 1) and ($holdok = 1)
    echo "zt_p{$pct}_kohm = $&zk"
  end
end

.endc
.end
