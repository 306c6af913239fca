* lz_replica_dc: levels, headroom, supply current and start resistance of lz_replica (schematic)
* Run folder: the netlists lz_replica.spice, lz_ramp.spice, lz_fbnet.spice, .spiceinit, and corner.inc with
* the corner's .lib lines (mos, res, cap), .temp and .param vdd= vcm= (tt: mos_tt res_typ cap_typ, 27 C,
* vdd=1.2 vcm=0.40).  ngspice -b lz_replica_dc.sp
* VDD ramps up in 2 us (start-up from zero, not from .op); START held low through 1 kOhm, so lz_ramp
* precharges VG1..3 and VD from the replica as in the channel. At 60 us: V0 (replica threshold), VEND (end
* level), V0 - VEND, VPRE1..3 and VPRED with their distance to VDD, the followers' current sources'
* saturation margins (VDS - vdss), V* = VPRE - V0, the current from VDD into lz_replica and the network's
* resistance at the start level (IN = VCM, OUT = VCM + 5 mV; target 500 Ohm).
.include corner.inc
.include lz_replica.spice
.include lz_ramp.spice
.include lz_fbnet.spice
vdd vdd 0 pwl(0 0 2u {vdd})
vdr vddr vdd 0
vcm vcmr 0 {vcm}
iib ib 0 5u
* lz_bias wire
cib ib 0 15f
itr 0 itrim dc 1u
rtr itrim 0 10meg
ctr itrim 0 0.2p
vst stin 0 0
rst stin start 1k
vsp speed 0 0
vin in 0 {vcm}
vout out 0 {vcm+0.005}
XR vddr 0 vcmr ib v0 vpre1 vpre2 vpre3 vpred vend lz_replica
XA vdd 0 start speed itrim v0 vpre1 vpre2 vpre3 vpred out vg1 vg2 vg3 vd vend lz_ramp
XF in out vg1 vg2 vg3 0 lz_fbnet
.option method=gear reltol=1e-4
.control
set num_threads=1
tran 20n 60u
foreach n v0 vend vpre1 vpre2 vpre3 vpred vg1 vd vdd
  meas tran {$n} find v({$n}) at=60u
end
meas tran idd_rep find i(vdr) at=60u
meas tran iin find i(vin) at=60u
let r_start = 0.005/iin
let vstar = vpre1 - v0
let head1 = vdd - vpre1
let headd = vdd - vpred
let v0_vend_mv = 1000*(v0 - vend)
let m_f1 = vdd - vpre1 - @n.xr.xmf1s.nsg13_lv_pmos[vdss]
let m_f3 = vdd - vpre3 - @n.xr.xmf3s.nsg13_lv_pmos[vdss]
let m_d6 = vdd - vpred - @n.xr.xmd6.nsg13_lv_pmos[vdss]
print r_start idd_rep v0 vend v0_vend_mv vpre1 vpre2 vpre3 vpred vstar head1 headd m_f1 m_f3 m_d6
.endc
.end
