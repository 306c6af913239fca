* LUZIA headroom: DC levels and the saturation margin of every current source, cascode and sink
.include $ROOT/spice/luzia_channel.spice
.include $ROOT/benches/lib/fixture.inc
.param rsn=1 itrim=1u spd=0 tstart=5u
.option method=gear reltol=1e-4
vvdd vdd 0 {vdd}
vstart sdrv 0 pulse(0 {vdd} {tstart} 2n 2n 1 2)
iin tret in dc 0 ac 0
xdut vdd 0 in out start speed itrim luzia_channel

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

* DEVICES
* VDS - VDSAT from PSP (both magnitudes); diodes and switches are left out
set devs = ( xbias.xm2.nsg13_lv_nmos xbias.xm2c.nsg13_lv_nmos xbias.xm3.nsg13_lv_pmos xbias.xm3c.nsg13_lv_pmos xbias.xm4.nsg13_lv_pmos xbias.xm4c.nsg13_lv_pmos xbias.xm5.nsg13_lv_nmos xbias.xm5c.nsg13_lv_nmos )
set devs = ( $devs xbias.xm10.nsg13_lv_nmos xbias.xm11.nsg13_lv_nmos xbias.xm12.nsg13_lv_nmos xbias.xm13.nsg13_lv_nmos xbias.xm14.nsg13_lv_nmos )
set devs = ( $devs xbias.xm20.nsg13_lv_nmos xbias.xm21.nsg13_lv_nmos xbias.xm22.nsg13_lv_nmos xbias.xm23.nsg13_lv_nmos xbias.xm24.nsg13_lv_nmos )
set devs = ( $devs xin.xmn.nsg13_lv_nmos xin.xmnc.nsg13_lv_nmos xin.xml.nsg13_lv_nmos xin.xmns.nsg13_lv_nmos xin.xmb2.nsg13_lv_nmos )
set devs = ( $devs xin.xmp.nsg13_lv_pmos xin.xmpc.nsg13_lv_pmos xin.xmpr.nsg13_lv_pmos xin.xmpcr.nsg13_lv_pmos xin.xmpm.nsg13_lv_pmos xin.xmb1.nsg13_lv_pmos )
set devs = ( $devs xin.xmprf.nsg13_lv_pmos xin.xmprfc.nsg13_lv_pmos xin.xmpl.nsg13_lv_pmos xin.xmplc.nsg13_lv_pmos xin.xmpb2.nsg13_lv_pmos )
set devs = ( $devs xv1.xmta.nsg13_lv_pmos xv1.xmtb.nsg13_lv_pmos xv1.xm1.nsg13_lv_pmos xv1.xm2.nsg13_lv_pmos xv1.xmp5.nsg13_lv_pmos xv1.xmt.nsg13_lv_nmos xv1.xxa.nsg13_lv_nmos )
set devs = ( $devs xv2.xmta.nsg13_lv_pmos xv2.xmtb.nsg13_lv_pmos xv2.xm1.nsg13_lv_pmos xv2.xm2.nsg13_lv_pmos xv2.xmp5.nsg13_lv_pmos xv2.xmt.nsg13_lv_nmos xv2.xxa.nsg13_lv_nmos )
set devs = ( $devs xbuf.xmta.nsg13_lv_pmos xbuf.xmtb.nsg13_lv_pmos xbuf.xm1.nsg13_lv_pmos xbuf.xm2.nsg13_lv_pmos xbuf.xm3.nsg13_lv_nmos xbuf.xm4.nsg13_lv_nmos xbuf.xm3c.nsg13_lv_nmos xbuf.xm4c.nsg13_lv_nmos xbuf.xm5.nsg13_lv_nmos xbuf.xm6.nsg13_lv_pmos xbuf.xmpr.nsg13_lv_pmos )

* RAMP'S START (START low)
tran 20n 4.9u
let worst = 10
set worstat = none
foreach d $devs
  let m = @n.xdut.xl.{$d}[vds] - @n.xdut.xl.{$d}[vdss]
  if m lt worst
    let worst = m
    set worstat = $d
  end
end
let wmv = worst*1e3
echo "start: smallest margin $&wmv mV at $worstat"
let hstart = worst
set hstart = $&hstart
let n = length(time)
let vcm = v(in)[n-1]
let vout1 = v(xdut.xl.out1)[n-1]
let vref1 = v(xdut.xl.ref1)[n-1]
let vv0 = v(xdut.xl.xcore.v0)[n-1]
let vp1 = v(xdut.xl.xcore.vpre1)[n-1]
let vp2 = v(xdut.xl.xcore.vpre2)[n-1]
let vp3 = v(xdut.xl.xcore.vpre3)[n-1]
let vpd = v(xdut.xl.vpred)[n-1]
let vsa = v(xdut.xl.xv1.sa)[n-1]
echo "vcm_v = $&vcm"
echo "out1_v = $&vout1"
echo "ref1_v = $&vref1"
echo "v0_v = $&vv0"
echo "vpre1_v = $&vp1"
echo "vpre2_v = $&vp2"
echo "vpre3_v = $&vp3"
echo "vpred_v = $&vpd"
let vtop = $vsup - vp1
echo "vdd_minus_vpre_v = $&vtop"
let vtail = $vsup - vsa
echo "vga1_tail_room_v = $&vtail"

* TRIM AT THE CORNER, THEN THE WINDOW'S END (sinks running)
.include $ROOT/benches/lib/trim.ctl
let tend = $tstart + $tw - 0.1e-6
set tstopv = $&tend
tran $&tmax $&tend
.include $ROOT/benches/lib/tranok.ctl
let worst = 10
set worstat = none
foreach d $devs
  let m = @n.xdut.xl.{$d}[vds] - @n.xdut.xl.{$d}[vdss]
  if m lt worst
    let worst = m
    set worstat = $d
  end
end
let wmv = worst*1e3
echo "end: smallest margin $&wmv mV at $worstat"
let h = worst
let h = h + ($hstart - h)*($hstart lt h)
let hmv = h*1e3
if $tranok = 1
  echo "headroom_mv = $&hmv"
end
.endc
.end
