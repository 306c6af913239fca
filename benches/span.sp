* LUZIA span: transimpedance at 3 MHz at the ramp's start and at the window's end, 100 us and 50 us
* windows. Run by benches/frozen.tcl: pass 0 trims the ramp, runs it and writes every node's voltage
* at the window's start and end; pass 1 takes one of the two from them.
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

* NODESETS OF THE POINT
* every node's voltage from the ramp at this point, written by benches/frozen.tcl (empty in pass 0)
.include ns.inc

.control
set num_threads=1
* a failed operating point falls back to 200 us of transient, long enough for the bias loops and V0
optran 1 1 1 1u 200u 0
set xp = xdut.xl.xcore
set xd = xdut.xl.vd
set tstart = 5e-6
set tw = {$win}e-6
let vs = @vvdd[dc]
set vsup = $&vs
* the 50 us window runs with SPEED high, set as a parameter so that it outlasts a reset
if $win = 50
  alterparam spd = $vsup
  reset
end
if $pass = 0
  set npts = 2
.include $ROOT/benches/lib/rampstops.ctl
else
  alter iitrim dc = $itr
.include $ROOT/benches/lib/freeze.ctl
.include $ROOT/benches/lib/hold.ctl
  if $holdok = 1
* BRANCHES' SHARE AT THE END
* 0.2 uA of DC into IN flows through the network alone (the source passes no DC); the first
* operating point is the hold's
    if $pct = 100
      let d0 = v(out) - v(in)
      set d0 = $&d0
      let rend = 10e-3/abs(i(vrend))
      echo "rend_ohm = $&rend"
    end
    ac lin 1 3e6 3e6
    let zt = abs(v(out))
    echo "zt_ohm = $&zt"
    if $pct = 100
      alter ishare dc = 0.2e-6
      op
      let rnet = abs($d0 - (v(out) - v(in)))/0.2e-6
      echo "rnet_ohm = $&rnet"
    end
  end
end
.endc
.end
