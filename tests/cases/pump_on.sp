pump-on case with known edges
* one enabled cycle in three from 0.3 us (40 ns high), and a 0.6 V glitch at 1.0 us
Vpulses a 0 PULSE(0 1.8 0.3u 1n 1n 40n 150n)
Vglitch pump_on a PULSE(0 0.6 1.0u 1n 1n 10n 10u)
Rload pump_on 0 1meg
.tran 1n 2u
.end
