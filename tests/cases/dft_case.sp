* test input for benches/lib/dft.ctl: a source with known harmonics, 3 MHz fundamental
* amplitudes a1, a2, a3 and phases chosen by the test (.param below are overwritten by it)
.param a1=0.1 a2=0.005 a3=0.001 p2=0.4 p3=1.1 dc=0.4
bsig out 0 v = {dc} + {a1}*sin(2*pi*3e6*time) + {a2}*sin(2*2*pi*3e6*time + {p2}) + {a3}*sin(3*2*pi*3e6*time + {p3})
rl out 0 1k
.control
set f0 = 3e6
set npp = 200
let per = 1/$f0
let dt = per/$npp
let t0 = 4e-6
let t1 = t0 + 10*per
tran $&dt $&t1 $&t0 $&dt
.include $ROOT/benches/lib/dft.ctl
echo "a1 = $&a1"
echo "a2 = $&a2"
echo "a3 = $&a3"
echo "npts = $&npts"
.endc
.end
