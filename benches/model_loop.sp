* LUZIA model: the channel's loop at 3 MHz against VD, gates held off and on
.include header.spice
.include cells.spice
.include $ROOT/spice/luzia_channel.spice
.include $ROOT/benches/lib/fixture.inc
.param rsn=1 itrim=1u spd=0
.option method=gear reltol=1e-4
vvdd vdd 0 {vdd}
vstart sdrv 0 {vdd}
iin tret in dc 0 ac 1
xdut vdd 0 in out start speed itrim luzia_channel

* RAMP HOLDS
rh1 xdut.xl.xcore.vg1 hv1 1e5 noisy=0
rh2 xdut.xl.xcore.vg2 hv2 1e5 noisy=0
rh3 xdut.xl.xcore.vg3 hv3 1e5 noisy=0
rhd xdut.xl.vd hvd 1e5 noisy=0
vh1 hv1 0 0
vh2 hv2 0 0
vh3 hv3 0 0
vhd hvd 0 0

* NODESETS
* the last state's node voltages, written by benches/model.tcl (empty for the first state)
.include ns.inc

.control
set num_threads=1

* THE LOOP AT ONE VD
* START high, ITRIM at 1 uA, VD held at level $n of eight from its start level to its end, the
* gates held at their post-kick levels (state 0, every branch off) or at their start levels (state
* 1). The two |Zt| at 3 MHz at each VD give the loop's law there, 1/Zt = -(u G + w) for a network
* of conductance G. The levels come from the core's ramps ($vdlo $vdstep, $voff1..3, $von1..3,
* $n and $state, set by the caller). The holds are not corrected: each node's own level is printed
* and used. The operating point is written to op_dump.txt for the next state's nodesets.
* a failed op is not replaced by a transient one: its state prints nothing
optran 1 1 1 1n 1n 0
let vdk = $vdlo + $n*$vdstep
alter vhd dc = $&vdk
if $state = 0
  alter vh1 dc = $voff1
  alter vh2 dc = $voff2
  alter vh3 dc = $voff3
else
  alter vh1 dc = $von1
  alter vh2 dc = $von2
  alter vh3 dc = $von3
end
set opbefore = $curplot
op
strcmp opnew $curplot $opbefore
if $opnew = 0
  echo "model: loop state $state at VD $&vdk: the operating point failed"
else
  print all > op_dump.txt
  let g1 = v(xdut.xl.xcore.vg1)
  let g2 = v(xdut.xl.xcore.vg2)
  let g3 = v(xdut.xl.xcore.vg3)
  let gd = v(xdut.xl.vd)
  set levels = "$&gd $&g1 $&g2 $&g3"
  ac lin 1 3e6 3e6
  let zr = real(v(out))
  let zi = imag(v(out))
  echo "model: loop $state $levels $&zr $&zi"
end
.endc
.end
