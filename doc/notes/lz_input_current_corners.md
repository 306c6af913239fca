# lz_input: 0.65 mA is met with a 5 uA IB, not with lz_bias at the hot corners (open)

The bias loop makes the stage a copy of the lz_bias sink, and lz_bias's sink is Ut ln8 / rppd:
4.03 / 5.04 / 5.48 / 7.05 uA at ss_cold / tt / ss_hot / ff_hot (lz_bias_dc.sp, schematic). REF1
and MID rely on that law (PTAT, no process term).

lz_input's supply current (schematic): with an ideal 5 uA IB (lz_input_ac.sp) 0.602 / 0.623 /
0.622 / 0.584 mA at tt / ss_cold / ss_hot / ff_hot; with lz_bias (lz_input_headroom.sp) 0.611 /
0.500 / 0.688 / 0.850 mA. The first cut drew the same share (channel supply 2.43 mW at ff_hot).

Not fixed here: holding 0.65 mA at ff_hot with this sink means 0.47 mA at tt, and en at tt rises
past 1.37 nV/rtHz. A sink with less temperature and sheet-resistance spread is lz_bias's.
