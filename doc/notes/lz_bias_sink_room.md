# lz_bias: the sinks out of saturation at ff_hot, their cascodes short of room at ss_hot

The sinks M10..M14 (gate VN) and M2 sit under cascodes whose gates are VNC = VN + Vgs(M1C), so
their drains S and A2 follow VN.

Found in: benches/headroom.sp (scratch copy, schematic, main at 4162ddf): at ff_hot the sinks had
12 to 18 mV (VDS 0.18 V, vdss 0.17 V) and M2 10 mV.

Cause: VN is an NMOS Vgs and moves 53 mV from ss_hot (0.284 V) to ff_hot (0.231 V); S moved with
it. Raising VNC by 50 mV, as first planned, fixes ff_hot but leaves the cascode of IB_REP 30 mV at
ss_hot: lz_replica's input diode holds IB_REP at 0.449 V there, and S must stay below
0.449 - vdss(cascode) - 60 mV = 0.25 V while ff_hot needs S >= 0.23 V. With S following VN the two
ask for opposite offsets; from the spreads, at best 45 to 50 mV each.

Fix (xschem/lz_bias.sch): M1C at L = 4u (small Vt spread) and the cascodes M2C, M5C, M20..M24 at
L = 0.25u, whose halo Vt spreads ~45 mV more from ss_hot to ff_hot. The difference cancels VN's
spread: S 0.236 / 0.241 / 0.234 / 0.237 V, A2 - V(RS) 0.209 / 0.217 / 0.196 / 0.197 V and A5
~0.26 V at tt / ss_cold / ss_hot / ff_hot (benches/blocks/lz_bias_headroom.sp, schematic). Sinks
>= 68 mV, their cascodes >= 82 mV, M2 >= 63 mV at every corner (channel headroom bench).

Also met: the reference current moves with M2's drain voltage. Holding A2 at a fixed 0.26 V
instead of VN's level (a resistor-set cascode bias, tried in scratch) raised I0 by 4 % at ff_hot
and lowered it 2 % at ss_cold; the sinks' own drain voltage moves their ratio to M1 by ~5 % per
100 mV at 85 C (L = 4u). The short-cascode scheme keeps both within a few %: sinks 5.05 / 3.91 /
5.49 / 7.36 uA against 5.07 / 4.04 / 5.50 / 7.14 uA before (-0.4, -3.3, -0.3, +3.2 %; channel
headroom bench, schematic), RS 62.7u to centre them. Cost: the short cascodes' output resistance;
a sink moves 1.7 % over 0.35 V .. VDD - 0.15 V (was 1.15 %) and 1.1 % over VDD 1.08 to 1.32 V (was
0.75 %), benches/blocks/lz_bias_dc.sp, tt.
