* LUZIA model: |Zt| at 3 MHz against time over a grid of ITRIM
.include model_params.inc
vstart start 0 pulse(0 {vdd} 5u 2n 2n 1 2)
vspeed speed 0 {spd}
iitrim 0 itrim dc 1u
nm start speed itrim vg1 vg2 vg3 vd zt 0 tgc

.control
set num_threads=1
* GRID
* set by the caller: $ilo $istep $icount (ITRIM, A), $tstop (s), $tag (the files' prefix)
set k = 0
while $k < $icount
  let it = $ilo + $k*$istep
  alter iitrim dc = $&it
  tran 20n $tstop
  wrdata {$tag}_{$k}.dat v(zt)
  destroy all
  let kn = $k + 1
  set k = $&kn
end
.endc
.end
