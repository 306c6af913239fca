* LUZIA noise: input-referred current noise at 3 MHz, maximum gain. Run by benches/frozen.tcl: pass 0
* trims the ramp, runs it and writes every node's voltage at the window's end; pass 1 takes the end
* point from them.
.include header.spice
.include cells.spice
.include $ROOT/spice/luzia_channel.spice
.include $ROOT/benches/lib/fixture.inc
.param rsn=0 itrim=1u spd=0 tstart=5u
.option method=gear reltol=1e-4
vvdd vdd 0 {vdd}
vstart sdrv 0 pulse(0 {vdd} {tstart} 2n 2n 1 2)
iin tret in dc 0 ac 1
xdut vdd 0 in out start speed itrim luzia_channel

* RAMP HOLDS, NOISELESS
rh1 xdut.xl.xcore.vg1 hv1 1e15 noisy=0
rh2 xdut.xl.xcore.vg2 hv2 1e15 noisy=0
rh3 xdut.xl.xcore.vg3 hv3 1e15 noisy=0
rhd xdut.xl.vd hvd 1e15 noisy=0
lh1 hv1 hs1 1k
vh1 hs1 0 0
lh2 hv2 hs2 1k
vh2 hs2 0 0
lh3 hv3 hs3 1k
vh3 hs3 0 0
lhd hvd hsd 1k
vhd hsd 0 0

* NODESETS OF THE POINT
* every node's voltage from the ramp at the window's end, written by benches/frozen.tcl (empty in
* pass 0)
.include ns.inc

.control
set num_threads=1
* a failed operating point falls back to 200 us of transient, long enough for the bias loops and V0
optran 1 1 1 1u 200u 0
set xp = xdut.xl.xcore
set xd = xdut.xl.vd
set tstart = 5e-6
set tw = 100e-6
set win = 100
let vs = @vvdd[dc]
set vsup = $&vs
if $pass = 0
  set npts = 2
.include $ROOT/benches/lib/rampstops.ctl
else
  alter iitrim dc = $itr
.include $ROOT/benches/lib/freeze.ctl
.include $ROOT/benches/lib/hold.ctl
  if $holdok = 1
    ac lin 1 3e6 3e6
    let zk = abs(v(out))/1e3
    echo "zt_kohm = $&zk"
* one point per summary, so the spectrum plot holds each device's share
    noise v(out) iin lin 3 2.9e6 3.1e6 1
    setplot previous
    let inpa = inoise_spectrum[1]*1e12
    let fmid = frequency[1]
    echo "noise taken at $&fmid Hz"
    set filetype=ascii
    write noise_contrib.raw
    echo "in_pa = $&inpa"

* SPECTRUM FOR THE DATASHEET, after the figure
    noise v(out) iin dec 10 1e5 3.2e7 0
    setplot previous
    let fsp = frequency
    let nsp = length(fsp)
    let f0sp = fsp[0]
    let f1sp = fsp[nsp-1]
    echo "spectrum: $&nsp points, $&f0sp to $&f1sp Hz"
    wrdata noise_spectrum.dat inoise_spectrum
  end
end
.endc
.end
