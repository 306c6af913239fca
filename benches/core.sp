* LUZIA core: network resistance at 3 MHz from the ramp's start to the end of the 100 us window, lz_core alone
.include $ROOT/benches/lib/fixture.inc
.param rsn=1 itrim=1u spd=0 tstart=5u
* 1 TOhm from every node (1 pA at most against sinks of 10 to 40 nA): without it the START edge of the
* extracted core at ff_hot took past 30 minutes
.option method=gear reltol=1e-4 rshunt=1e12
vvdd vdd 0 {vdd}
vstart sdrv 0 pulse(0 {vdd} {tstart} 2n 2n 1 2)

* COMMON-MODE LEVELS
* the channel's own VCM at each corner (IN = OUT = VCMR; headroom bench, schematic, START low),
* the corner told apart by supply and temperature
bcm cm 0 v={vdd} < 1.1 ? (temper < 40 ? 0.385 : 0.343) : ({vdd} > 1.25 ? 0.250 : 0.322)
vref vcmr cm 0
vin in cm dc 0
vout out cm dc 0 ac 1

* BIAS AND LOADS
* lz_bias sinks 5 uA from the replica; VD drives the two VGAs' degeneration gates and its wire,
* VPRED the VGAs' converter gates and its wire
iib ib 0 dc 5u
cvd xdut.vd 0 0.7p
cvpred vpred 0 50f
xdut vdd 0 in out start speed itrim vcmr ib xdut.vd vpred lz_core

* RAMP HOLDS
rh1 xdut.vg1 hv1 1e15 noisy=0
rh2 xdut.vg2 hv2 1e15 noisy=0
rh3 xdut.vg3 hv3 1e15 noisy=0
rhd xdut.vd hvd 1e15 noisy=0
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
set xp = xdut
set xd = xdut.vd
set tstart = 5e-6
set win = 100
set tw = 100e-6
let vs = @vvdd[dc]
set vsup = $&vs
op
let vcm_mv = v(in)*1e3
let vcmr_mv = v(vcmr)*1e3
echo "core: IN and OUT held at $&vcm_mv mV, VCMR at $&vcmr_mv mV"
* the snippets keep their vectors in the const plot
setplot const

* TRIM AT THE CORNER
.include $ROOT/benches/lib/trim.ctl

* TRIMMED RAMP TO THE WINDOW'S END
setplot const
let tend = $tstart + $tw
set tend = $&tend
let tstop = $tend + 1e-6
set tstopv = $&tstop
tran $&tmax $&tstop
.include $ROOT/benches/lib/tranok.ctl
meas tran a1 find v(xdut.vg1) at=$tstart
meas tran a2 find v(xdut.vg2) at=$tstart
meas tran a3 find v(xdut.vg3) at=$tstart
meas tran ad find v(xdut.vd) at=$tstart
meas tran b1 find v(xdut.vg1) at=$tend
meas tran b2 find v(xdut.vg2) at=$tend
meas tran b3 find v(xdut.vg3) at=$tend
meas tran bd find v(xdut.vd) at=$tend
set a1 = $&a1
set a2 = $&a2
set a3 = $&a3
set ad = $&ad
set b1 = $&b1
set b2 = $&b2
set b3 = $&b3
set bd = $&bd

* FROZEN POINTS: |Zt| = 1/|i(vin)| at 3 MHz
.include $ROOT/benches/lib/freeze.ctl
set t1 = $a1
set t2 = $a2
set t3 = $a3
set td = $ad
.include $ROOT/benches/lib/hold.ctl
set hold0 = $holdok
ac lin 1 3e6 3e6
let z0 = 1/abs(i(vin))
set z0 = $&z0
set t1 = $b1
set t2 = $b2
set t3 = $b3
set td = $bd
.include $ROOT/benches/lib/hold.ctl
ac lin 1 3e6 3e6
let z1 = 1/abs(i(vin))
set z1 = $&z1
let span = 20*log10($z1/$z0)
let z0k = $z0/1e3
let z1k = $z1/1e3
echo "zt0_100_kohm = $&z0k"
echo "zt100_100_kohm = $&z1k"
if ($trimok = 1) and ($tranok = 1) and ($hold0 = 1) and ($holdok = 1)
  echo "span100_db = $&span"
end
.endc
.end
