* LUZIA core: network resistance at 3 MHz from the ramp's start to the end of the 100 us window, lz_core alone, trimmed at the corner
*
* Method. IN is held at the channel's common-mode level by a source, OUT at the same level carries
* the 3 MHz test signal (AC 1 V), so |Zt| = 1/|i(vin)|. VCMR, the bias current and ITRIM come from
* the bench's sources. (1) The trim at the corner (benches/lib/trim.ctl); (2) the trimmed transient
* to the window's end; (3) the ramp frozen at 0 % and 100 % of the window (benches/lib/freeze.ctl,
* hold.ctl) and the AC current into IN taken at 3 MHz.
* Prints itrim100_ua, zt0_100_kohm, zt100_100_kohm and span100_db.
* rshunt puts 1 TOhm from every node to ground (1 pA at most, against sinks of 10 to 40 nA): without
* it the START edge of the extracted core at ff_hot took ngspice past 30 minutes.
.include $ROOT/benches/lib/fixture.inc
.param rsn=1 itrim=1u spd=0 tstart=5u
.option method=gear reltol=1e-4 rshunt=1e12
vvdd vdd 0 {vdd}
vstart sdrv 0 pulse(0 {vdd} {tstart} 2n 2n 1 2)

* COMMON-MODE LEVELS
* The channel's own levels at each corner (schematic channel, START low, 60 us settled): VCM =
* IN = OUT 0.393 V at tt, 0.462 V at ss_cold, 0.414 V at ss_hot, 0.306 V at ff_hot; REF1, which
* feeds VCMR, 0.395, 0.462, 0.415 and 0.336 V. The corner is told apart by its supply and temperature.
bcm cm 0 v={vdd} < 1.1 ? (temper < 40 ? 0.462 : 0.414) : ({vdd} > 1.25 ? 0.306 : 0.393)
bref vcmr 0 v={vdd} < 1.1 ? (temper < 40 ? 0.462 : 0.415) : ({vdd} > 1.25 ? 0.336 : 0.395)
vin in cm dc 0
vout out cm dc 0 ac 1

* BIAS AND LOADS
* lz_bias sinks 5 uA from the replica; VD drives the two VGAs' degeneration gates and its wire.
* VD is a port of the core, so its node is named as the snippets reach the other ramp nodes.
iib ib 0 dc 5u
cvd xdut.vd 0 0.7p
xdut vdd 0 in out start speed itrim vcmr ib xdut.vd lz_core

* FROZEN-POINT HOLDS: open (1e15 Ohm) during the transients, 100 MOhm when frozen
rh1 xdut.vg1 hv1 1e15 noisy=0
rh2 xdut.vg2 hv2 1e15 noisy=0
rh3 xdut.vg3 hv3 1e15 noisy=0
rhd xdut.vd hvd 1e15 noisy=0
vh1 hv1 0 0
vh2 hv2 0 0
vh3 hv3 0 0
vhd hvd 0 0

.control
set num_threads=1
set xp = xdut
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

* (1) trim at the corner
.include $ROOT/benches/lib/trim.ctl

* (2) the trimmed ramp, to the window's end
let tend = $tstart + $tw
set tend = $&tend
let tstop = $tend + 1e-6
tran $&tmax $&tstop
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

* (3) frozen points: |Zt| = 1/|i(vin)| at 3 MHz
.include $ROOT/benches/lib/freeze.ctl
set t1 = $a1
set t2 = $a2
set t3 = $a3
set td = $ad
.include $ROOT/benches/lib/hold.ctl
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
if $trimok = 1
  echo "span100_db = $&span"
end
.endc
.end
