* lz_core_startup: settling of lz_replica + lz_ramp + lz_fbnet after power-up, START held low and held high
* Run folder: the netlists lz_replica.spice, lz_ramp.spice, lz_fbnet.spice, .spiceinit, and corner.inc with the
* corner's .lib lines (mos, res, cap), .temp and .param vdd= vcm= (tt: mos_tt res_typ cap_typ, 27 C, vdd=1.2
* vcm=0.322).  ngspice -b lz_core_startup.sp  (about 2 minutes a corner)
* VDD ramps from 0 in 10 us, as the channel's start-up bench; VCMR and IB follow VDD's ramp (lz_input and lz_bias
* stand-ins); IN = OUT = VCMR; ITRIM 1 uA through 10 MOhm || 0.2 pF. Settling time of each node: the last instant
* it sits more than 5 mV from its mean over 280 to 300 us (the channel's rule). START low: every core node;
* START high: the replica's levels and K (the ramp nodes run their window and are not settled by design).
.include corner.inc
.include lz_replica.spice
.include lz_ramp.spice
.include lz_fbnet.spice
vdd vdd 0 pwl(0 0 10u {vdd})
vcm vcmr 0 pwl(0 0 10u {vcm})
* lz_bias stand-in: 5 uA once VDD is up
bib ib 0 i = 5e-6*min(1, v(vdd)/{vdd})
cib ib 0 15f
itr 0 itrim dc 1u
rtr itrim 0 10meg
ctr itrim 0 0.2p
vst stin 0 pwl(0 0 10u 0)
rst stin start 1k
vsp speed 0 0
vin in vcmr 0
vout out vcmr 0
XR vdd 0 vcmr ib v0 vpre1 vpre2 vpre3 vpred vend lz_replica
XA vdd 0 start speed itrim v0 vpre1 vpre2 vpre3 vpred out vg1 vg2 vg3 vd vend lz_ramp
XF in out vg1 vg2 vg3 0 lz_fbnet
.option method=gear reltol=1e-4
.control
set num_threads=1
let vs = @vdd[pwl][3]
set vsup = $&vs
foreach st 0 1
  if $st = 1
    alter @vst[pwl] = [ 0 0 10u $vsup ]
    set nodes = ( v0 vend vpre1 vpre2 vpre3 vpred xa.k )
  else
    set nodes = ( v0 vend vpre1 vpre2 vpre3 vpred xa.k vg1 vg2 vg3 vd )
  end
  tran 100n 300u 0 100n uic
  let tl = 0
  foreach nd $nodes
    meas tran nfin avg v($nd) from=280u to=300u
    let bad = abs(v($nd) - nfin) gt 5e-3
    let x = vecmax(bad*time)
    let xus = x*1e6
    echo "START high=$st: $nd settles at $&xus us to $&nfin V"
    let tl = tl + (x - tl)*(x gt tl)
  end
  let tus = tl*1e6
  echo "START high=$st: settle_us = $&tus"
end
.endc
.end
