* LUZIA hd3: third harmonic at 200 mVpp output, 3 MHz, minimum gain (ramp held at its start)
*
* Method: START held low, so every ramp node sits at its precharge level (the ramp's start, minimum
* gain) with the bootstrap caps working. |Zt| at 3 MHz from an AC run sets the Norton current for
* 100 mV of output amplitude; a transient settles 4 us and records 10 periods (4 to 7.333 us) on a
* uniform grid (200 points a period); the harmonics come from a discrete Fourier sum over exactly
* those 10 periods (benches/lib/dft.ctl). The current is scaled once more from the first transient's fundamental so the
* output is 200 mVpp within a few tenths of a percent.
* Prints zt_kohm, vout_mvpp, hd2_dbc and hd3_dbc.
.include $ROOT/spice/luzia_channel.spice
.include $ROOT/benches/lib/fixture.inc
.param rsn=1 itrim=1u spd=0
.option method=gear reltol=1e-4
vvdd vdd 0 {vdd}
* START held low: the ramp is held at its start
vstart sdrv 0 dc 0
iin tret in dc 0 ac 1 sin(0 1u 3e6 0)
xdut vdd 0 in out start speed itrim luzia_channel
.control
set num_threads=1
set f0 = 3e6
ac lin 1 3e6 3e6
let zt = abs(v(out))
let ztk = zt/1e3
echo "zt_kohm = $&ztk"
let ia = 0.1/zt
set ia = $&ia
set npp = 200
foreach pass 1 2
  alter @iin[sin] = [ 0 $ia $f0 0 ]
  let per = 1/$f0
  let dt = per/$npp
  let t0 = 4e-6
  let t1 = t0 + 10*per
  tran $&dt $&t1 $&t0 $&dt
.include $ROOT/benches/lib/dft.ctl
  let ianew = $ia*0.1/a1
  set ia = $&ianew
end
echo "samples in the Fourier window: $&npts"
let vpp = 2*a1*1e3
let hd2 = 20*log10(a2/a1)
let hd3 = 20*log10(a3/a1)
echo "vout_mvpp = $&vpp"
echo "hd2_dbc = $&hd2"
echo "hd3_dbc = $&hd3"
.endc
.end
