* LUZIA replicaloop: phase margin of the start servo in lz_replica, START low and START high, on the
* leaf schematics (the loop cannot be broken inside the extracted core)
vdd vdd 0 {vdd}
* the channel's own VCM at each corner (headroom bench, START low), told apart by supply and temperature
bcm vcmr 0 v={vdd} < 1.1 ? (temper < 40 ? 0.385 : 0.343) : ({vdd} > 1.25 ? 0.250 : 0.322)
vsp speed 0 dc 0
vio io vcmr 0
vstl stl 0 dc 0
vsth sth 0 dc {vdd}

* START LOW, LOOP CLOSED
* An AC current into the servo node S, which every path of the loop crosses: T = Z_B/Z_A - 1
iibla ibla 0 5u
itrla 0 itrla dc 1u
rtrla itrla 0 10meg
ctrla itrla 0 0.2p
rstla stl stla 1k
XRla vdd 0 vcmr ibla v0la p1la p2la p3la pdla vela lz_replica
XAla vdd 0 stla speed itrla v0la p1la p2la p3la pdla io g1la g2la g3la vdla vela lz_ramp
XFla io io g1la g2la g3la 0 lz_fbnet
ijla 0 xrla.s dc 0 ac 1

* START LOW, LOOP OPEN
* 1 F on each follower output zeroes every return path without moving the operating point
iiblb iblb 0 5u
itrlb 0 itrlb dc 1u
rtrlb itrlb 0 10meg
ctrlb itrlb 0 0.2p
rstlb stl stlb 1k
XRlb vdd 0 vcmr iblb v0lb p1lb p2lb p3lb pdlb velb lz_replica
XAlb vdd 0 stlb speed itrlb v0lb p1lb p2lb p3lb pdlb io g1lb g2lb g3lb vdlb velb lz_ramp
XFlb io io g1lb g2lb g3lb 0 lz_fbnet
ijlb 0 xrlb.s dc 0 ac 1
c1lb p1lb 0 1
c2lb p2lb 0 1
c3lb p3lb 0 1

* START HIGH, LOOP CLOSED
iibha ibha 0 5u
itrha 0 itrha dc 1u
rtrha itrha 0 10meg
ctrha itrha 0 0.2p
rstha sth stha 1k
XRha vdd 0 vcmr ibha v0ha p1ha p2ha p3ha pdha veha lz_replica
XAha vdd 0 stha speed itrha v0ha p1ha p2ha p3ha pdha io g1ha g2ha g3ha vdha veha lz_ramp
XFha io io g1ha g2ha g3ha 0 lz_fbnet
ijha 0 xrha.s dc 0 ac 1

* START HIGH, LOOP OPEN
iibhb ibhb 0 5u
itrhb 0 itrhb dc 1u
rtrhb itrhb 0 10meg
ctrhb itrhb 0 0.2p
rsthb sth sthb 1k
XRhb vdd 0 vcmr ibhb v0hb p1hb p2hb p3hb pdhb vehb lz_replica
XAhb vdd 0 sthb speed itrhb v0hb p1hb p2hb p3hb pdhb io g1hb g2hb g3hb vdhb vehb lz_ramp
XFhb io io g1hb g2hb g3hb 0 lz_fbnet
ijhb 0 xrhb.s dc 0 ac 1
c1hb p1hb 0 1
c2hb p2hb 0 1
c3hb p3hb 0 1
.option method=gear reltol=1e-4
.control
set num_threads=1
ac dec 40 1 1g
let tl = v(xrlb.s)/v(xrla.s) - 1
let th = v(xrhb.s)/v(xrha.s) - 1
let tlm = db(tl)
let thm = db(th)
let tlp = 180*cph(tl)/pi
let thp = 180*cph(th)/pi
let ugf_l = -1
let ugf_h = -1
meas ac ugf_l when tlm=0 fall=1
meas ac ugf_h when thm=0 fall=1
if ugf_l < 0
  echo "replicaloop: START low, no crossover found"
  quit 1
end
if ugf_h < 0
  echo "replicaloop: START high, no crossover found"
  quit 1
end
let ph_l = -1000
let ph_h = -1000
meas ac ph_l find tlp at=$&ugf_l
meas ac ph_h find thp at=$&ugf_h
if ph_l < -999
  quit 1
end
if ph_h < -999
  quit 1
end
let pm = 180 + ph_l
let dc = tlm[0]
echo "START low: loop_dc_db = $&dc, ugf_hz = $&ugf_l"
echo "pm_deg = $&pm"
let pm = 180 + ph_h
let dc = thm[0]
echo "START high: loop_dc_db = $&dc, ugf_hz = $&ugf_h"
echo "pm_deg = $&pm"
.endc
.end
