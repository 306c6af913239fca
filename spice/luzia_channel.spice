* LUZIA receive channel above the leaf cells
* luzia_loop keeps the buffer's output OBUF apart from OUT (network, bootstrap caps, load) so the
* loop bench can inject between them; luzia_channel, the IP, ties the two.
.subckt luzia_loop VDD VSS IN OBUF OUT START SPEED ITRIM
* BLOCKS
xbias VDD VSS ib_in ib_v1 ib_v2 ib_buf ib_rep lz_bias
xin VDD VSS IN out1 ref1 vcmr ib_in gsi lz_input
* VGA #1 takes the input stage's start gain away (gsi) where its own law levels off
xv1 VDD VSS out1 ref1 v1p v1n vd vpred ib_v1 gsi lz_vga
xv2 VDD VSS v1p v1n v2p v2n vd vpred ib_v2 VDD lz_vga
xbuf VDD VSS v2p v2n OBUF ib_buf lz_buffer
* feedback network, its replica bias and the ramp generator: the drawn core
xcore VDD VSS IN OUT START SPEED ITRIM vcmr ib_rep vd vpred lz_core
* WIRE LOADS
* kit cap_cpara, about 0.1 fF/um of minimum-width metal over the routes a channel this size needs
* IN: input stage to network, ~100 um, kept short for noise
xw_in IN VSS cparasitic C=10f
* OUT: buffer to network, to the three bootstrap caps and to the pad side, ~300 um
xw_out OUT VSS cparasitic C=30f
* OUT1, REF1: input stage to VGA #1, ~100 um each
xw_out1 out1 VSS cparasitic C=10f
xw_ref1 ref1 VSS cparasitic C=15f
* VGA #1 to VGA #2 and VGA #2 to the buffer, ~60 um each
xw_v1p v1p VSS cparasitic C=6f
xw_v1n v1n VSS cparasitic C=6f
xw_v2p v2p VSS cparasitic C=6f
xw_v2n v2n VSS cparasitic C=6f
* VD and VPRED: core to both VGAs, ~200 um each
xw_vd vd VSS cparasitic C=20f
xw_vpd vpred VSS cparasitic C=20f
* bias lines from lz_bias to each block, ~150 um each
xw_bin ib_in VSS cparasitic C=15f
xw_bv1 ib_v1 VSS cparasitic C=15f
xw_bv2 ib_v2 VSS cparasitic C=15f
xw_bbf ib_buf VSS cparasitic C=15f
xw_brp ib_rep VSS cparasitic C=15f
.ends luzia_loop

.subckt luzia_channel VDD VSS IN OUT START SPEED ITRIM
xl VDD VSS IN OUT OUT START SPEED ITRIM luzia_loop
.ends luzia_channel
