* test input for benches/lib/tranok.ctl: an RC transient run to 1 us, judged against a stop time
* tstop_us set by the test (.param below is overwritten by the test)
.param tstop_us=1
v1 a 0 pulse(0 1 10n 1n 1n 1 2)
r1 a b 1k
c1 b 0 1p
vt t 0 {tstop_us}
.control
tran 1n 1u
let tstop = 1e-6*v(t)[0]
set tstopv = $&tstop
.include $ROOT/benches/lib/tranok.ctl
echo "tranok = $tranok"
.endc
.end
