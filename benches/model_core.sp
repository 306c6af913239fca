* LUZIA model parameters: lz_core alone at the corner
.include header.spice
.include cells.spice
.option method=gear reltol=1e-4 rshunt=1e12
vvdd vdd 0 {vdd}
vstart start 0 pulse(0 {vdd} 5u 2n 2n 1 2)
vspeed speed 0 0
iitrim 0 itrim dc 1u

* COMMON-MODE LEVELS
* the channel's own VCM at each corner, as the core bench holds it
bcm cm 0 v={vdd} < 1.1 ? (temper < 40 ? 0.385 : 0.343) : ({vdd} > 1.25 ? 0.250 : 0.322)
vref vcmr cm 0
vin in cm dc 0
vout out cm dc 0

* BIAS AND LOADS
iib ib 0 dc 5u
cvd xdut.vd 0 0.7p
cvpred vpred 0 50f
xdut vdd 0 in out start speed itrim vcmr ib xdut.vd vpred lz_core

* GATE FORCING
* open (1e15) while the ramps run, 1 Ohm for the sweeps and the sinks' currents
rf1 xdut.vg1 f1 1e15
rf2 xdut.vg2 f2 1e15
rf3 xdut.vg3 f3 1e15
rfd xdut.vd fd 1e15
vf1 f1 0 0
vf2 f2 0 0
vf3 f3 0 0
vfd fd 0 0

.control
set num_threads=1
* a failed operating point falls back to 200 us of transient, long enough for the bias loops and V0
optran 1 1 1 1u 200u 0
let vs = @vvdd[dc]
set vsup = $&vs

* LEVELS AT START LOW
op
let vcm = v(in)
let v0 = v(xdut.v0)
let vend = v(xdut.vend)
echo "core_vcm = $&vcm"
echo "core_v0 = $&v0"
echo "core_vend = $&vend"

* RAMPS AT ITRIM = 1 UA
* 100 us window, then 50 us (SPEED high), each to 1.65 windows
tran 0.1u 170u
wrdata r100_vg1.dat v(xdut.vg1)
wrdata r100_vg2.dat v(xdut.vg2)
wrdata r100_vg3.dat v(xdut.vg3)
wrdata r100_kk1.dat v(xdut.xramp_kk1)
wrdata r100_kk2.dat v(xdut.xramp_kk2)
wrdata r100_kk3.dat v(xdut.xramp_kk3)
wrdata r100_vd.dat v(xdut.vd)
alter vspeed dc = $vsup
tran 0.05u 87.5u
wrdata r50_vg1.dat v(xdut.vg1)
wrdata r50_vg2.dat v(xdut.vg2)
wrdata r50_vg3.dat v(xdut.vg3)
wrdata r50_kk1.dat v(xdut.xramp_kk1)
wrdata r50_kk2.dat v(xdut.xramp_kk2)
wrdata r50_kk3.dat v(xdut.xramp_kk3)
wrdata r50_vd.dat v(xdut.vd)

* SINK CURRENTS
* START high, every gate forced to 0.70 V (above each knee, so each sink runs), VD to 0.45 V
alter vspeed dc = 0
alter @vstart[pulse] = [ $vsup $vsup 0 2n 2n 1 2 ]
alter rf1 = 1
alter rf2 = 1
alter rf3 = 1
alter rfd = 1
alter vf1 dc = 0.7
alter vf2 dc = 0.7
alter vf3 dc = 0.7
alter vfd dc = 0.45
op
let is1 = -i(vf1)
let is2 = -i(vf2)
let is3 = -i(vf3)
let isd = -i(vfd)
echo "core_isink1 = $&is1"
echo "core_isink2 = $&is2"
echo "core_isink3 = $&is3"
echo "core_isinkd = $&isd"
alter rfd = 1e15

* BRANCH CONDUCTANCES
* START low, OUT 2 mV above IN; each gate swept with the other two at 0 V
alter @vstart[pulse] = [ 0 0 0 2n 2n 1 2 ]
alter vf1 dc = 0
alter vf2 dc = 0
alter vf3 dc = 0
alter vout dc = 2m
dc vf1 0 1.0 5m
wrdata sweep_g1.dat i(vin)/2m
dc vf2 0 1.0 5m
wrdata sweep_g2.dat i(vin)/2m
dc vf3 0 1.0 5m
wrdata sweep_g3.dat i(vin)/2m
.endc
.end
