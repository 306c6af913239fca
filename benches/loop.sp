* LUZIA loop: main-loop phase margin and closed-loop bandwidth at nine frozen ramp points
*
* Method (architecture, measurement conventions): the ramp is trimmed at the corner
* (benches/lib/trim.ctl; a trim outside the pin's 0.7 to 1.4 uA prints no figure), the trimmed
* 100 us transient runs once, and the ramp is frozen at 0, 12.5, ..., 100 % of the window
* (ITRIM = 0, START high, ramp nodes held through 100 MOhm). At each point:
* - loop gain by Middlebrook's double injection at the buffer output (luzia_loop's OBUF -> OUT,
*   benches/lib/loopgain.ctl): pm_deg at the first fall of |T| through 1;
* - bw_mhz: the frequency above 3 MHz where |Zt| = |v(out)/iin| falls 3 dB below its 3 MHz value.
* Each point is taken twice: with the plan's source (1.2 kOhm, resistive at every frequency: pm_deg,
* bw_mhz) and with a resonant element (pm_bvd_deg, bw_bvd_mhz; the project's own rows for the
* case of issue 4, item 1): a Butterworth-Van Dyke element, series branch 1.2 kOhm, 127 uH,
* 22.1 fF (resonant at 3 MHz with a mechanical Q of 2, a backed element) and 1 pF across it
* (the element's own capacitance, beside the fixture's 1 pF at IN). Above resonance its series
* branch turns reactive and IN sees the capacitances, which raises beta at the crossover.
* Prints itrim100_ua, then ugf_mhz, pm_deg and bw_mhz (and the _bvd_ ones) for each point.
.include $ROOT/spice/luzia_channel.spice
.include $ROOT/benches/lib/fixture.inc
.param rsn=1 itrim=1u spd=0 tstart=5u
.option method=gear reltol=1e-4
vvdd vdd 0 {vdd}
vstart sdrv 0 pulse(0 {vdd} {tstart} 2n 2n 1 2)
iin tret in dc 0 ac 0
xdut vdd 0 in obuf out start speed itrim luzia_loop
* loop-gain injection at the buffer output: vinj sets v(out) - v(obuf), iinj drives node out
vinj out obuf dc 0 ac 0
iinj 0 out dc 0 ac 0
* the resonant element (BVD), switched in for the second pass in place of the fixture's rsrc
rbvd in m1 1e12 noisy={rsn}
lbvd m1 m2 127u
cbvd m2 tret 22.1f
rbvdc m2 tret 1e12
cbvd0 in tret 1e-18
* frozen-point holds: open (1e15 Ohm) during the transients, 100 MOhm when frozen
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
* (1) trim at the corner
.include $ROOT/benches/lib/trim.ctl
* (2) the trimmed ramp to the window's end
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
* (3) the frozen points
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
  foreach src 0 1
    if $src = 1
      alter rsrc = 1e12
      alter rbvd = 1.2e3
      alter cbvd0 = 1e-12
      set sfx = _bvd
    else
      alter rsrc = 1.2e3
      alter rbvd = 1e12
      alter cbvd0 = 1e-18
      set sfx = ""
    end
    unset pmv
    unset bwv
.include $ROOT/benches/lib/loopgain.ctl
    * closed-loop transimpedance
    alter @iin[acmag] = 1
    ac dec 40 1e6 1e9
    let zdb = db(v(out))
    meas ac z3 find zdb at=3e6
    let zrel = zdb - z3
    meas ac fbw when zrel=-3 fall=1 from=3e6
    let bwm = fbw/1e6
    set bwv = "$&bwm"
    echo "point $pct % source{$sfx}: ugf_mhz = $ugv"
    if $trimok = 1
      echo "pm{$sfx}_deg = $pmv"
      echo "bw{$sfx}_mhz = $bwv"
    end
  end
end
.endc
.end
