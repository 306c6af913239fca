# lz_bias: mirror ratios set by device width were wrong

Cause: the first cut scaled its mirrors by width at equal L (M1 W=4u, M5 W=2u, sinks W=8u, all
L=4u). In the kit's sg13_lv_nmos model the current per width is not constant across these widths:
in the tt operating point (schematic, run `bias/t3.sp`) M5 carried 0.37 x M1 instead of 0.5 and each
sink 2.7 x M1 instead of 2.

Fix: every ratioed device is built from the same finger (NMOS 4u x 4u, cascodes 4u x 1u, PMOS 4u x 4u),
the ratio set by ng. After the change M5 = 0.500 x M1 and the sinks 1.96 x M1 (the remainder is the
sinks' lower drain voltage, ~0.23 V against VN ~0.26 V), same run.

Also met: a single long-L sink (L = 8u) moved by 12 % between 0.35 V and 1.05 V at its drain
(schematic, run `t/ro.sp`), so the sinks are cascoded; 1.0 to 1.3 % over 0.35 V .. VDD-0.15 V now
(benches/blocks/lz_bias_dc.sp, tt).
