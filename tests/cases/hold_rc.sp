hold case with known settling
* 1 V step at 1 us into 1 kOhm and 1 nF: within 2% of 1 V after 1 us + 3.9 tau = 4.9 us
Vstep in 0 PULSE(0 1 1u 1n 1n 1 2)
Rfilter in out 1k
Cfilter out 0 1n
.end
