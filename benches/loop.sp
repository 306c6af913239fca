* LUZIA loop: main-loop phase margin, crossover and closed-loop bandwidth at frozen ramp points, with
* the resistive source and with the resonant transducer. Run by benches/frozen.tcl: pass 0 trims the
* ramp, runs it and writes every node's voltage at each point; pass 1 takes one point from them.
.include header.spice
.include cells.spice
.include $ROOT/spice/luzia_channel.spice
.include $ROOT/benches/lib/fixture.inc
.param rsn=1 itrim=1u spd=0 tstart=5u
.option method=gear reltol=1e-4
vvdd vdd 0 {vdd}
vstart sdrv 0 pulse(0 {vdd} {tstart} 2n 2n 1 2)
iin tret in dc 0 ac 0
xdut vdd 0 in obuf out start speed itrim luzia_loop

* LOOP BREAK AT THE BUFFER OUTPUT
vinj out obuf dc 0 ac 0
iinj 0 out dc 0 ac 0

* RESONANT ELEMENT
* Butterworth-Van Dyke: 1.2 kOhm, 127 uH, 22.1 pF in series, C0 = 22 pF across; switched in at
* each point in place of the fixture's rsrc
rbvd in m1 1e12 noisy={rsn}
lbvd m1 m2 127u
cbvd m2 tret 22.1p
rbvdc m2 tret 1e12
cbvd0 in tret 1e-18

* RAMP HOLDS
rh1 xdut.xcore.vg1 hv1 1e15 noisy=0
rh2 xdut.xcore.vg2 hv2 1e15 noisy=0
rh3 xdut.xcore.vg3 hv3 1e15 noisy=0
rhd xdut.vd hvd 1e15 noisy=0
lh1 hv1 hs1 1k
vh1 hs1 0 0
lh2 hv2 hs2 1k
vh2 hs2 0 0
lh3 hv3 hs3 1k
vh3 hs3 0 0
lhd hvd hsd 1k
vhd hsd 0 0

* NODESETS OF THE POINT
* every node's voltage from the ramp at this point, written by benches/frozen.tcl (empty in pass 0);
* from them each operating point converges in a few Newton steps and on the ramp's own solution
.include ns.inc

.control
set num_threads=1
* a failed operating point falls back to 200 us of transient, long enough for the bias loops and V0
optran 1 1 1 1u 200u 0
set xp = xdut.xcore
set xd = xdut.vd
set tstart = 5e-6
set tw = 100e-6
set win = 100
let vs = @vvdd[dc]
set vsup = $&vs
if $pass = 0
.include $ROOT/benches/lib/rampstops.ctl
else
let fres = 1/(2*pi*sqrt(127e-6*22.1e-12))
let qm = 2*pi*fres*127e-6/1.2e3
let k2 = 22.1/(22.1 + 22)
echo "element: series resonance $&fres Hz, Q $&qm, k2 $&k2"
.include $ROOT/benches/lib/looppoint.ctl
end
.endc
.end
