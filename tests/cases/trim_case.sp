* test input for benches/lib/trim.ctl: three linear ramps whose sinks follow the ITRIM pin current
* k1..k3: each sink as a share of the pin current (.param below are overwritten by the test)
.param k1=0.04 k2=0.012 k3=0.010
vstart start 0 pulse(0 1.2 5u 2n 2n 1 2)
* ITRIM as in the bench fixture: a current into the pin from 10 MOhm and 0.2 pF
iitrim 0 itrim dc 1u
ritrim itrim 0 10meg
citrim itrim 0 0.2p
* the pin: 200 kOhm to ground through an ammeter
vitr itrim pin 0
rpin pin 0 200k
.subckt ramps start ipin
vvend vend 0 0.61
c1 vg1 0 4p
c2 vg2 0 4p
c3 vg3 0 4p
* precharge to 0.906 V while START is low, sinks k x I(pin) once it is high, down to a floor
b1p vg1 0 i = (v(start) < 0.6 ? (v(vg1) - 0.906)/100k : {k1}*v(ipin)*(v(vg1) > 0.45 ? 1 : 0))
b2p vg2 0 i = (v(start) < 0.6 ? (v(vg2) - 0.906)/100k : {k2}*v(ipin)*(v(vg2) > 0.45 ? 1 : 0))
b3p vg3 0 i = (v(start) < 0.6 ? (v(vg3) - 0.906)/100k : {k3}*v(ipin)*(v(vg3) > 0.45 ? 1 : 0))
.ends
* the pin current as a voltage (1 V per A) for the ramps
bip ipin 0 v = i(vitr)
xr start ipin ramps
.control
set xp = xr
set tstart = 5e-6
set tw = 100e-6
set win = 100
.include $ROOT/benches/lib/trim.ctl
echo "trimok = $trimok"
let tstop = $tstart + 1.3*$tw
tran 100n $&tstop
meas tran x1 when v(xr.vg1)=0.61 fall=1
meas tran x2 when v(xr.vg2)=0.61 fall=1
meas tran x3 when v(xr.vg3)=0.61 fall=1
let xl = x1
let xl = xl + (x2 - xl)*(x2 gt xl)
let xl = xl + (x3 - xl)*(x3 gt xl)
let tend_us = (xl - $tstart)*1e6
echo "tend_us = $&tend_us"
.endc
.end
