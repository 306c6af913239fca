lz_buffer: saturation margin of every device against the input common mode (schematic)
* Run from a run folder holding .spiceinit (benches/blocks/.spiceinit) and the netlist
* lz_buffer.spice written there by xschem from xschem/lz_buffer.sch; then: ngspice -b lz_buffer_headroom.sp
* Corners: change mos_tt/res_typ/cap_typ, .temp, vdd, and ib and vout to the corner's (lz_bias's
* sink and the channel's OUT, headroom bench, schematic): tt 5.05 uA 0.322 V; ss_cold (mos_ss res_wcs
* cap_wcs 0 C 1.08 V) 3.91 uA 0.383 V; ss_hot (the same at 85 C) 5.49 uA 0.342 V; ff_hot (mos_ff
* res_bcs cap_bcs 85 C 1.32 V) 7.36 uA 0.251 V.
* Both inputs at vcm; EINN closes the loop so that OUT sits at vout with no load current, as in the
* channel (the network carries no DC). Margin: VDS - vdss (PSP, magnitudes), mV.
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include lz_buffer.spice
.temp 27
.param vdd=1.2 ib=5.05u vout=0.322 vcm=0.40
.option method=gear reltol=1e-4
vdd vdd 0 {vdd}
vss vss 0 0
vcm inp 0 {vcm}
vo vo 0 {vout}
einn inn inp out vo 1
ib1 ib 0 {ib}
x1 vdd vss inp inn out ib lz_buffer
cl out 0 2p
.control
set num_threads=1
set nd = ( m3 m3c m4 m4c m5 )
set pd = ( mta mtb m1 m2 m6 mpr )
foreach vc 0.30 0.35 0.40 0.45
  alterparam vcm = $vc
  reset
  tran 5n 3u
  let worst = 10
  foreach d $nd
    let m = @n.x1.x{$d}.nsg13_lv_nmos[vds] - @n.x1.x{$d}.nsg13_lv_nmos[vdss]
    let mmv = m*1e3
    echo "margin_{$d}_at_{$vc} = $&mmv"
    let worst = worst + (m - worst)*(m lt worst)
  end
  foreach d $pd
    let m = @n.x1.x{$d}.nsg13_lv_pmos[vds] - @n.x1.x{$d}.nsg13_lv_pmos[vdss]
    let mmv = m*1e3
    echo "margin_{$d}_at_{$vc} = $&mmv"
    let worst = worst + (m - worst)*(m lt worst)
  end
  let worst_mv = worst*1e3
  let n = length(time)
  let vo1 = v(x1.o1)[n-1]
  let vda = v(x1.da)[n-1]
  let idd = -1e6*i(vdd)[n-1]
  echo "smallest_margin_at_{$vc} = $&worst_mv"
  echo "o1_v_at_{$vc} = $&vo1"
  echo "da_v_at_{$vc} = $&vda"
  echo "idd_ua_at_{$vc} = $&idd"
end
.endc
.end
