# porbod sizing at tt, 50 C, VREF 1.0 V

Made by `padtripsizer size designs/porbod/target.toml`. The levels are in volts of VDD. The equations take the devices from fits/porbod.json over weak and strong inversion; the simulated levels come from 2.3 V/ms ramps of the schematic in ngspice, which trim the widths. The sizing took 115 s with 8 jobs.

Square-law figures of the detector sizing: K'n 90.0 uA/V2, Vtn 0.739 V, K'p 36.8 uA/V2, |Vtp| 0.933 V.

The aim is the level at the target's corner that centres the measured spread of the level in its window (the table of measured margins below), a brown-out level within 30 mV of its target, and the trims aim at it. Where the centred sizes would break a constraint, the brown-out aims go halfway back, and then every target stays its aim.

| Level | Target | Aim | Equations | ngspice |
|---|---|---|---|---|
| POR release | 2.750 | 2.711 | 2.674 | 2.716 |
| POR falling trip |  |  | 2.623 | 2.546 |
| BOD assert, code 00 | 2.400 | 2.415 | 2.472 | 2.415 |
| BOD assert, code 10 | 2.150 | 2.165 | 2.203 | 2.164 |
| BOD assert, code 11 | 1.900 | 1.903 | 1.929 | 1.904 |

By the equations the power-up hold resets the latch below 1.929 V, and the BOD trigger alone would assert code 11 at 1.925 V. M1 carries 20 nA at 1.605 V.

The switched composites are 4 um long, the length of least drawn area ((4.0, 6.0, 8.0, 10.0, 15.0, 20.0) tried by optuna, 12 trials, seed 7). Area predicted from the equation widths: 3914.2 um2; drawn with the trimmed widths: 3798.3 um2 (-3.0 %).

The static supply current at 3.6 V is predicted at 14.77 uA at most, at ff, 125 C, VREF 1.02 V, R low, code 00, against a budget of 15 uA.

Predicted levels over the five processes, -40, 50 and 125 C, VREF 0.98 and 1.02 V and the low and high resistor corners, against the windows of the target (each level within 200 mV of its target, which are the specification's windows at the default target):

| Level | Window | Lowest | Highest | Outside | Worst corner |
|---|---|---|---|---|---|
| por_release | 2.55 to 2.95 | 2.460 | 2.933 | 8 of 60 | 2.460 V at fs -40 C, VREF 0.98, R low |
| bod00 | 2.20 to 2.60 | 2.246 | 2.654 | 4 of 60 | 2.654 V at ss 125 C, VREF 1.02, R high |
| bod10 | 1.95 to 2.35 | 1.917 | 2.349 | 1 of 60 | 1.917 V at fs -40 C, VREF 0.98, R low |
| bod11 | 1.70 to 2.10 | 1.717 | 2.154 | 4 of 60 | 2.154 V at ss -40 C, VREF 1.02, R high |

Measured margins by the equations: each level at the same 60 corners, moved by the lag of VH on the 23 V/ms ramp (CT at its low and high corner, R1 and the diode M2), up for the release and down for the brown-out levels, 120 values a level. G.a comes from the gain of VREF into the level, 1/(1 - G.a). The M2 term is the shift of the level per volt of the threshold of M2 (c_N with that gain), and the NMOS and PMOS terms the shift per volt of the threshold of every device of that kind, triggers included, all at tt, 50 C, VREF 1.0 V; the slope runs from -40 to 125 C at tt. VL is the tap of R1, so there is no divider term. Every value carries the level's offset, ngspice less the equations at the target's corner (por_release +42 mV, bod00 -57 mV, bod10 -39 mV, bod11 -25 mV).

| Level | Lowest | Highest | Worst margin | Worst corner | G.a | M2 term | NMOS term | PMOS term | Slope (mV/K) |
|---|---|---|---|---|---|---|---|---|---|
| por_release | 2.507 | 2.984 | -43 mV | fs -40 C, VREF 0.98, R low, C low | 0.57 | -3.26 | -1.31 | +1.18 | +0.67 |
| bod00 | 2.182 | 2.590 | -18 mV | fs -40 C, VREF 0.98, R low, C high | 0.50 | -4.06 | -1.03 | +1.00 | +0.64 |
| bod10 | 1.869 | 2.303 | -81 mV | fs -40 C, VREF 0.98, R low, C high | 0.46 | -3.51 | -0.87 | +1.00 | -0.21 |
| bod11 | 1.684 | 2.121 | -21 mV | ss -40 C, VREF 1.02, R high, C low | 0.39 | -2.38 | -0.59 | +1.00 | -1.16 |
