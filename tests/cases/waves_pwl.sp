raw file case with known waveforms
V1 a 0 PWL(0 0 1u 2 2u -1 3u -1)
R1 a b 1k
R2 b 0 3k
.tran 10n 3u
.end
