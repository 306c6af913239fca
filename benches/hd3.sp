* LUZIA hd3: harmonics at a set output level, 200 mVpp unless swept, 3 MHz, minimum gain
.include $ROOT/spice/luzia_channel.spice
.include $ROOT/benches/lib/fixture.inc
.param rsn=1 itrim=1u spd=0
* OUTPUT LEVEL, MVPP
.param vopp_mv=200
.csparam vopp_mv={vopp_mv}
.option method=gear reltol=1e-4
vvdd vdd 0 {vdd}
* START held low: every ramp node at its start level, the bootstrap working
vstart sdrv 0 dc 0
iin tret in dc 0 ac 0 sin(0 1u 3e6 0)
xdut vdd 0 in obuf out start speed itrim luzia_loop
* LOOP BREAK, shorted in the transient
vinj out obuf dc 0 ac 0
iinj 0 out dc 0 ac 0

.control
set num_threads=1
* a failed operating point falls back to 200 us of transient, long enough for the bias loops and V0
optran 1 1 1 1u 200u 0
set f0 = 3e6
set npp = 200
let vamp = vopp_mv/2000
let vtol = vopp_mv/100
echo "target at OUT: $&vopp_mv mVpp, amplitude $&vamp V, within $&vtol mV"

* LOOP GAIN AT THE START
.include $ROOT/benches/lib/loopgain.ctl
meas ac tg3 find tdb at=3e6
let tg3v = 10^(tg3/20)
set tg3s = $&tg3
echo "start loop gain at 3 MHz: $&tg3v"
if $lgok = 1
  echo "ugf_start_mhz: $ugv"
end

* TRANSIMPEDANCE AND FIRST DRIVE
alter @iin[acmag] = 1
ac lin 1 3e6 3e6
let zt = abs(v(out))
let ztk = zt/1e3
echo "zt_kohm = $&ztk"
let ia = vamp/zt
set ia = $&ia
alter @iin[acmag] = 0

* DRIVE SCALED UNTIL THE OUTPUT IS AT THE TARGET WITHIN 1 %
set levelok = 0
foreach pass 1 2 3 4 5
  if $levelok = 0
    alter @iin[sin] = [ 0 $ia $f0 0 ]
    let per = 1/$f0
    let dt = per/$npp
    let t0 = 4e-6
    let t1 = t0 + 10*per
    set t0s = $&t0
    set t1s = $&t1
    tran $&dt $&t1 $&t0 $&dt
    set tstopv = $t1s
    .include $ROOT/benches/lib/tranok.ctl
    meas tran o1hi max v(xdut.out1) from=$t0s to=$t1s
    meas tran o1lo min v(xdut.out1) from=$t0s to=$t1s
    meas tran inhi max v(in) from=$t0s to=$t1s
    meas tran inlo min v(in) from=$t0s to=$t1s
    let o1pp = (o1hi - o1lo)*1e3
    let inpp = (inhi - inlo)*1e3
    set o1s = $&o1pp
    set ins = $&inpp
.include $ROOT/benches/lib/dft.ctl
    let vpp = 2*a1*1e3
    echo "pass $pass: drive $ia A, output $&vpp mVpp"
    if (abs(vpp - vopp_mv) lt vtol) and ($tranok = 1)
      set levelok = 1
    else
      let ianew = $ia*vamp/a1
      set ia = $&ianew
    end
  end
end
echo "samples in the Fourier window: $&npts"
if $levelok = 1
  let hd2 = 20*log10(a2/a1)
  let hd3 = 20*log10(a3/a1)
  echo "vout_mvpp = $&vpp"
  echo "out1_mvpp = $o1s"
  echo "in_mvpp = $ins"
  echo "hd2_dbc = $&hd2"
  echo "hd3_dbc = $&hd3"
  if $lgok = 1
    echo "tstart3_db = $tg3s"
  end
else
  echo "hd3: the output did not come within 1 % of $&vopp_mv mVpp in five passes: no figure"
end
.endc
.end
