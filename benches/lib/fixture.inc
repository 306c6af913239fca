* LUZIA bench fixture: what surrounds the channel on every bench.
* The bench sets .param rsn (1: source resistor noisy, 0: noiseless for .noise), itrim (A),
* spd (SPEED level, V), places its own Norton current source from node tret into in, its own
* START drive on node sdrv (2 ns edges) and its supply vdd.
*
* Transducer at resonance: a Norton current with 1.2 kOhm in parallel, returned to VSS through
* 1 nF (a piezo element passes no DC: 53 Ohm at 3 MHz), and 1 pF of bump and wiring at IN.
rsrc in tret 1.2k noisy={rsn}
csrc tret 0 1n
cin in 0 1p
* Next stage at OUT.
cload out 0 2p
* START through 1 kOhm from the bench's driver, 1 pF of pin and wiring (1 ns).
rstart sdrv start 1k
cstart start 0 1p
* SPEED: a static level through 1 kOhm and 1 pF, which also keeps the START edge's coupling
* through the switches' gates off a node of femtofarads.
vspeed spdrv 0 {spd}
rspeed spdrv speed 1k
cspeed speed 0 1p
* ITRIM: a static current into the pin from a source of 10 MOhm and 0.2 pF.
iitrim 0 itrim dc {itrim}
ritrim itrim 0 10meg
citrim itrim 0 0.2p
