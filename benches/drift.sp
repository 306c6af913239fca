* LUZIA window drift: the ramp at a fixed trim from 0 to 85 C, lz_core alone, 100 us and 50 us
.include corner.inc
.include lib/fixture.inc
.param rsn=1 itrim=1u spd=0 tstart=5u
.option method=gear reltol=1e-4 rshunt=1e12 noinit
vvdd vdd 0 {vdd}
vstart sdrv 0 pulse(0 {vdd} {tstart} 2n 2n 1 2)

* COMMON-MODE LEVELS
bcm cm 0 v={vdd} < 1.1 ? (temper < 40 ? 0.385 : 0.343) : ({vdd} > 1.25 ? 0.250 : 0.322)
vref vcmr cm 0
vin in cm dc 0
vout out cm dc 0

* BIAS AND LOADS
iib ib 0 dc 5u
cvd xdut.vd 0 0.7p
cvpred vpred 0 50f
xdut vdd 0 in out start speed itrim vcmr ib xdut.vd vpred lz_core

.save v(xdut.vg1) v(xdut.vg2) v(xdut.vg3) v(xdut.vend) v(itrim)

.control
set num_threads=1
optran 1 1 1 1u 200u 0
set xp = xdut
set tstart = 5e-6
let vs = @vvdd[dc]
set vsup = $&vs
foreach win 100 50
  set tw = {$win}e-6
  if $win = 50
    alter vspeed dc = $vsup
  else
    alter vspeed dc = 0
  end

* TRIM AT 27 C
  option temp=27
.include lib/trim.ctl
  let itr_ua = $itr*1e6
  echo "drift {$win}: ITRIM = $&itr_ua uA, trimmed at 27 C, kept at every temperature"

* RAMP AT EACH TEMPERATURE
* 27 C first, the reference of the others. A loop variable named temp would set the option itself.
  set ref = 0
  foreach deg 27 0 85
    option temp=$deg
    setplot const
    let tsim = $tstart + 1.6*$tw
    let tmax = $tw/400
    tran $&tmax $&tsim
    let e1 = v(xdut.vg1) - v(xdut.vend)
    let e2 = v(xdut.vg2) - v(xdut.vend)
    let e3 = v(xdut.vg3) - v(xdut.vend)
    let c1 = -1
    let c2 = -1
    let c3 = -1
    meas tran c1 when e1=0 fall=1
    meas tran c2 when e2=0 fall=1
    meas tran c3 when e3=0 fall=1
    let tlast = c1
    let tlast = tlast + (c2 - tlast)*(c2 gt tlast)
    let tlast = tlast + (c3 - tlast)*(c3 gt tlast)
    let found = (c1 gt 0) and (c2 gt 0) and (c3 gt 0)
    if found
      let wus = (tlast - $tstart)*1e6
      echo "window{$win}_t{$deg}_us = $&wus"
      if $deg = 27
        set ref = $&wus
      else
        if $ref > 0
* a shorter window reaches the end level early, 40 dB x its shortfall above the line there; a longer
* one falls short of the end level at the window's end by 40 dB x (1 - w27/w)
          let pct = 100*($&wus - $ref)/$ref
          let gdb = -0.4*pct/(1 + (pct gt 0)*pct/100)
          echo "drift{$win}_t{$deg}_pct = $&pct"
          echo "gain{$win}_t{$deg}_db = $&gdb"
        end
      end
    else
      echo "drift {$win} at $deg C: a gate never reached VEND within 1.6 windows: no figure"
    end
    destroy
  end
end
.endc
.end
