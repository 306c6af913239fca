* LUZIA forward-path loop study: IN -> input-stage stand-in -> lz_vga #1 -> lz_vga #2 -> lz_buffer -> OUT,
* feedback Rf (ideal) from OUT to IN. tt, 1.2 V, 27 C.
* Stand-in for lz_input (bench only): 15 mS VCCS from IN into OUT1, 1 kOhm || 0.3 pF at OUT1 (A_in = -15),
* REF1 a DC source at 0.40 V, 2.5 pF at IN for the input capacitance. Transducer: Norton source with
* 1.2 kOhm, returned through 1 nF, plus 1 pF at IN. OUT load: 2 pF plus three bootstrap caps of 2 pF each
* over a 2 pF ramp cap (the buffer's real load; the bare 2 pF gives a little more margin).
* Polarity: A_in < 0, VGAs and buffer non-inverting: IN -> OUT inverting, the loop negative.
* Loop gain by Tian's method (series Vi and shunt Ii at OUT, two AC runs). For each Rf a bisection on VD
* (0.30 to 0.65 V) puts the crossover at 11 MHz; a row ending at VD = 0.65 V means the start gain alone
* (lz_vga's R0, MD off) already crosses at the UGF shown.
* Prints: dc_* levels; idd_vga1, idd_vga2, idd_buf (A, transient); rows "TABLE Rf VD V(SA1)-VD UGF PM f3db
* Zt(1MHz) peaking |T(3MHz)|"; then per HD point "HD Rf = .. VD = ..", "HD OUTpp = .. OUT1pp = ..", Fourier of OUT.
* Run from a run folder holding lz_vga.spice and lz_buffer.spice (xschem -o RUN ...) and a copy of
* benches/blocks/.spiceinit:   cd RUN && ngspice -b /work/main/benches/blocks/loop_study.sp   (~2 min)
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include lz_vga.spice
.include lz_buffer.spice
.param isa=0 vdd=1.2 vref=0.40 rfb=500 cboot=2p
.option method=gear reltol=1e-4
VDD vdd 0 {vdd}
VA1 vdd vdd1 0
VA2 vdd vdd2 0
VA3 vdd vdd3 0
VSS vss 0 0
* transducer: Norton current, 1.2 kOhm, returned through 1 nF; 1 pF at IN; input stage Cin 2.5 pF
IS ns in dc 0 ac 0 sin(0 {isa} 3meg 0.2u)
RS in ns 1.2k
CS ns 0 1n
CP in 0 1p
CIN in 0 2.5p
* input stage stand-in: 15 mS into OUT1, 1 kOhm || 0.3 pF at OUT1, REF1 DC
VREF ref1 0 {vref}
GIN out1 0 in ref1 15m
RO1 out1 ref1 1k
CO1 out1 0 0.3p
* forward path
VVD vd 0 0.5
IB1 ib1 0 5u
IB2 ib2 0 5u
IB3 ib3 0 5u
XV1 vdd1 vss out1 ref1 o1p o1n vd ib1 lz_vga
XV2 vdd2 vss o1p o1n o2p o2n vd ib2 lz_vga
XB  vdd3 vss o2p o2n outb ib3 lz_buffer
* loop break at OUT (Tian): Vi between the buffer output (outb) and the network side (out)
Vi out outb dc 0 ac 0
Ii 0 out dc 0 ac 0
* loads at OUT: 2 pF next stage; three bootstrap caps over their ramp caps
CL outb 0 2p
CB1 outb b1 {cboot}
CR1 b1 0 2p
RR1 b1 0 1G
CB2 outb b2 {cboot}
CR2 b2 0 2p
RR2 b2 0 1G
CB3 outb b3 {cboot}
CR3 b3 0 2p
RR3 b3 0 1G
* feedback
RF out in {rfb}
.control
set noaskquit
alter VVD dc = 0.65
tran 1n 3u
set pt = $curplot
meas tran idd_vga1 avg i(VA1) from=2u to=3u
meas tran idd_vga2 avg i(VA2) from=2u to=3u
meas tran idd_buf avg i(VA3) from=2u to=3u
meas tran dc_in avg v(in) from=2u to=3u
meas tran dc_out1 avg v(out1) from=2u to=3u
meas tran dc_o1p avg v(o1p) from=2u to=3u
meas tran dc_o2p avg v(o2p) from=2u to=3u
meas tran dc_out avg v(outb) from=2u to=3u
meas tran dc_sa1 avg v(xv1.sa) from=2u to=3u
meas tran dc_sa2 avg v(xv2.sa) from=2u to=3u
setplot new
set pc = $curplot
let vsa = {$pt}.dc_sa1
echo "TABLE Rf VD VSA1-VD UGF PM f3dB Zt1M peak"
let vdtab = vector(9)
let zttab = vector(9)
let nrow = 0
foreach rfv 500 900 1600 2800 5000 9000 16000 28000 50000
  alter RF = $rfv
  let lo = 0.30
  let hi = 0.65
  let it = 0
  while it < 14
    let mid = (lo+hi)/2
    alter VVD dc = $&mid
    alter IS acmag=0
    alter Vi acmag=1
    alter Ii acmag=0
    ac dec 40 1e5 1e9
    set pa = $curplot
    alter Vi acmag=0
    alter Ii acmag=1
    ac dec 40 1e5 1e9
    set pb = $curplot
    let T = -1/(1-1/(2*({$pa}.i(vi)*{$pb}.v(out)-{$pa}.v(out)*{$pb}.i(vi))+{$pa}.v(out)+{$pb}.i(vi)))
    let tm = mag(T)
    let tp = 180/pi*cph(T)
    let ugf = 0
    let phu = -180
    meas ac ugf when tm=1 fall=1
    meas ac phu find tp at=ugf
    meas ac t3m find tm at=3e6
    setplot $pc
    let ugf = {$pb}.ugf
    let pm = 180 + {$pb}.phu
    if ugf > 11e6
      let lo = mid
    else
      let hi = mid
    end
    if it < 13
      destroy $pa $pb
    end
    let it = it + 1
  end
  alter Vi acmag=0
  alter Ii acmag=0
  alter IS acmag=1
  ac dec 40 1e5 1e9
  set pa = $curplot
  let zt = mag(v(outb))
  meas ac zt1 find zt at=1e6
  meas ac ztmax max zt from=1e6 to=1e9
  let ztc = zt1/sqrt(2)
  let f3 = 0
  meas ac f3 when zt=ztc fall=last
  setplot $pc
  let pk = {$pa}.ztmax/{$pa}.zt1
  let f3c = {$pa}.f3
  let zt1c = {$pa}.zt1
  let dv = vsa - mid
  let t3 = {$pb}.t3m
  echo "TABLE $rfv $&mid $&dv $&ugf $&pm $&f3c $&zt1c $&pk $&t3"
  let vdtab[nrow] = mid
  let zttab[nrow] = zt1c
  let nrow = nrow + 1
  destroy $pa $pb
end
* HD2/HD3 at 200 mVpp, 3 MHz at OUT, at five of the points (VD from the table); 8 us, last 1 us
echo "HD points: Rf, VD, then OUT and OUT1 peak-to-peak, then the Fourier table of OUT"
let kk = 0
foreach rfv 500 1600 5000 16000 50000
  alter RF = $rfv
  if $rfv = 500
    let vdh = vdtab[0]
    let zth = zttab[0]
  end
  if $rfv = 1600
    let vdh = vdtab[2]
    let zth = zttab[2]
  end
  if $rfv = 5000
    let vdh = vdtab[4]
    let zth = zttab[4]
  end
  if $rfv = 16000
    let vdh = vdtab[6]
    let zth = zttab[6]
  end
  if $rfv = 50000
    let vdh = vdtab[8]
    let zth = zttab[8]
  end
  alter VVD dc = $&vdh
  let isamp = 0.1/zth
  alter IS sin = [ 0 $&isamp 3meg 0.2u ]
  echo "HD Rf = $rfv VD = $&vdh"
  tran 0.5n 8u 0 0.5n
  set pt = $curplot
  meas tran vpp pp v(outb) from=7u to=8u
  meas tran o1pp pp v(out1) from=7u to=8u
  let vppc = {$pt}.vpp
  let o1ppc = {$pt}.o1pp
  echo "HD OUTpp = $&vppc OUT1pp = $&o1ppc"
  linearize v(outb)
  fourier 3e6 v(outb)
  setplot $pc
end
.endc
.endc
.endc
.end
