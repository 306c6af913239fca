# lz_input: cascode gate bias noise reached OUT1

Cause: the cascode gates VBNC and VBPC came straight from their 5 uA diode-plus-rppd generators
(~45 kOhm, 0.5 pF). A cascode gate's noise moves the input device's drain (NA, PA), and the input
devices' gds (0.8 to 1 mS at L = 0.13 to 0.2 um) turn that into output current: gds/gm_in ~ 1/20.
The generators' ~60 to 80 nV/rtHz at 3 MHz gave ~3 nV/rtHz input-referred; en was 3.7 nV/rtHz
(schematic, tt, `inp/lz_input_ac.sp` on the first cut).

Fix: each gate sits behind a MOS resistor (~5 MOhm: RFN, RFP) and 2 pF (CBN, CBP), a ~16 kHz pole;
their share of en is now < 0.1 nV/rtHz (per-device .noise summary, tt). The generators hang off
the IB/PGB node only (MB1 -> VBNG -> MB2 -> VBPG), so they start without the replica.
