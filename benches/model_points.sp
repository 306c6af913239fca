* LUZIA model comparison: the channel's |Zt| at 3 MHz at the five frozen ramp points of the trimmed 100 us
* window. Run by benches/model.tcl: pass 0 trims the ramp, runs it and writes every node's voltage at
* each point; pass 1 takes one point from them.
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

* NODESETS OF THE POINT
.include ns.inc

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
if $pass = 0
  set npts = 5
.include $ROOT/benches/lib/rampstops.ctl
else
  alter iitrim dc = $itr
.include $ROOT/benches/lib/freeze.ctl
.include $ROOT/benches/lib/hold.ctl
  let vin_mv = v(in)*1e3
  let vout_mv = v(out)*1e3
  echo "model: $pct % point: VG1..3 $t1 $t2 $t3 V, VD $td V, IN $&vin_mv mV, OUT $&vout_mv mV"
  if $holdok = 1
    ac lin 1 3e6 3e6
    let zk = abs(v(out))/1e3
    echo "zt_p{$pct}_kohm = $&zk"
  end
end
.endc
.end
