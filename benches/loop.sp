* LUZIA loop: main-loop phase margin, crossover and closed-loop bandwidth at nine frozen ramp points
.include $ROOT/spice/luzia_channel.spice
.include $ROOT/benches/lib/fixture.inc
.param rsn=1 itrim=1u spd=0 tstart=5u
.option method=gear reltol=1e-4
vvdd vdd 0 {vdd}
vstart sdrv 0 pulse(0 {vdd} {tstart} 2n 2n 1 2)
iin tret in dc 0 ac 0
xdut vdd 0 in obuf out start speed itrim luzia_loop

* LOOP BREAK AT THE BUFFER OUTPUT
vinj out obuf dc 0 ac 0
iinj 0 out dc 0 ac 0

* RESONANT ELEMENT
* Butterworth-Van Dyke: 1.2 kOhm, 127 uH, 22.1 pF in series, C0 = 22 pF across; switched in for
* the second pass in place of the fixture's rsrc (off: 1 TOhm and 1 aF)
rbvd in m1 1e12 noisy={rsn}
lbvd m1 m2 127u
cbvd m2 tret 22.1p
rbvdc m2 tret 1e12
cbvd0 in tret 1e-18

* RAMP HOLDS
rh1 xdut.vg1 hv1 1e15 noisy=0
rh2 xdut.vg2 hv2 1e15 noisy=0
rh3 xdut.vg3 hv3 1e15 noisy=0
rhd xdut.vd hvd 1e15 noisy=0
vh1 hv1 0 0
vh2 hv2 0 0
vh3 hv3 0 0
vhd hvd 0 0

.control
set num_threads=1
set xp = xdut
set tstart = 5e-6
set tw = 100e-6
set win = 100
let vs = @vvdd[dc]
set vsup = $&vs
let fres = 1/(2*pi*sqrt(127e-6*22.1e-12))
let qm = 2*pi*fres*127e-6/1.2e3
let k2 = 22.1/(22.1 + 22)
echo "element: series resonance $&fres Hz, Q $&qm, k2 $&k2"

* TRIM AT THE CORNER
.include $ROOT/benches/lib/trim.ctl

* TRIMMED RAMP
let tend = $tstart + $tw
let tstop = tend + 1e-6
tran $&tmax $&tstop
set l1 = ( )
set l2 = ( )
set l3 = ( )
set ld = ( )
foreach pct 0 12.5 25 37.5 50 62.5 75 87.5 100
  let tk = $tstart + $pct*$tw/100
  meas tran h1 find v(xdut.vg1) at=$&tk
  meas tran h2 find v(xdut.vg2) at=$&tk
  meas tran h3 find v(xdut.vg3) at=$&tk
  meas tran hd find v(xdut.vd) at=$&tk
  set l1 = ( $l1 $&h1 )
  set l2 = ( $l2 $&h2 )
  set l3 = ( $l3 $&h3 )
  set ld = ( $ld $&hd )
end

* FROZEN POINTS
.include $ROOT/benches/lib/freeze.ctl
set k = 0
foreach pct 0 12.5 25 37.5 50 62.5 75 87.5 100
  let kk = $k + 1
  set k = $&kk
  set t1 = $l1[$k]
  set t2 = $l2[$k]
  set t3 = $l3[$k]
  set td = $ld[$k]
.include $ROOT/benches/lib/hold.ctl
  if $pct = 0
    set at = _start
  else
    set at = ""
  end
  foreach src 0 1
    if $src = 1
      alter rsrc = 1e12
      alter rbvd = 1.2e3
      alter cbvd0 = 22e-12
      set sfx = _bvd
    else
      alter rsrc = 1.2e3
      alter rbvd = 1e12
      alter cbvd0 = 1e-18
      set sfx = ""
    end
.include $ROOT/benches/lib/loopgain.ctl
    alter @iin[acmag] = 1
    ac dec 40 1e6 1e9
    let zdb = db(v(out))
    meas ac z3 find zdb at=3e6
    let zrel = zdb - z3
    let fbw = -1
    meas ac fbw when zrel=-3 fall=1 from=3e6
    let bwm = fbw/1e6
    alter @iin[acmag] = 0
    if ($trimok = 1) and ($holdok = 1)
      if $lgok = 1
        echo "point $pct %"
        echo "ugf{$at}{$sfx}_mhz = $ugv"
        echo "pm{$sfx}_deg = $pmv"
      else
        echo "point $pct % source{$sfx}: the loop gain never falls through 1: no margin"
      end
      if fbw gt 0
        echo "bw{$sfx}_mhz = $&bwm"
      else
        echo "point $pct % source{$sfx}: no -3 dB point below 1 GHz"
      end
    end
  end
end
.endc
.end
