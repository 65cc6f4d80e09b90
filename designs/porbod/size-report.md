# porbod sizing at tt, 50 C, VREF 1.0 V

Made by `padtripsizer size designs/porbod/target.toml`. The levels are in volts of VDD; the simulated ones come from 2.3 V/ms ramps of the schematic in ngspice.

Fitted at the corner: K'n 90.0 uA/V2, Vtn 0.739 V, K'p 36.8 uA/V2, |Vtp| 0.933 V.

| Level | Target | Equations | ngspice |
|---|---|---|---|
| POR release | 2.750 | 2.418 | 2.755 |
| POR falling trip |  | none | 2.524 |
| BOD assert, code 00 | 2.400 | none | 2.401 |
| BOD assert, code 10 | 2.150 | 2.233 | 2.150 |
| BOD assert, code 11 | 1.900 | none | 2.021 |
