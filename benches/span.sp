* LUZIA span: transimpedance at 3 MHz from ramp start to window end, 100 us and 50 us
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

* DC INTO IN FOR THE END SHARE
ishare 0 in dc 0

* R_END ALONE
* a copy of lz_fbnet's R_END (25 segments, w and l as drawn), 10 mV across it, for the branches' share at the end
xrend rea 0 rend25
.subckt rend5 a b
x1 a n1 0 rppd w=1e-6 l=7.6e-6 m=1 b=0
x2 n1 n2 0 rppd w=1e-6 l=7.6e-6 m=1 b=0
x3 n2 n3 0 rppd w=1e-6 l=7.6e-6 m=1 b=0
x4 n3 n4 0 rppd w=1e-6 l=7.6e-6 m=1 b=0
x5 n4 b 0 rppd w=1e-6 l=7.6e-6 m=1 b=0
.ends
.subckt rend25 a b
x1 a n1 rend5
x2 n1 n2 rend5
x3 n2 n3 rend5
x4 n3 n4 rend5
x5 n4 b rend5
.ends
vrend rea 0 10m

.control
set num_threads=1
* a failed operating point falls back to 200 us of transient, long enough for the bias loops and V0
optran 1 1 1 1u 200u 0
set xp = xdut.xl.xcore
set xd = xdut.xl.vd
set tstart = 5e-6
let vs = @vvdd[dc]
set vsup = $&vs
foreach win 100 50
  set tw = {$win}e-6
  if $win = 50
    alter vspeed dc = $vsup
  end
  alter @vstart[pulse] = [ 0 $vsup $tstart 2n 2n 1 2 ]
  alter iitrim dc = 1e-6
  alter rh1 = 1e15
  alter rh2 = 1e15
  alter rh3 = 1e15
  alter rhd = 1e15

* TRIM AT THE CORNER
.include $ROOT/benches/lib/trim.ctl

* TRIMMED RAMP TO THE WINDOW'S END
  let tend = $tstart + $tw
  set tend = $&tend
  let tstop = $tend + 1e-6
  set tstopv = $&tstop
  tran $&tmax $&tstop
  .include $ROOT/benches/lib/tranok.ctl
  meas tran a1 find v(xdut.xl.xcore.vg1) at=$tstart
  meas tran a2 find v(xdut.xl.xcore.vg2) at=$tstart
  meas tran a3 find v(xdut.xl.xcore.vg3) at=$tstart
  meas tran ad find v(xdut.xl.vd) at=$tstart
  meas tran b1 find v(xdut.xl.xcore.vg1) at=$tend
  meas tran b2 find v(xdut.xl.xcore.vg2) at=$tend
  meas tran b3 find v(xdut.xl.xcore.vg3) at=$tend
  meas tran bd find v(xdut.xl.vd) at=$tend
  set a1 = $&a1
  set a2 = $&a2
  set a3 = $&a3
  set ad = $&ad
  set b1 = $&b1
  set b2 = $&b2
  set b3 = $&b3
  set bd = $&bd

* FROZEN START
.include $ROOT/benches/lib/freeze.ctl
  set t1 = $a1
  set t2 = $a2
  set t3 = $a3
  set td = $ad
.include $ROOT/benches/lib/hold.ctl
  set hold0 = $holdok
  ac lin 1 3e6 3e6
  let z0 = abs(v(out))
  set z0 = $&z0

* FROZEN END
  set t1 = $b1
  set t2 = $b2
  set t3 = $b3
  set td = $bd
.include $ROOT/benches/lib/hold.ctl

* BRANCHES' SHARE AT THE END
* 0.2 uA of DC into IN flows through the network alone (the source passes no DC); the first
* operating point is the hold's
  let d0 = v(out) - v(in)
  set d0 = $&d0
  let rend = 10e-3/abs(i(vrend))
  set rend = $&rend
  ac lin 1 3e6 3e6
  let z1 = abs(v(out))
  set z1 = $&z1
  alter ishare dc = 0.2e-6
  op
  let rnet = abs($d0 - (v(out) - v(in)))/0.2e-6
  alter ishare dc = 0
  let share = 100*($rend/rnet - 1)
  let rnk = rnet/1e3
  let rek = $rend/1e3
  echo "end: network $&rnk kOhm at DC, R_END alone $&rek kOhm"

  let span = 20*log10($z1/$z0)
  let z0k = $z0/1e3
  let z1k = $z1/1e3
  if ($trimok = 1) and ($tranok = 1) and ($hold0 = 1) and ($holdok = 1)
    echo "zt0_{$win}_kohm = $&z0k"
    echo "zt100_{$win}_kohm = $&z1k"
    echo "gend{$win}_pct = $&share"
    echo "span{$win}_db = $&span"
  end
end
.endc
.end
