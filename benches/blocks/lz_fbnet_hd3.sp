* lz_fbnet_hd3: linearity of the network at the start level (START low), with and without the bootstrap
* Run folder: the netlists lz_replica.spice, lz_ramp.spice, lz_fbnet.spice, .spiceinit, and corner.inc with the
* corner's .lib lines (mos, res, cap), .temp and .param vdd= vcm= (tt: mos_tt res_typ cap_typ, 27 C, vdd=1.2
* vcm=0.40).  ngspice -b lz_fbnet_hd3.sp
* IN held at VCM; OUT = VCM + 100 mV amplitude sine at 3 MHz (ideal sources, bench only).
* Copy A: lz_ramp's OUT pin on the sine, as in the channel (gates bootstrapped, follow ~half of OUT).
* Copy B: lz_ramp's OUT pin on a quiet 0.40 V, so the boot caps go to AC ground: no bootstrap
* (design review R1). Each copy has its own lz_replica. HD2/HD3 of the current into IN from the
* fourier lines (Norm. Mag of harmonics 2 and 3; 20*log10 gives dBc). Takes ~3 minutes.
.include corner.inc
.include lz_replica.spice
.include lz_ramp.spice
.include lz_fbnet.spice
vdd vdd 0 {vdd}
vcm vcmr 0 {vcm}
iiba iba 0 5u
iibb ibb 0 5u
* lz_bias wires
ciba iba 0 15f
cibb ibb 0 15f
itr 0 itrim dc 1u
rtr itrim 0 10meg
ctr itrim 0 0.2p
itrb 0 itrimb dc 1u
rtrb itrimb 0 10meg
ctrb itrimb 0 0.2p
* START held low (precharge: gain at minimum) through 1 kOhm
vst stin 0 0
rst stin start 1k
vsp speed 0 0
vout out 0 sin({vcm} 0.1 3meg 0 0 0)
vq outq 0 {vcm}
vina ina 0 {vcm}
vinb inb 0 {vcm}
XRA vdd 0 vcmr iba v0a p1a p2a p3a pda vea lz_replica
XAA vdd 0 start speed itrim v0a p1a p2a p3a pda out g1a g2a g3a vda vea lz_ramp
XFA ina out g1a g2a g3a 0 lz_fbnet
XRB vdd 0 vcmr ibb v0b p1b p2b p3b pdb veb lz_replica
XAB vdd 0 start speed itrimb v0b p1b p2b p3b pdb outq g1b g2b g3b vdb veb lz_ramp
XFB inb out g1b g2b g3b 0 lz_fbnet
.option method=gear reltol=1e-4
.save i(vina) i(vinb) v(g1a) v(g1b)
.control
set num_threads=1
tran 0.5n 12u 0 0.5n
linearize i(vina) i(vinb) v(g1a)
fourier 3meg i(vina) i(vinb) v(g1a)
let t0 = 12u - 12/3meg
meas tran ia_pk max i(vina) from=$&t0 to=12u
meas tran g1a_pp pp v(g1a) from=$&t0 to=12u
.endc
.end
