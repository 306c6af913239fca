* test input for benches/lib/loopgain.ctl: a loop whose gain is known in closed form
* T(s) = a0 k / ((1 + s/w1)(1 + s/w2)(1 + ro YL)), k = rf2/(rf1 + rf2), YL = 1/rl + 1/(rf1 + rf2)
* (.param below are overwritten by the test)
.param a0=1000 c1=1.59n c2=10.6p ro=100 rl=1k rf1=9k rf2=1k
e1 a 0 0 x {a0}
r1 a b 1k
cp1 b 0 {c1}
e2 c 0 b 0 1
r2 c d 1k
cp2 d 0 {c2}
e3 e 0 d 0 1
ro e obuf {ro}
vinj out obuf dc 0 ac 0
iinj 0 out dc 0 ac 0
rl out 0 {rl}
rf1 out x {rf1}
rf2 x 0 {rf2}
iin 0 x dc 0 ac 0
.control
.include $ROOT/benches/lib/loopgain.ctl
if $lgok = 1
  echo "pm_deg = $pmv"
  echo "ugf_mhz = $ugv"
end
echo "lgok = $lgok"
.endc
.end
