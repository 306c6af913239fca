* lz_fbnet_hd3: linearity of the network at the start level (START low), bootstrap in place
* Run folder: the netlists lz_replica.spice, lz_ramp.spice, lz_fbnet.spice, .spiceinit, and corner.inc with the
* corner's .lib lines (mos, res, cap), .temp and .param vdd= vcm= (tt: mos_tt res_typ cap_typ, 27 C, vdd=1.2
* vcm=0.322).  ngspice -b lz_fbnet_hd3.sp  (about 2 minutes a corner)
* IN held at VCM; OUT = VCM + 100 mV amplitude sine at 3 MHz (ideal sources, bench only); lz_ramp's OUT pin on
* the same sine, so the gates follow OUT through the boot caps as in the channel. HD2 and HD3 of the current into
* IN from a discrete Fourier sum over the last 10 periods (200 points a period); the gates' swing over OUT's
* (the bootstrap ratio, target ~0.55) and each gate's start level.
.include corner.inc
.include lz_replica.spice
.include lz_ramp.spice
.include lz_fbnet.spice
vdd vdd 0 {vdd}
vcm vcmr 0 {vcm}
iib ib 0 5u
* lz_bias wire
cib ib 0 15f
itr 0 itrim dc 1u
rtr itrim 0 10meg
ctr itrim 0 0.2p
* START held low (precharge: gain at minimum) through 1 kOhm
vst stin 0 0
rst stin start 1k
vsp speed 0 0
vout out 0 sin({vcm} 0.1 3meg 0 0 0)
vin in 0 {vcm}
XR vdd 0 vcmr ib v0 p1 p2 p3 pd vend lz_replica
XA vdd 0 start speed itrim v0 p1 p2 p3 pd out g1 g2 g3 vd vend lz_ramp
XF in out g1 g2 g3 0 lz_fbnet
.option method=gear reltol=1e-4
.save i(vin) v(g1) v(g2) v(g3) v(out) v(p1)
.control
set num_threads=1
optran 1 1 1 1u 200u 0
* 3 MHz: period 333.3 ns; 10 periods from 8.667 us
tran 1.6667n 12u 8.6667u
linearize i(vin) v(g1) v(g2) v(g3) v(out) v(p1)
let npts = 2000
let x = i(vin)[0,npts-1]
let tt = time[0,npts-1]
let tt = tt - tt[0]
let w = 2*pi*3e6
let c1 = 2*mean(x*cos(w*tt))
let s1 = 2*mean(x*sin(w*tt))
let c2 = 2*mean(x*cos(2*w*tt))
let s2 = 2*mean(x*sin(2*w*tt))
let c3 = 2*mean(x*cos(3*w*tt))
let s3 = 2*mean(x*sin(3*w*tt))
let a1 = sqrt(c1*c1 + s1*s1)
let hd2_dbc = 20*log10(sqrt(c2*c2 + s2*s2)/a1)
let hd3_dbc = 20*log10(sqrt(c3*c3 + s3*s3)/a1)
let r_start = 0.1/a1
let oo = v(out)[0,npts-1]
let opp = vecmax(oo) - vecmin(oo)
let gg = v(g1)[0,npts-1]
let boot1 = (vecmax(gg) - vecmin(gg))/opp
let gg = v(g2)[0,npts-1]
let boot2 = (vecmax(gg) - vecmin(gg))/opp
let gg = v(g3)[0,npts-1]
let boot3 = (vecmax(gg) - vecmin(gg))/opp
let vpre = mean(v(p1)[0,npts-1])
print hd2_dbc hd3_dbc r_start boot1 boot2 boot3 vpre
.endc
.end
