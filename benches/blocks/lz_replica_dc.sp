* lz_replica_dc: levels, supply current and start resistance of lz_replica (schematic), tt 27 C 1.2 V
* Run from a run folder that holds the xschem netlists lz_replica.spice, lz_ramp.spice,
* lz_fbnet.spice and a copy of benches/blocks/.spiceinit:  ngspice -b <path>/lz_replica_dc.sp
* VDD ramps up in 2 us (start-up from zero, not from .op); START held low through 1 kOhm, so
* lz_ramp precharges VG1..3 and VD from the replica as in the channel. At 40 us: V0, VPRE1..3,
* VPRED, the servo's inputs VA/VB, the current from VDD into lz_replica, and the network's
* resistance at the start level (IN = 0.40 V, OUT = 0.40 V + 5 mV; target 500 Ohm).
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include lz_replica.spice
.include lz_ramp.spice
.include lz_fbnet.spice
vdd vdd 0 pwl(0 0 2u 1.2)
vdr vddr vdd 0
vcm vcmr 0 0.4
iib ib 0 5u
itr 0 itrim dc 1u
rtr itrim 0 10meg
ctr itrim 0 0.2p
vst stin 0 0
rst stin start 1k
vsp speed 0 0
vin in 0 0.4
vout out 0 0.405
XR vddr 0 vcmr ib v0 vpre1 vpre2 vpre3 vpred lz_replica
XA vdd 0 start speed itrim v0 vpre1 vpre2 vpre3 vpred out vg1 vg2 vg3 vd lz_ramp
XF in out vg1 vg2 vg3 0 lz_fbnet
.option method=gear reltol=1e-4
.control
set num_threads=1
tran 20n 40u
meas tran v0 find v(v0) at=40u
meas tran vpre1 find v(vpre1) at=40u
meas tran vpre2 find v(vpre2) at=40u
meas tran vpre3 find v(vpre3) at=40u
meas tran vpred find v(vpred) at=40u
meas tran vg1 find v(vg1) at=40u
meas tran vd find v(vd) at=40u
meas tran va find v(xr.va) at=40u
meas tran vb find v(xr.vb) at=40u
meas tran vc find v(xr.c) at=40u
meas tran ma find v(xr.ma) at=40u
meas tran idd_rep find i(vdr) at=40u
meas tran iin find i(vin) at=40u
let r_start = 0.005/iin
let vab_mv = 1000*(va - vb)
print r_start vab_mv idd_rep
.endc
.end
