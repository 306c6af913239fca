* lz_input: A_in and Cin at 3 MHz against the start-gain gate GS, fed by the real lz_bias (schematic)
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include lz_input.spice
.include lz_bias.spice
.temp 27
.param vdd=1.2
vdd vdd 0 {vdd}
vss vss 0 0
xb vdd vss ib o2 o3 o4 o5 lz_bias
vo2 o2 vss 0.8
vo3 o3 vss 0.8
vo4 o4 vss 0.8
vo5 o5 vss 0.8
xin vdd vss inb out1 ref1 vcmr ib gs lz_input
vgs gs vss 0.3
vm in inb 0
esv sv vss out1 ref1 1000
rsv sv in 1g noisy=0
cin in vss 1p
rt in t 1.2k noisy=0
ct t u 1n
vsig u vss dc 0 ac 1
cl out1 vss 0.3p
.nodeset v(in)=0.35 v(out1)=0.4 v(ref1)=0.4 v(vcmr)=0.35 v(xin.rep)=0.4 v(ib)=0.7 v(xin.pg)=0.7
.control
set num_threads=1
set vin0 = 0
set dvmax = 0
foreach g 0.30 0.35 0.40 0.45 0.50 0.55 0.60 0.65 0.70 0.75 0.80 0.85 0.90 0.95 1.00
  alter vgs dc = $g
  op
  let vin = v(in)
  if $g eq 0.30
    set vin0 = "$&vin"
  end
  let dv_mV = 1000*(vin - $vin0)
  let dvm = abs(dv_mV)
  if dvm > $dvmax
    set dvmax = "$&dvm"
  end
  let igs_nA = -1e9*i(vgs)
  set igs = "$&igs_nA"
  set vinv = "$&vin"
  set dv = "$&dv_mV"
  ac lin 1 3e6 3e6
  let ain = mag(v(out1)/v(in))
  let cin_pF = 1e12*imag(i(vm)/v(in))/(2*pi*3e6)
  echo "gs = $g  ain_3MHz = $&ain  cin_pF = $&cin_pF  vin = $vinv  in_move_mV = $dv"
  destroy all
end
echo "in_move_max_mV = $dvmax"
echo "igs_at_1V_nA = $igs"
.endc
.end
