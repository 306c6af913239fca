# lz_buffer: the NMOS mirror's cascodes out of saturation at ff_hot

The mirror is wide-swing: M3's gate is on DA, the drain of its cascode, so VDS(M3) + VDS(M3C) =
Vgs(M3); on the output side VDS(M4) + VDS(M4C) = O1 = Vgs(M5). VCN sets VDS(M3) = VDS(M4).

Found in: benches/headroom.sp (scratch copy, schematic, main at 4162ddf): ff_hot M3C -61 mV
(VDS 0.12 V, vdss 0.18 V), M4C -16 mV. Not in the bench's list but as short: M3 and M4 -28 mV at
tt and -55 mV at ss_cold (VDS 0.09 V): VCN, a 1u/4u diode in strong inversion, rose with
temperature while the room moved the other way.

Cause: each side needs vdss(M3) + vdss(M3C) + 0.12 V under Vgs(M3) and under O1. At ff_hot (58 uA
per side) Vgs(M3) was 0.34 V (8u/0.5u) and O1 0.39 V (M5 40u/0.2u), against ~0.38 + 0.12 V.

Fix (xschem/lz_buffer.sch):
- M3, M4 4u/0.13u: the halo Vt of the shortest device gives Vgs - vdss 0.29 V at ff_hot.
- M3C, M4C 64u/0.2u: weak inversion, vdss 0.14 V at ff_hot.
- M5 36u/0.13u: same gm (4.4 mS), O1 up by the higher Vt, 0.46 V at ff_hot; at 36u its vdss
  keeps 60 mV under OUT, which the channel holds at 0.25 V at ff_hot.
- VCN from a replica: MNC is M3C at its density, stacked on MNB (4u/1u), so VDS(M3) = Vgs(MNB):
  0.26 V at ff_hot to 0.33 V at ss_cold, inside each corner's window.
- Tails at 30 uA (below) lower the mirror's vdss as well.

Result (channel headroom bench, schematic): M3 69.7, M3C 65.0, M4 69.4, M4C 61.1 mV at ff_hot, >=
90 mV elsewhere. The ff_hot window is ~10 mV wide at 60 mV a side; a larger VDS(M4) or a lower O1
takes M4C below 60 mV first.

Cost: M3 and M4 are 0.52 um2 each; their Vt mismatch (not simulated here) is larger than that of
the 8u/0.5u pair before, so the buffer's input offset grows; the loop holds OUT, the offset shifts
the differential level at VGA #2's output.
