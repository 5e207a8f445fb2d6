dips case with known dips
* a dips to -0.5 V from 1.0 to 1.1 us; b sits at -0.25 V from 0.5 us and dips to -0.4 V from 2.02 to 2.06 us
Va a 0 PWL(0 0 0.95u 0 1.0u -0.5 1.1u -0.5 1.15u 0)
Vb b 0 PWL(0 0 0.5u -0.25 2.0u -0.25 2.02u -0.4 2.06u -0.4 2.08u -0.25)
Ra a 0 1k
Rb b 0 1k
.end
