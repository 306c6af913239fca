* lz_buffer: DC levels, supply current and open-loop response (tt, 1.2 V, 27 C).
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.include lz_buffer.spice
.option method=gear reltol=1e-4
.param vdd=1.2
VDD vdd 0 {vdd}
VSS vss 0 0
VCM cm 0 0.40
VIP inp cm dc 0 ac 1
LDC out inn 1k
CAC inn cm 1
IB1 ib 0 5u
X1 vdd vss inp inn out ib lz_buffer
RF out cm 500
CL out 0 2p
CB1 out b1 2p
CR1 b1 0 2p
RR1 b1 0 1G
CB2 out b2 2p
CR2 b2 0 2p
RR2 b2 0 1G
CB3 out b3 2p
CR3 b3 0 2p
RR3 b3 0 1G
.control
set noaskquit
op
let i_m5 = @n.x1.xm5.nsg13_lv_nmos[ids]
let gm_m5 = @n.x1.xm5.nsg13_lv_nmos[gm]
print i_m5 gm_m5
tran 1n 3u
meas tran idd_buf avg i(VDD) from=2u to=3u
let idd_buf = -idd_buf
print idd_buf
meas tran v_out avg v(out) from=2u to=3u
meas tran v_o1 avg v(x1.o1) from=2u to=3u
meas tran v_sa avg v(x1.sa) from=2u to=3u
ac dec 20 1e3 1e9
let g = abs(v(out))
let ph = 180/pi*cph(v(out))
meas ac a0 find g at=1e3
meas ac ugf when g=1 fall=1
meas ac phu find ph at=ugf
meas ac gain_3meg find g at=3e6
let pm = 180 + phu
print pm
.endc
.end
