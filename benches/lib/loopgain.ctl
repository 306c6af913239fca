* LUZIA loop gain by Middlebrook's double injection (control snippet; signoff inlines it where a
* deck .includes it). The deck breaks the loop with vinj from the driving node obuf to the driven
* node out (v(out) - v(obuf) = vinj) and drives node out with iinj; the Norton source iin is off.
* Voltage injection: Tv = -v(obuf)/v(out). Current injection: i_ab, the current from obuf into out
* (= -i(vinj)), gives Ti = -i_ab/(i_ab + i_z) with i_z = 1. Then T = (Tv Ti - 1)/(Tv + Ti + 2),
* which is the loop gain with the driver's output impedance and the load both in place. The
* unity-gain frequency is the first fall of |T| through 1; the margin is 180 deg plus the phase of
* T there (continuous phase, 0 deg at low frequency for negative feedback).
* After: $lgok (1 when |T| starts above 1 and falls through it), then $pmv (deg) and $ugv (MHz);
* ac analyses dec 20 from 100 kHz to 2 GHz.
alter @iin[acmag] = 0
alter @vinj[acmag] = 1
alter @iinj[acmag] = 0
ac dec 20 100e3 2e9
let tv = -v(obuf)/v(out)
set pv = $curplot
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 20 100e3 2e9
let iab = -i(vinj)
let ti = -iab/(iab + 1)
let tl = ({$pv}.tv*ti - 1)/({$pv}.tv + ti + 2)
let tdb = db(tl)
let tph = 180/pi*cph(tl)
* a loop that never falls through 1 has no margin: ugf starts at -1 and a failed measure keeps it
let ugf = -1
meas ac ugf when tdb=0 fall=1
unset pmv
unset ugv
set lgok = 0
if (ugf gt 0) and (tdb[0] gt 0)
  meas ac phu find tph at=ugf
  let pm = 180 + phu
  let ugfm = ugf/1e6
  set pmv = "$&pm"
  set ugv = "$&ugfm"
  set lgok = 1
end
alter @iinj[acmag] = 0
