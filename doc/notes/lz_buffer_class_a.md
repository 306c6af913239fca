# lz_buffer: the class-A output set HD3 at the ramp's start

Found in: Fourier analysis of a scratch copy of the hd3 deck at tt (schematic, VGA start gain
raised to 1.36, the input stage's start gain emulated by a 2 mS conductance from OUT1 to REF1):
HD3 -38.6 dBc and HD2 -25.8 dBc at 200 mVpp. The differential signals at OUT1, VGA #1 and VGA #2
all carried the same 13 % of second and 4.4 % of third harmonic, so the forward path before the
buffer was linear and was being predistorted by the loop for the buffer.

Cause: at the ramp's start the network (0.5 kOhm) takes 0.2 mA peak from OUT; the output NMOS M5
ran from about 0.1 to 0.5 mA around its 0.3 mA class-A bias.

Fix: M6's gate follows O1 through CG (1.9 pF, DC through a 2.7 MOhm MOS resistor from IB), so the
output is push-pull at the same 0.3 mA. Same scratch run: HD3 -52 dBc, HD2 -29.4 dBc. Doubling the
class-A current instead gave -49 dBc for 0.36 mW more. The Miller cap went from 8 to 6.5 pF and
the nulling resistor from 1.07 to about 0.6 kOhm, so the loop gain falls at 20 dB/decade up to the
start crossover (the larger lead had flattened it above 12 MHz, pushing the crossover to 46 MHz
for a loop gain of 8 at 3 MHz).
