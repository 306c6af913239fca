# lz_input: start-up took ~210 us in the channel; PG behind RPG was the slowest node

Cause: the PMOS gate PG gets its DC from the bias-loop node IB only through RPG (~2.7 MOhm) into
CC + Cgg(MP) (~9.5 pF): one e-fold every ~35 us. PG starts near 0 V (coupled to IN through CC while
VDD ramps), and the stage current is gm(MP) x (PG error), so the supply current is within 1 % only
once PG is within ~1 mV: ~6 e-folds. The cascode-gate filters (RFN/CBN, RFP/CBP) and the REF1
filter (RF/CF) overshoot during the ramp (VBNG, VBPG come from IB, which sits at 0 V for the first
~10 us) and came back within 5 mV only at 61 to 78 us. Channel start-up row, schematic, tt
(run a2/su_tt0, lz_input as it was): settle_us = 211 (START low and high); PG last outside 5 mV
at 163 us, IB_IN at 27 us. Block bench benches/blocks/lz_input_startup.sp, tt (run a2/base): PG
156 us, VBNC 79 us, REF1 68 us; the supply current not within 1 % by 200 us; peak 2.86 mA.

Fix: a start-up accelerator. Four transmission gates (0.5u/0.13u) short RPG, RFN, RFP and RF while
a power-on node POR is high: PG then follows IB, VBNC/VBPC their generators and REF1 the replica, so
nothing waits on a MOhm x pF pole while the bias loop and the outer loop settle (<= 17 us). POR is a
6 pF cap_cmim from VDD pulled down by an NMOS 0.15u x 140u; two inverters give T and TB. The gates
open ~35 us after VDD starts (tt; 41 ss 0 C, 55 ss 85 C, 38 ff 85 C: run a2/t/por.sp, timer alone).

Results, schematic. Channel start-up row with the other cells as netlisted at 19:44 (runs
a2/su_v6_*; settle_us START low / high): tt 12.1 / 24.3, ss 0 C 16.3 / 41.3, ss 85 C 16.6 / 31.5,
ff 85 C 37.8 / 37.8. Block bench lz_input_startup.sp, tt (run a2/chk): IN, IB, PG, VBNC, VBPC, REF1, OUT1
within 5 mV by 13.3 us, peak 1.94 mA; its settle_us = 35 is the step of ~5 uA (0.8 % of 0.63 mA) when
the gates open (below). Unchanged (runs a2/v6, a2/nz_v6_*, same to 4 digits as lz_input before):
en = 1.371 nV/rtHz, A_in = 13.96, Cin = 1.89 pF, REF1 - VCM = 2.6 mV, stage 0.558 mA at tt
(lz_input_ac.sp); stage 0.563 / 0.558 / 0.553 mA at 1.08 / 1.2 / 1.32 V (lz_input_dc.sp); bias-loop
PM 86.8 / 87.1 / 86.4 deg at tt / ss 0 C / ff 85 C (biasloop.sp); channel noise bench in_pa 1.6285 ->
1.6285 pA (tt) and 1.6015 -> 1.6016 pA (ss 85 C), lz_input before -> after in the same cell set.

Met on the way:
- A positive-feedback latch on the timer, and a timer node charged up from VSS (gates on while it
  is low), both broke the DC operating point: gmin stepping pulls a high-impedance node to 0 V,
  i.e. into the on state. With POR (on = high) gmin and the DC solution agree.
- After the gates open, REF1 and VBPC drift to offsets that the gate tunnelling current of the
  long NMOS resistors RF and RFP (gate at VDD) sets: 27 mV and 17 mV at ff 85 C, 1.8 and 4.7 mV at
  tt (lz_input before and after alike, run a2/t/opcmp.sp). This moves the channel's supply current
  by ~0.8 % at ff 85 C and sets that corner's 37.8 us. It also makes REF1 - VCM = 32 mV at ff 85 C
  (lz_input_ac.sp, run a2/base and a2/v6): not new, not fixed here.
- The accelerator assumes VDD reaches its value within ~10 us (a much slower ramp lets POR fall
  before the stage is up: start-up then is as slow as before, not wrong), and, with START high, that
  the outer loop has charged the transducer's 1 nF through R_END before the gates open (33 us at
  ss 0 C against 41 us there).
- Also seen (not an lz_input fault, recorded for the channel benches): the channel's DC operating
  point converges only through gmin stepping at every corner, and at ss 0 C / 1.08 V with the
  lz_replica netlisted at 20:20 it fails with lz_input before and after alike, falling back to a
  transient operating point (run a2/opt, op only of the noise deck's circuit). Adding or removing
  a few off devices anywhere in lz_input flips that corner either way, so the benches that start
  from .op need a check of the operating point (as biasloop.sp has) or nodesets.
- With the lead's cells of 20:20 the start-up row reads tt 11.9 / 24.2 us and ss 0 C 16.3 / 41.3 us
  (runs a2/su_L_tt, a2/su_L_ss_cold).
