* test input for benches/lib/hold.ctl: four ramp nodes, each leaking a known current; VG1 can also
* be pulled to 0.3 V through rpull (a clamp that the hold must carry)
* (.param below are overwritten by the test)
.param leak=0.4n rpull=1e15
.subckt ramps
c1 vg1 0 2p
c2 vg2 0 2p
c3 vg3 0 2p
cd vd 0 4p
il1 vg1 0 {leak}
il2 vg2 0 {leak/2}
il3 vg3 0 {leak/4}
ild 0 vd {leak}
rp1 vg1 pv {rpull}
vpv pv 0 0.3
.ends
xc ramps
rh1 xc.vg1 hv1 1e15
rh2 xc.vg2 hv2 1e15
rh3 xc.vg3 hv3 1e15
rhd xc.vd hvd 1e15
lh1 hv1 hs1 1k
vh1 hs1 0 0
lh2 hv2 hs2 1k
vh2 hs2 0 0
lh3 hv3 hs3 1k
vh3 hs3 0 0
lhd hvd hsd 1k
vhd hsd 0 0
.control
set xp = xc
set xd = xc.vd
alter rh1 = 1e-3
alter rh2 = 1e-3
alter rh3 = 1e-3
alter rhd = 1e-3
set t1 = 0.9
set t2 = 0.7
set t3 = 0.61
set td = 0.43
.include $ROOT/benches/lib/hold.ctl
op
let d1 = v(xc.vg1)
let d2 = v(xc.vg2)
let d3 = v(xc.vg3)
let dd = v(xc.vd)
if $holdok = 1
  echo "held = $&d1 $&d2 $&d3 $&dd"
end
.endc
.end
