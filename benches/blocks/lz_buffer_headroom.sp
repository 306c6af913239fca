* lz_buffer: saturation margin of every device against the input common mode (schematic)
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
