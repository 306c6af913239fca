* LUZIA tgc: the echo transient, the channel's main function
*
* Method (architecture, measurement conventions): START low for 5 us, then released; a 3 MHz echo
* whose peak current decays 40 dB dB-linearly over the 100 us window (100 uA to 1 uA) drives the
* Norton source. With the gain rising 40 dB along the same window the output envelope stays flat.
* Run 1 at nominal ITRIM = 1 uA (time step at most 5 ns, 67 points a period, so a sampled peak
* reads at most 0.1 % low): the output is written to tgc_nominal.txt, the supply power is
* averaged over the window, and each ramp node's lowest voltage is taken (design review R2).
* Run 2, the ramp alone: the trim at the corner (benches/lib/trim.ctl). Run 3, the echo again
* with the trimmed ITRIM: tgc_trimmed.txt. The post script benches/lib/tgc_post.tcl reads both files
* and prints ripple_db and trimmed_ripple_db: the output envelope's max over min over the middle 90 %.
* Prints power_mw, idd_ma, vmin_vg1..3_v, vmin_vd_v, itrim100_ua here.
.include $ROOT/spice/luzia_channel.spice
.include $ROOT/benches/lib/fixture.inc
.param rsn=1 itrim=1u spd=0 tstart=5u tw=100u
.option method=gear reltol=1e-4
vvdd vdd 0 {vdd}
vstart sdrv 0 pulse(0 {vdd} {tstart} 2n 2n 1 2)
* the echo: 3 MHz, 100 uA peak at the window's start, falling 40 dB (x 1/100) by its end
* (v(eg) = 1 switches the echo on; the ramp-alone run sets it to 0)
bin tret in i = v(eg)*(time > {tstart} ? 100u*pow(10, -2*(time-{tstart})/{tw})*sin(2*pi*3e6*(time-{tstart})) : 0)
vecho eg 0 dc 1
xdut vdd 0 in out start speed itrim luzia_channel
.control
set num_threads=1
set xp = xdut.xl
set win = 100
* the window here must equal the .param tstart, tw above (the echo source uses those)
set tstart = 5e-6
set tw = 100e-6
let tend = $tstart + $tw
set tend = $&tend
let tsim = $tstart + 1.6*$tw
set tsim = $&tsim
let tmax = $tw/400
set tmax = $&tmax
echo "$tstart $tw 3e6" > tgc_window.txt
* run 1: the echo at nominal ITRIM
tran 5n $tend 0 5n
meas tran iavg avg i(vvdd) from=$tstart to=$tend
let pw = -iavg*@vvdd[dc]*1e3
let idd = -iavg*1e3
echo "power_mw = $&pw"
echo "idd_ma = $&idd"
meas tran m1 min v(xdut.xl.vg1) from=$tstart to=$tend
meas tran m2 min v(xdut.xl.vg2) from=$tstart to=$tend
meas tran m3 min v(xdut.xl.vg3) from=$tstart to=$tend
meas tran md min v(xdut.xl.vd) from=$tstart to=$tend
echo "vmin_vg1_v = $&m1"
echo "vmin_vg2_v = $&m2"
echo "vmin_vg3_v = $&m3"
echo "vmin_vd_v = $&md"
wrdata tgc_nominal.txt v(out)
* run 2: the ramp alone, for the trim at the corner
alter vecho dc = 0
.include $ROOT/benches/lib/trim.ctl
* run 3: the echo with the trimmed ITRIM
alter vecho dc = 1
if $trimok = 1
  tran 5n $tend 0 5n
  wrdata tgc_trimmed.txt v(out)
end
.endc
.end
