lz_input: operating point, A_in, Cin, en (schematic)
* Run from a run folder holding .spiceinit (benches/blocks/.spiceinit) and the netlist
* lz_input.spice written there by xschem from xschem/lz_input.sch; then: ngspice -b lz_input_ac.sp
* Corners: change mos_tt/res_typ/cap_typ and .temp (e.g. ss 85 C: mos_ss res_wcs cap_wcs, .temp 85).
* Bench only: IB from an ideal 5 uA sink (the bias-loop bench uses the real lz_bias); IN's DC from an
* ideal servo (esv, gain 1000, through 1 GOhm) that sets OUT1 = REF1, as the channel's outer loop does.
* Transducer at IN: 1.2 kOhm (noisy=0) returned to VSS through 1 nF, with vsig in series (Thevenin
* form of the Norton source), plus 1 pF at IN. VGA#1 input load 0.3 pF at OUT1.
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include lz_input.spice
.temp 27
.param vdd=1.2
vdd vdd 0 {vdd}
vss vss 0 0
xin vdd vss inb out1 ref1 ib lz_input
iib ib vss 5u
* ammeter for Cin (block pin only)
vm in inb 0
esv sv vss out1 ref1 1000
rsv sv in 1g noisy=0
cin in vss 1p
rt in t 1.2k noisy=0
ct t u 1n
vsig u vss dc 0 ac 1
cl out1 vss 0.3p
.nodeset v(in)=0.4 v(out1)=0.4 v(xin.rep)=0.4 v(ib)=0.7 v(xin.pg)=0.7 v(ref1)=0.4
.control
set num_threads=1
op
let vcm = v(in)
let ref1_minus_vcm_mV = 1000*(v(ref1)-v(in))
let out1_minus_ref1_mV = 1000*(v(out1)-v(ref1))
let istage_mA = 1000*@n.xin.xmp.nsg13_lv_pmos[ids]
let itotal_mA = -1000*i(vdd)
let gmn_mS = 1000*@n.xin.xmn.nsg13_lv_nmos[gm]
let gmp_mS = 1000*@n.xin.xmp.nsg13_lv_pmos[gm]
let gml_mS = 1000*@n.xin.xml.nsg13_lv_nmos[gm]
let vib = v(ib)
print vcm ref1_minus_vcm_mV out1_minus_ref1_mV istage_mA itotal_mA gmn_mS gmp_mS gml_mS vib
ac dec 20 1k 3g
let ain = v(out1)/v(in)
let ain_mag = mag(ain)
meas ac ain_3MHz find ain_mag at=3e6
meas ac ain_100k find ain_mag at=1e5
let lvl = ain_100k/sqrt(2)
meas ac f3db_MHz when ain_mag=lvl fall=last
let f3db_MHz = f3db_MHz/1e6
let yin = i(vm)/v(in)
let cin_f = imag(yin)/(2*pi*frequency)
meas ac cin_3MHz find cin_f at=3e6
let cin_pF = 1e12*cin_3MHz
* total input gm = gm(MN) + alpha gm(MP), alpha = v(PG)/v(IN) (the coupling cap's divider) at 3 MHz
let alpha = mag(v(xin.pg)/v(in))
meas ac alpha_3MHz find alpha at=3e6
let gmin_mS = op1.gmn_mS + alpha_3MHz*op1.gmp_mS
print f3db_MHz cin_pF alpha_3MHz gmin_mS
* en: input-referred at vsig (the transducer's Thevenin source, 1.2 kOhm noiseless) at 3 MHz
noise v(out1) vsig lin 1 3meg 3meg
setplot noise1
let en_nV = 1e9*inoise_spectrum
print en_nV
.endc
.end
