* lz_ramp_law: gain law of lz_replica + lz_ramp + lz_fbnet (schematic), tt 27 C 1.2 V
* Run from a run folder that holds the xschem netlists lz_replica.spice, lz_ramp.spice,
* lz_fbnet.spice and a copy of benches/blocks/.spiceinit:  ngspice -b <path>/lz_ramp_law.sp
* IN held at 0.40 V, OUT at 0.40 V + 5 mV DC probe (ideal sources, bench only): R(t) = 5 mV / I(IN).
* VCMR = 0.40 V, IB from an ideal 5 uA sink, ITRIM 1 uA through 10 MOhm || 0.2 pF,
* START rises at 2 us through 1 kOhm with 2 ns edges; the window starts there (t' = t - 2 us).
* Prints per case: err_max / err_min = deviation in dB from the line through (0, 0.5k) and
* (T, 50k) over the middle 90 % of the window, r_start, r_end (at T), t_5k and t_25k
* (ideal 0.5 T and 0.849 T), and each ramp node's lowest voltage.
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include lz_replica.spice
.include lz_ramp.spice
.include lz_fbnet.spice
vdd vdd 0 1.2
vcm vcmr 0 0.4
iib ib 0 5u
itr 0 itrim dc 1u
rtr itrim 0 10meg
ctr itrim 0 0.2p
vst stin 0 pulse(0 1.2 2u 2n 2n 1 2)
rst stin start 1k
vsp speed 0 dc 0
vin in 0 0.4
vout out 0 0.405
XR vdd 0 vcmr ib v0 vpre1 vpre2 vpre3 vpred lz_replica
XA vdd 0 start speed itrim v0 vpre1 vpre2 vpre3 vpred out vg1 vg2 vg3 vd lz_ramp
XF in out vg1 vg2 vg3 0 lz_fbnet
.option method=gear reltol=1e-4
.save v(vg1) v(vg2) v(vg3) v(vd) i(vin)
.control
set num_threads=1
* cases: speed level (0/1.2 V), window T (us), ITRIM (uA)
compose csp values 0 1.2 0 0
compose ctw values 100 50 100 100
compose cit values 1.0 1.0 0.7 1.4
let k = 0
while k < 4
  let sp = csp[k]
  let tw = ctw[k]*1e-6
  let it = cit[k]*1e-6
  alter vsp dc = sp
  alter itr dc = it
  let tstop = 2e-6 + 1.6*tw
  let tmax = tw/500
  tran $&tmax $&tstop 0 $&tmax
  let r = 0.005/i(vin)
  let tt = time - 2e-6
  let lg = 20*log10(r/500)
  let err = lg - 40*tt/tw
  let ta = 2e-6 + 0.05*tw
  let tb = 2e-6 + 0.95*tw
  let te = 2e-6 + tw
  meas tran err_max max err from=$&ta to=$&tb
  meas tran err_min min err from=$&ta to=$&tb
  meas tran r_start find r at=1.9e-6
  meas tran r_end find r at=$&te
  meas tran t5k when r=5000 cross=1
  meas tran t25k when r=25000 cross=1
  meas tran vg1_min min v(vg1) from=0 to=$&tstop
  meas tran vg2_min min v(vg2) from=0 to=$&tstop
  meas tran vg3_min min v(vg3) from=0 to=$&tstop
  meas tran vd_min min v(vd) from=0 to=$&te
  let t_5k = (t5k - 2e-6)*1e6
  let t_25k = (t25k - 2e-6)*1e6
  let twu = ctw[k]
  let itu = cit[k]
  echo "case: SPEED = $&sp V, T = $&twu us, ITRIM = $&itu uA"
  print err_max err_min r_start r_end t_5k t_25k vg1_min vg2_min vg3_min vd_min
  if k = 0
    wrdata lz_ramp_law_100.txt r v(vg1) v(vg2) v(vg3) v(vd) err
  end
  if k = 1
    wrdata lz_ramp_law_50.txt r v(vg1) v(vg2) v(vg3) v(vd) err
  end
  let k = k + 1
end
.endc
.end
