# porbod sizing at tt, 50 C, VREF 1.0 V

Made by `padtripsizer size designs/porbod/target.toml`. The levels are in volts of VDD. The equations take the devices from fits/porbod.json over weak and strong inversion; the simulated levels come from 2.3 V/ms ramps of the schematic in ngspice, which trim the widths.

Square-law figures of the detector sizing: K'n 90.0 uA/V2, Vtn 0.739 V, K'p 36.8 uA/V2, |Vtp| 0.933 V.

| Level | Target | Equations | ngspice |
|---|---|---|---|
| POR release | 2.750 | 2.710 | 2.762 |
| POR falling trip |  | 2.658 | 2.581 |
| BOD assert, code 00 | 2.400 | 2.376 | 2.402 |
| BOD assert, code 10 | 2.150 | 2.106 | 2.148 |
| BOD assert, code 11 | 1.900 | 1.925 | 1.900 |

By the equations the power-up hold resets the latch below 1.925 V, and the BOD trigger alone would assert code 11 at 1.823 V. M1 carries 20 nA at 1.605 V.

The switched composites are 4 um long, the length of least drawn area ((4.0, 6.0, 8.0, 10.0, 15.0, 20.0) tried by optuna, 12 trials, seed 7). Area predicted from the equation widths: 3839.1 um2; drawn with the trimmed widths: 3873.7 um2 (+0.9 %).

The static supply current at 3.6 V is predicted at 14.57 uA at most, at ff, 125 C, VREF 1.02 V, R low, code 00, against a budget of 15 uA.

Predicted levels over the five processes, -40, 50 and 125 C, VREF 0.98 and 1.02 V and the low and high resistor corners, against the specification's windows:

| Level | Window | Lowest | Highest | Outside | Worst corner |
|---|---|---|---|---|---|
| por_release | 2.55 to 2.95 | 2.480 | 2.989 | 7 of 60 | 2.480 V at fs -40 C, VREF 0.98, R low |
| bod00 | 2.20 to 2.60 | 2.121 | 2.627 | 4 of 60 | 2.121 V at ff -40 C, VREF 0.98, R low |
| bod10 | 1.95 to 2.35 | 1.916 | 2.261 | 4 of 60 | 1.916 V at fs -40 C, VREF 0.98, R low |
| bod11 | 1.70 to 2.10 | 1.712 | 2.151 | 4 of 60 | 2.151 V at ss -40 C, VREF 1.02, R high |
