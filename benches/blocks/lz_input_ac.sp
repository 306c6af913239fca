* lz_input: operating point, A_in, Cin, en at GS low (maximum gain) and GS high (ramp start), schematic
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include lz_input.spice
.temp 27
.param vdd=1.2
vdd vdd 0 {vdd}
vss vss 0 0
xin vdd vss inb out1 ref1 vcmr ib gs lz_input
iib ib vss 5u
vgs gs vss 0
* ammeter for Cin (block pin only)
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
foreach g 0 1.0
  alter vgs dc = $g
  op
  let vcm = v(in)
  let vout1 = v(out1)
  let vcmr_minus_vcm_mV = 1000*(v(vcmr)-v(in))
  let out1_minus_ref1_mV = 1000*(v(out1)-v(ref1))
  let istage_mA = 1000*@n.xin.xmp.nsg13_lv_pmos[ids]
  let iml_uA = 1e6*@n.xin.xml.nsg13_lv_nmos[ids]
  let itotal_mA = -1000*i(vdd)
  let gmn_mS = 1000*@n.xin.xmn.nsg13_lv_nmos[gm]
  let gmp_mS = 1000*@n.xin.xmp.nsg13_lv_pmos[gm]
  let gml_mS = 1000*@n.xin.xml.nsg13_lv_nmos[gm]
  echo "GS = $g V"
  echo "vcm = $&vcm  vout1 = $&vout1  vcmr_minus_vcm_mV = $&vcmr_minus_vcm_mV  out1_minus_ref1_mV = $&out1_minus_ref1_mV"
  echo "istage_mA = $&istage_mA  iml_uA = $&iml_uA  itotal_mA = $&itotal_mA  gmn_mS = $&gmn_mS  gmp_mS = $&gmp_mS  gml_mS = $&gml_mS"
  ac dec 20 1k 3g
  let ain_mag = mag(v(out1)/v(in))
  meas ac ain_3MHz find ain_mag at=3e6
  meas ac ain_100k find ain_mag at=1e5
  let lvl = ain_100k/sqrt(2)
  meas ac f3db when ain_mag=lvl fall=last
  let f3db_MHz = f3db/1e6
  let cin_f = imag(i(vm)/v(in))/(2*pi*frequency)
  meas ac cin_3MHz find cin_f at=3e6
  let cin_pF = 1e12*cin_3MHz
  let alpha = mag(v(xin.pg)/v(in))
  meas ac alpha_3MHz find alpha at=3e6
  echo "ain_3MHz = $&ain_3MHz  f3db_MHz = $&f3db_MHz  cin_pF = $&cin_pF  alpha_3MHz = $&alpha_3MHz"
  * en: input-referred at vsig (the transducer's Thevenin source, 1.2 kOhm noiseless) at 3 MHz
  noise v(out1) vsig lin 1 3meg 3meg
  setplot noise1
  let en_nV = 1e9*inoise_spectrum
  echo "en_nV = $&en_nV"
  destroy all
end
.endc
.end
