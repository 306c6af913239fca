* LUZIA tgc: the echo transient, the channel's main function
.include $ROOT/spice/luzia_channel.spice
.include $ROOT/benches/lib/fixture.inc
.param rsn=1 itrim=1u spd=0 tstart=5u tw=100u iecho=100u
.option method=gear reltol=1e-4
vvdd vdd 0 {vdd}
vstart sdrv 0 pulse(0 {vdd} {tstart} 2n 2n 1 2)
* ECHO
* 3 MHz, iecho peak at the window's start, falling 40 dB by its end; v(eg) = 0 turns it off
bin tret in i = v(eg)*(time > {tstart} ? {iecho}*pow(10, -2*(time-{tstart})/{tw})*sin(2*pi*3e6*(time-{tstart})) : 0)
vecho eg 0 dc 1
xdut vdd 0 in out start speed itrim luzia_channel
.control
set num_threads=1
* a failed operating point falls back to 200 us of transient, long enough for the bias loops and V0
optran 1 1 1 1u 200u 0
set xp = xdut.xl.xcore
set xd = xdut.xl.vd
set win = 100
* the window and echo here must equal the .param tstart, tw, iecho above
set tstart = 5e-6
set tw = 100e-6
set iecho = 100e-6
let tend = $tstart + $tw
set tend = $&tend
let tsim = $tstart + 1.6*$tw
set tsim = $&tsim
let tmax = $tw/400
set tmax = $&tmax
* the ideal output: the echo's peak times the 0.5 kOhm start, all along the window
let videal = $iecho*0.5e3
echo "ideal output envelope $&videal V"
echo "$tstart $tw 3e6 $&videal" > tgc_window.txt
* NOMINAL ITRIM
* 10 ns: 33 points a period, each peak read within 0.45 % (0.04 dB)
tran 10n $tend 0 10n
meas tran iavg avg i(vvdd) from=$tstart to=$tend
let pw = -iavg*@vvdd[dc]*1e3
let idd = -iavg*1e3
echo "power_mw = $&pw"
echo "idd_ma = $&idd"
meas tran m1 min v(xdut.xl.xcore.vg1) from=$tstart to=$tend
meas tran m2 min v(xdut.xl.xcore.vg2) from=$tstart to=$tend
meas tran m3 min v(xdut.xl.xcore.vg3) from=$tstart to=$tend
meas tran md min v(xdut.xl.vd) from=$tstart to=$tend
echo "vmin_vg1_v = $&m1"
echo "vmin_vg2_v = $&m2"
echo "vmin_vg3_v = $&m3"
echo "vmin_vd_v = $&md"
wrdata tgc_nominal.txt v(out)
* TRIM AT THE CORNER, RAMP ALONE
alter vecho dc = 0
.include $ROOT/benches/lib/trim.ctl
* TRIMMED ITRIM
alter vecho dc = 1
if $trimok = 1
  tran 10n $tend 0 10n
  wrdata tgc_trimmed.txt v(out)
end
.endc
.end
