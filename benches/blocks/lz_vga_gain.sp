* lz_vga: DC levels, supply current, differential gain and -3 dB frequency against VD (tt, 1.2 V, 27 C).
* VGA#1 driven at 0.40 V common mode, loaded by a second lz_vga (VGA#2), as in the channel.
* Run from a run folder that holds the netlist lz_vga.spice and a copy of benches/blocks/.spiceinit:
*   xschem -n -s -q -x --rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc \
*     --tcl 'set undo_type memory; set top_is_subckt 1' -o RUN -N lz_vga.spice xschem/lz_vga.sch
*   cd RUN && ngspice -b /work/main/benches/blocks/lz_vga_gain.sp
* Prints: idd_vga (A, from a transient), v_sa, v_outp, v_outn (V), headroom = VDD - V(SA) (V), then per VD:
* gain at 1 MHz and f3db (Hz). The VD points span the channel's law, 0.614 V (start) to 0.435 V (end).
* Corner check: change mos_tt to mos_ss, .param vdd to 1.08 and add .temp 0 (tail headroom >= 0.2 V).
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include lz_vga.spice
.option method=gear reltol=1e-4
.param vdd=1.2 vcm=0.40
VDD vdd 0 {vdd}
VA1 vdd vdd1 0
VSS vss 0 0
VCM cm 0 {vcm}
VIP inp cm dc 0 ac 0.5
VIN inn cm dc 0 ac -0.5
VVD vd 0 0.9
* lz_bias sinks 5 uA out of each IB
IB1 ib1 0 5u
IB2 ib2 0 5u
X1 vdd1 vss inp inn o1p o1n vd ib1 lz_vga
X2 vdd vss o1p o1n o2p o2n vd ib2 lz_vga
.control
set noaskquit
tran 1n 2u
meas tran idd_vga avg i(VA1) from=1u to=2u
meas tran v_sa avg v(x1.sa) from=1u to=2u
meas tran v_outp avg v(o1p) from=1u to=2u
meas tran v_outn avg v(o1n) from=1u to=2u
meas tran v_ib avg v(ib1) from=1u to=2u
meas tran v_vdd avg v(vdd) from=1u to=2u
let headroom = v_vdd - v_sa
print headroom
echo "VD gain_1MHz f3db_Hz"
foreach vdv 0.90 0.62 0.614 0.591 0.568 0.546 0.523 0.501 0.479 0.457 0.435
  alter VVD dc = $vdv
  ac dec 20 1e5 2e9
  let g = abs(v(o1p)-v(o1n))
  meas ac gain find g at=1e6
  let gt = gain/sqrt(2)
  let f3db = 0
  meas ac f3db when g=gt fall=last
  echo "ROW $vdv $&gain $&f3db"
end
.endc
.end
