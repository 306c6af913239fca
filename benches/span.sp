* LUZIA span: transimpedance at 3 MHz from ramp start to window end, 100 us and 50 us, trimmed at the corner
*
* Method (architecture, measurement conventions). For each speed: (1) the trim at the corner
* (benches/lib/trim.ctl: the ramp alone at ITRIM = 1 uA, scaled so that the last branch's gate
* reaches its end level at the window's end, within the pin's 0.7 to 1.4 uA); (2) the trimmed
* transient runs to the window's end;
* (3) the ramp is frozen at 0 % and at 100 % of the window (ITRIM = 0, START high, each ramp node held
* through 100 MOhm at the voltage found) and |Zt| = |v(out)/iin| is taken at 3 MHz.
* Prints itrim100_ua, span100_db, itrim50_ua, span50_db, and zt0_kohm, zt100_kohm for each speed.
.include $ROOT/spice/luzia_channel.spice
.include $ROOT/benches/lib/fixture.inc
.param rsn=1 itrim=1u spd=0 tstart=5u
.option method=gear reltol=1e-4
vvdd vdd 0 {vdd}
vstart sdrv 0 pulse(0 {vdd} {tstart} 2n 2n 1 2)
iin tret in dc 0 ac 1
xdut vdd 0 in out start speed itrim luzia_channel
* frozen-point holds: open (1e15 Ohm) during the transients, 100 MOhm when frozen
rh1 xdut.xl.vg1 hv1 1e15 noisy=0
rh2 xdut.xl.vg2 hv2 1e15 noisy=0
rh3 xdut.xl.vg3 hv3 1e15 noisy=0
rhd xdut.xl.vd hvd 1e15 noisy=0
vh1 hv1 0 0
vh2 hv2 0 0
vh3 hv3 0 0
vhd hvd 0 0
.control
set num_threads=1
set xp = xdut.xl
set tstart = 5e-6
let vs = @vvdd[dc]
set vsup = $&vs
foreach win 100 50
  set tw = {$win}e-6
  if $win = 50
    alter vspeed dc = $vsup
  end
  alter @vstart[pulse] = [ 0 $vsup $tstart 2n 2n 1 2 ]
  alter rh1 = 1e15
  alter rh2 = 1e15
  alter rh3 = 1e15
  alter rhd = 1e15
  * (1) trim at the corner
.include $ROOT/benches/lib/trim.ctl
  * (2) the trimmed ramp, to the window's end
  let tend = $tstart + $tw
  set tend = $&tend
  let tstop = $tend + 1e-6
  tran $&tmax $&tstop
  meas tran a1 find v(xdut.xl.vg1) at=$tstart
  meas tran a2 find v(xdut.xl.vg2) at=$tstart
  meas tran a3 find v(xdut.xl.vg3) at=$tstart
  meas tran ad find v(xdut.xl.vd) at=$tstart
  meas tran b1 find v(xdut.xl.vg1) at=$tend
  meas tran b2 find v(xdut.xl.vg2) at=$tend
  meas tran b3 find v(xdut.xl.vg3) at=$tend
  meas tran bd find v(xdut.xl.vd) at=$tend
  set a1 = $&a1
  set a2 = $&a2
  set a3 = $&a3
  set ad = $&ad
  set b1 = $&b1
  set b2 = $&b2
  set b3 = $&b3
  set bd = $&bd
  * (3) frozen points
.include $ROOT/benches/lib/freeze.ctl
  set t1 = $a1
  set t2 = $a2
  set t3 = $a3
  set td = $ad
.include $ROOT/benches/lib/hold.ctl
  ac lin 1 3e6 3e6
  let z0 = abs(v(out))
  set z0 = $&z0
  set t1 = $b1
  set t2 = $b2
  set t3 = $b3
  set td = $bd
.include $ROOT/benches/lib/hold.ctl
  ac lin 1 3e6 3e6
  let z1 = abs(v(out))
  set z1 = $&z1
  let span = 20*log10($z1/$z0)
  let z0k = $z0/1e3
  let z1k = $z1/1e3
  echo "zt0_{$win}_kohm = $&z0k"
  echo "zt100_{$win}_kohm = $&z1k"
  if $trimok = 1
    echo "span{$win}_db = $&span"
  end
end
.endc
.end
