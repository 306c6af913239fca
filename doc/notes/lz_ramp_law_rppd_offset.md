# lz_fbnet: rppd's spread puts the law 0.8 dB off the absolute line at ss and ff

Found in: lz_ramp_law.sp (schematic, VCM 0.40 V): the network's start reads 513 Ohm at tt, 560 Ohm at ss_hot and
ss_cold (res wcs) and 471 Ohm at ff_hot (res bcs); R_END alone (gates at 0 V) 50.6 kOhm at tt.

Cause: the start (R_ref/8) and the end (R_END) are both rppd, so the span is a ratio, but the whole law
moves by the sheet's spread (+10 %, -9 %: +0.8 and -0.8 dB), and ITRIM, which scales time only, cannot
move a uniform offset: at t = 0 the law is already 0.8 dB off the absolute line.

Fix: none in these cells; the plan asks for +-0.5 dB against the absolute line at every corner, which no
time trim can give while both ends are rppd. lz_ramp_law.sp prints the law's error against the absolute
line and against the line scaled by the corner's R_END; the second is the network's own shape.
