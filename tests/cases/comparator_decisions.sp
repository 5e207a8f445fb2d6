comparator decision case with known inputs and decisions
* 20 MHz clock falling at 35.5 ns and every 50 ns after, strobe rising through halfway at 20.25 ns.
* FB - REF is +5, -5, +1.5, -0.8, -12, +8 and +3.5 mV from 16 to 23 ns of each cycle and the opposite
* otherwise, so a sample at any other edge gives the other sign. ABOVE is 1, 1, 0, 1, 0, 0.9 V and 1
* from 24.5 to 37 ns of each cycle and the opposite level otherwise (0 after the 0.9 V cycle).
Vclock clk 0 PULSE(0 1.8 10n 1n 1n 24n 50n)
Vstrobe strobe 0 PULSE(0 1.8 20n 0.5n 0.5n 14.5n 50n)
Vref ref 0 1.2
Vfb fb 0 PWL(
+ 1n 1.1950 15n 1.1950 16n 1.2050 23n 1.2050 24n 1.1950 50n 1.1950
+ 51n 1.2050 65n 1.2050 66n 1.1950 73n 1.1950 74n 1.2050 100n 1.2050
+ 101n 1.1985 115n 1.1985 116n 1.2015 123n 1.2015 124n 1.1985 150n 1.1985
+ 151n 1.2008 165n 1.2008 166n 1.1992 173n 1.1992 174n 1.2008 200n 1.2008
+ 201n 1.2120 215n 1.2120 216n 1.1880 223n 1.1880 224n 1.2120 250n 1.2120
+ 251n 1.1920 265n 1.1920 266n 1.2080 273n 1.2080 274n 1.1920 300n 1.1920
+ 301n 1.1965 315n 1.1965 316n 1.2035 323n 1.2035 324n 1.1965 350n 1.1965)
Vabove above 0 PWL(
+ 0n 0 24n 0 24.5n 1.8 37n 1.8 37.5n 0 74n 0
+ 74.5n 1.8 87n 1.8 87.5n 0 124n 1.8 124.5n 0 137n 0
+ 137.5n 1.8 174n 0 174.5n 1.8 187n 1.8 187.5n 0 224n 1.8
+ 224.5n 0 237n 0 237.5n 1.8 274n 0 274.5n 0.9 287n 0.9
+ 287.5n 0 324n 0 324.5n 1.8 337n 1.8 337.5n 0)
Rclock clk 0 1meg
Rstrobe strobe 0 1meg
Rref ref 0 1meg
Rfb fb 0 1meg
Rabove above 0 1meg
.tran 0.1n 360n
.end
