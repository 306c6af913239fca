* LUZIA biasloop: phase margin of the input stage's bias loop, fed by lz_bias
vdd vdd 0 {vdd}
vss vss 0 0

* LOOP CLOSED
* The loop has no break point at a pin: T = Z_B/Z_A - 1 from the impedance at IB of the two copies
xbiasa vdd vss iba o2a o3a o4a o5a lz_bias
v2a o2a vss 0.8
v3a o3a vss 0.8
v4a o4a vss 0.8
v5a o5a vss 0.8
xina vdd vss ina out1a ref1a vcmra iba vss lz_input
iinja vss iba dc 0 ac 1
* servo output bounded to the rails so that Newton cannot wander to a non-physical IN
bsva sva vss v = max(0, min({vdd}, 0.4 + 1000*(v(out1a)-v(ref1a))))
rsva sva ina 1g
cina ina vss 1p
rta ina ta 1.2k
cta ta vss 1n
cla out1a vss 0.3p

* LOOP OPEN
* 1 F from MPM's control node to VDD zeroes the only return path into IB without moving the DC point
xbiasb vdd vss ibb o2b o3b o4b o5b lz_bias
v2b o2b vss 0.8
v3b o3b vss 0.8
v4b o4b vss 0.8
v5b o5b vss 0.8
xinb vdd vss inb out1b ref1b vcmrb ibb vss lz_input
iinjb vss ibb dc 0 ac 1
bsvb svb vss v = max(0, min({vdd}, 0.4 + 1000*(v(out1b)-v(ref1b))))
rsvb svb inb 1g
cinb inb vss 1p
rtb inb tb 1.2k
ctb tb vss 1n
clb out1b vss 0.3p
cgnd xinb.sd vdd 1
.nodeset v(ina)=0.4 v(out1a)=0.4 v(ref1a)=0.4 v(inb)=0.4 v(out1b)=0.4 v(ref1b)=0.4
.nodeset v(xina.rep)=0.4 v(xina.pg)={vdd-0.45} v(iba)={vdd-0.45} v(xina.vbnc)=0.68 v(xina.vbpc)={vdd-0.75}
.nodeset v(xbiasa.vn)=0.27 v(xbiasa.vnc)=0.45 v(xbiasa.vp)={vdd-0.45} v(xbiasa.vpc)={vdd-0.65} v(xbiasa.x)=0
.nodeset v(xbiasb.vn)=0.27 v(xbiasb.vnc)=0.45 v(xbiasb.vp)={vdd-0.45} v(xbiasb.vpc)={vdd-0.65} v(xbiasb.x)=0
.nodeset v(xinb.rep)=0.4 v(xinb.pg)={vdd-0.45} v(ibb)={vdd-0.45} v(xinb.vbnc)=0.68 v(xinb.vbpc)={vdd-0.75}
.control
set num_threads=1
op
* both copies must sit at the same point (the 1 F cap carries no DC)
let dvib_mV = 1000*abs(v(iba)-v(ibb))
let vib = v(iba)
let servo_mV = 1000*abs(v(out1a)-v(ref1a))
echo "ib_node_V = $&vib  copies_differ_mV = $&dvib_mV  out1_minus_ref1_mV = $&servo_mV"
* a failed operating point (ngspice then falls back to a transient one) shows as copies that differ
* or a servo that has not closed: fail the run rather than print a margin of a wrong point
if dvib_mV > 1
  echo "biasloop: operating point not found (copies differ)"
  quit 1
end
if servo_mV > 5
  echo "biasloop: operating point not found (servo open)"
  quit 1
end
ac dec 40 10 10g
let tl = v(ibb)/v(iba) - 1
let tdb = db(tl)
let tph = 180/pi*cph(tl)
meas ac t0_db find tdb at=100
* no crossing: the run fails below and prints no pm_deg
let fc = -1
meas ac fc when tdb=0 fall=last
if fc > 0
  meas ac phc find tph at=fc
  let pm = 180 + phc
  let fc_MHz = fc/1e6
  echo "loop_gain_dc_dB = $&t0_db"
  echo "ugf_MHz = $&fc_MHz"
  echo "pm_deg = $&pm"
else
  echo "biasloop: no unity-gain crossing found"
  quit 1
end
.endc
.end
