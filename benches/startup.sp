* LUZIA startup: settling after power-up of supply current, OUT and the bias lines, and of the core's levels, START held low and high
.include $ROOT/spice/luzia_channel.spice
.include $ROOT/benches/lib/fixture.inc
.param rsn=1 itrim=1u spd=0
.option method=gear reltol=1e-4
vvdd vdd 0 pwl(0 0 10u {vdd})
vstart sdrv 0 pwl(0 0 10u 0)
iin tret in dc 0
xdut vdd 0 in out start speed itrim luzia_channel
.control
set num_threads=1
let vs = @vvdd[pwl][3]
set vsup = $&vs
foreach st 0 1
  if $st = 1
    alter @vstart[pwl] = [ 0 0 10u $vsup ]
  end
  tran 100n 300u 0 100n uic
  meas tran ifin avg i(vvdd) from=280u to=300u
  meas tran ofin avg v(out) from=280u to=300u
  let tl = 0
  let bad = abs(i(vvdd) - ifin) gt 0.01*abs(ifin)
  let x = vecmax(bad*time)
  let tl = tl + (x - tl)*(x gt tl)
  let bad = abs(v(out) - ofin) gt 5e-3
  let x = vecmax(bad*time)
  let tl = tl + (x - tl)*(x gt tl)
  foreach nd ib_in ib_v1 ib_v2 ib_buf ib_rep
    meas tran nfin avg v(xdut.xl.$nd) from=280u to=300u
    let bad = abs(v(xdut.xl.$nd) - nfin) gt 5e-3
    let x = vecmax(bad*time)
    let tl = tl + (x - tl)*(x gt tl)
  end
* THE CORE'S LEVELS
* shown beside the row: the replica's levels, and with START low the ramp's start levels (with
* START high the ramp runs from power-up)
  let tc = 0
  set nodes = ( vpred xcore.v0 xcore.vend )
  if $st = 0
    set nodes = ( $nodes vd xcore.vg1 xcore.vg2 xcore.vg3 )
  end
  foreach nd $nodes
    meas tran nfin avg v(xdut.xl.$nd) from=280u to=300u
    let bad = abs(v(xdut.xl.$nd) - nfin) gt 5e-3
    let x = vecmax(bad*time)
    let tc = tc + (x - tc)*(x gt tc)
    let xu = x*1e6
    echo "START high=$st: $nd settles at $&xu us"
  end
  let tcu = tc*1e6
  echo "levels_settle_us = $&tcu"
  let tus = tl*1e6
  let iua = -ifin*1e6
  echo "START high=$st: idd_ua = $&iua"
  echo "START high=$st: vout_v = $&ofin"
  echo "settle_us = $&tus"
end
.endc
.end
