# lz_bias: the PMOS cascodes and M5C out of saturation at the hot and slow corners

The PMOS mirror is wide-swing: M3's gate sits on the drain of its cascode, so VSD(M3) + VSD(M3C)
= Vsg(M3), and VSD(M3) = Vsg(M6) - Vsg(M3C). M6 (diode) sets VPC for the cascode gates and hangs
from VPC on M5 and its cascode M5C.

Found in: benches/headroom.sp (scratch copy printing every device, schematic, main at 4162ddf):
M5C -12.7 mV at ss_cold and -68 mV at ss_hot (VDS 0.066 V), M3C -40 mV at ff_hot (VDS 0.125 V,
vdss 0.165 V).

Cause: two budgets, not one device.
- At 1.08 V the PMOS stack down to VPC (Vsg(M3C) + VSD(M3), 0.74 V at ss_hot with the 8u/1u
  cascode and its body effect) left 0.34 V for M5 and M5C, which need vdss(M5) + vdss(M5C) +
  0.12 V = 0.42 V, and A5 followed VN.
- At ff_hot Vsg(M3) (16u/4u at 3.6 uA, 0.40 V) is smaller than vdss(M3) + vdss(M3C) + 0.12 V
  (0.47 V): no VPC gives both 60 mV.

Fix (xschem/lz_bias.sch):
- M3C, M4C 64u/0.5u in their own n-well: weak inversion and no body effect, Vsg 0.31 V and vdss
  0.13 V at ss_hot (were 0.49 V, 0.157 V). VPC rises by ~0.12 V.
- M3, M4 at W/L 1.5 (6u/4u): Vsg - vdss 0.27 V at ff_hot, room for both. Denser would lower VP
  below what M2 and M2C need at ss_hot (VP >= 0.49 V).
- M5C short (8u/0.25u) like the sink cascodes: A5 0.26 V at every corner instead of VN.
- M6 0.3u/0.52u: VSD(M3) 0.24 V (ss_cold) to 0.32 V (ff_hot), inside the window each corner leaves.
  Of the diodes tried (sweeps of W/L at the branch current), a short narrow one follows the window
  best: the window rises from cold to hot less than a long diode's Vsg does.

Result (benches/blocks/lz_bias_headroom.sp and the channel's headroom bench, schematic): M3 61.8,
M4 61.4 mV at ss_cold; M3C 65.1 mV at ff_hot; M5C 70.4 mV at ss_hot. The windows are narrow at
ss_cold (M3 against M5C, ~55 mV wide) and ff_hot (M3 against M3C, ~20 mV): a change of M6, M3 or
the cascodes needs the four corners rerun.
