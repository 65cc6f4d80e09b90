# porbod: power-on reset with selectable brown-out detection

porbod holds RST_N low from power-up until VDD passes the POR release level, and asserts it again when VDD falls under the brown-out level that CODE1 and CODE0 select. A release after a brown-out waits for the POR release level, except where the brown-out stays above the POR trigger's falling trip: the release then follows the BOD trigger's rising trip, which in the ramp testbench's shallow dip at -40 C, VREF 0.98 V (fs and ss) lies up to 0.12 V lower. It is drawn with the 5 V devices of SKY130 and compares a level detector on VDD with an external 1.0 V reference.

Every figure below comes from `signoff run signoff/porbod.toml` on the extracted netlist of revision d630d8e (2026-12-27 09:47 UTC), and was written by `padtripsizer datasheet`. Typical values are at tt, 50 C, VREF 1.0 V.

## Pins

| Pin | Type | Function |
|---|---|---|
| VDD | supply | 3.3 V rail, monitored |
| VSS | ground |  |
| VREF | analog input | 1.0 V reference, from a bandgap outside the block |
| CODE1 | input | brown-out level select, high bit |
| CODE0 | input | brown-out level select, low bit |
| PD | input | power-down, honoured only while RST_N is released |
| RST_N | output | reset, active low, full swing of VDD |

## Operating conditions

| Condition | Range |
|---|---|
| VDD | 0 to 3.6 V, ramps of 2.3 and 23 V/ms in the testbenches |
| Temperature | -40 to 125 C |
| VREF | 0.98 to 1.02 V from the start of the VDD ramp |
| CODE1, CODE0, PD | CMOS levels of VDD, changed only while VDD is healthy |
| RST_N load | 1 pF |

A VREF that comes up after VDD has started to rise can release RST_N below the POR level, because with the gate of M1 low the detector reads a healthy supply.

## Levels

| CODE1 | CODE0 | Brown-out assert, typical (V) |
|---|---|---|
| 0 | 0 | 2.411 |
| 0 | 1 | 2.411 |
| 1 | 0 | 2.158 |
| 1 | 1 | 1.895 |

The POR release is 2.721 V and the POR trigger's falling trip 2.541 V, typical. A brown-out asserts RST_N within the delay rows below, except at fs, -40 C, VREF 0.98 V, where codes 10 and 11 assert only once VDD rises again after a fast fall, and the release waits for the POR level.

## Power-down

PD takes effect only while RST_N is released, so an undefined PD during power-up cannot stop the first release. While PD is high the detector is off, RST_N holds high and brown-outs are not detected. A supply collapse during power-down still resets the block: typically at 1.84 V on a fall from 3.3 V. When PD falls, the brown-out output stays masked for the blanking time (10.7 us typical at VDD 3.3 V), after which a supply that fell during power-down asserts RST_N at once. The blanking is longer at a lower VDD, because the mirror that ends it carries the detector's current, and with VDD held under the turn-on of M1 it may not end at all, so that no reset comes (1.8 V at ss, -40 C, VREF 1.02 V; tests/misses.md). The power-down currents below are averaged over the 100 us that end 1 us before PD falls, 99 to 199 us after PD rose, before the current has settled.

## Binding rows

Lowest and highest are over every corner, temperature, VREF end and mismatch sample that the row runs at, with the place of each. The typical value is the row's own at tt, 50 C, VREF 1.0 V, or the mean of its values at tt, 50 C (both VREF ends, or every mismatch sample), under the row's own conditions; a row that runs at 125 C only (ipd) gives the mean of its values at tt there.

| Row | Condition | Min | Max | Lowest | Typical | Highest | Unit | State |
|---|---|---|---|---|---|---|---|---|
| por_fast | POR release, VDD rising at 23 V/ms | 2.55 | 2.95 | 2.533 (fs_rl_cl temp=-40 vref=0.98) | 2.771 | 3.064 (sf_rh_ch temp=125 vref=1.02) | V | missed, 62 of 493 outside, pending |
| por_slow | POR release, VDD rising at 2.3 V/ms | 2.55 | 2.95 | 2.4 (fs_rl_cl temp=-40 vref=0.98) | 2.721 | 3.005 (sf_rh_ch temp=125 vref=1.02) | V | missed, 44 of 476 outside, pending |
| bod00_fast | BOD assert, code 00, VDD falling at 23 V/ms | 2.2 | 2.6 | 2.151 (fs_rl_ch temp=-40 vref=0.98) | 2.372 | 2.541 (ss_rh_cl temp=125 vref=1.02) | V | missed, 6 of 126 outside, pending |
| bod00_slow | BOD assert, code 00, VDD falling at 2.3 V/ms | 2.2 | 2.6 | 2.226 (fs_rl_ch temp=-40 vref=0.98) | 2.41 | 2.578 (ss_rh_cl temp=125 vref=1.02) | V | met |
| bod10_fast | BOD assert, code 10, VDD falling at 23 V/ms | 1.95 | 2.35 | 1.529 (fs_rh_cl temp=-40 vref=0.98) | 2.099 | 2.274 (sf_rh_cl temp=-40 vref=1.02) | V | missed, 10 of 126 outside, pending |
| bod10_slow | BOD assert, code 10, VDD falling at 2.3 V/ms | 1.95 | 2.35 | 1.958 (fs_rl_ch temp=-40 vref=0.98) | 2.158 | 2.327 (sf_rh_cl temp=-40 vref=1.02) | V | met |
| bod11_fast | BOD assert, code 11, VDD falling at 23 V/ms | 1.7 | 2.1 | 1.076 (fs_rh_cl temp=-40 vref=0.98) | 1.839 | 2.076 (sf_rh_cl temp=-40 vref=1.02) | V | missed, 21 of 126 outside, pending |
| bod11_slow | BOD assert, code 11, VDD falling at 2.3 V/ms | 1.7 | 2.1 | 1.679 (fs_rl_ch temp=125 vref=0.98) | 1.896 | 2.125 (ss_rh_cl temp=-40 vref=1.02) | V | missed, 16 of 126 outside, pending |
| step10_fast | BOD level of code 00 minus that of code 10, 23 V/ms | 0.05 |  | 0.1813 (sf_rl_cl temp=-40 vref=0.98) | 0.2726 | 0.6632 (fs_rh_cl temp=-40 vref=0.98) | V | met |
| step10_slow | BOD level of code 00 minus that of code 10, 2.3 V/ms | 0.05 |  | 0.1604 (sf_rl_ch temp=-40 vref=0.98) | 0.2523 | 0.3471 (ss_rh_cl temp=125 vref=1.02) | V | met |
| step11_fast | BOD level of code 10 minus that of code 11, 23 V/ms | 0.05 |  | 0.000805 (fs_rh_ch temp=-40 vref=0.98) | 0.2595 | 0.4525 (fs_rh_cl temp=-40 vref=0.98) | V | missed, 2 of 126 outside, pending |
| step11_slow | BOD level of code 10 minus that of code 11, 2.3 V/ms | 0.05 |  | 0.1003 (fs_rl_ch temp=-40 vref=0.98) | 0.2624 | 0.3394 (fs_rh_ch temp=125 vref=1.02) | V | met |
| iq00 | Static supply current at 3.6 V, code 00 |  | 15 | 9.21 (ss_rh_cl temp=-40 vdd=3.6 vref=0.98) | 11.46 | 14.45 (ff_rl_cl temp=125 vdd=3.6 vref=1.02) | uA | met |
| iq10 | Static supply current at 3.6 V, code 10 |  | 15 | 6.631 (ss_rh_ch temp=-40 vdd=3.6 vref=0.98) | 8.509 | 10.99 (ff_rl_cl temp=125 vdd=3.6 vref=1.02) | uA | met |
| iq11 | Static supply current at 3.6 V, code 11 |  | 15 | 5.563 (ss_rh_cl temp=-40 vdd=3.6 vref=0.98) | 7.238 | 9.45 (ff_rl_ch temp=125 vdd=3.6 vref=1.02) | uA | met |
| ipd | Supply current with power-down asserted, 125 C, 3.6 V |  | 200 | 32.22 (ss_rh_cl temp=125 vdd=3.6 vref=0.98) | 64.3 | 146.7 (ff_rh_cl temp=125 vdd=3.6 vref=1.02) | nA | met |
| delay00 | Reset assert delay after VDD falls through 2.40 V, code 00, -23 V/ms |  | 50 | -6.151 (ss_rh_cl temp=125 vref=1.02) | 1.236 | 10.82 (fs_rl_ch temp=-40 vref=0.98) | us | met |
| delay10 | Reset assert delay after VDD falls through 2.15 V, code 10, -23 V/ms |  | 50 | -5.397 (sf_rh_cl temp=-40 vref=1.02) | 2.219 | 129.6 (fs_rl_ch temp=-40 vref=0.98) | us | missed, 4 of 126 outside, pending |
| delay11 | Reset assert delay after VDD falls through 1.90 V, code 11, -23 V/ms |  | 50 | -7.638 (sf_rh_cl temp=-40 vref=1.02) | 2.631 | 118.7 (fs_rl_ch temp=-40 vref=0.98) | us | missed, 4 of 126 outside, pending |
| pd_hold | Lowest RST_N over VDD through a PD pulse at a healthy supply | 0.9 |  | 0.9997 (sf_rl_cl temp=-40 vref=0.98) | 0.9998 | 0.9999 (ff_rl_cl temp=125 vref=0.98) | V/V | met |
| por_pd | POR release of a power-up with PD high | 2.55 | 2.95 | 2.493 (fs_rl_cl temp=-40 vref=0.98) | 2.737 | 3.063 (sf_rh_ch temp=125 vref=1.02) | V | missed, 40 of 378 outside, pending |
| area | Active area: the layout's bounding box |  | 3900 | 3798 (the bounding box of porbod) |  | 3798 (the bounding box of porbod) | um2 | met |
| por_fast_mc | POR release at 23 V/ms, mismatch | 2.55 | 2.95 | 2.674 (tt temp=-40 sample 29) | 2.769 | 2.983 (tt temp=125 sample 3) | V | missed, 7 of 354 outside, pending |
| por_slow_mc | POR release at 2.3 V/ms, mismatch | 2.55 | 2.95 | 2.577 (tt temp=-40 sample 25) | 2.719 | 2.928 (tt temp=125 sample 3) | V | met |
| bod00_fast_mc | BOD assert, code 00, 23 V/ms, mismatch | 2.2 | 2.6 | 2.269 (tt temp=-40 sample 19) | 2.369 | 2.482 (tt temp=125 sample 25) | V | met |
| bod00_slow_mc | BOD assert, code 00, 2.3 V/ms, mismatch | 2.2 | 2.6 | 2.32 (tt temp=-40 sample 19) | 2.408 | 2.517 (tt temp=125 sample 25) | V | met |
| bod10_fast_mc | BOD assert, code 10, 23 V/ms, mismatch | 1.95 | 2.35 | 2.01 (tt temp=125 sample 19) | 2.098 | 2.167 (tt temp=-40 sample 20) | V | met |
| bod10_slow_mc | BOD assert, code 10, 2.3 V/ms, mismatch | 1.95 | 2.35 | 2.063 (tt temp=125 sample 19) | 2.157 | 2.247 (tt temp=-40 sample 25) | V | met |
| bod11_fast_mc | BOD assert, code 11, 23 V/ms, mismatch | 1.7 | 2.1 | 1.696 (tt temp=125 sample 9) | 1.839 | 1.98 (tt temp=-40 sample 17) | V | missed, 1 of 90 outside, pending |
| bod11_slow_mc | BOD assert, code 11, 2.3 V/ms, mismatch | 1.7 | 2.1 | 1.765 (tt temp=125 sample 23) | 1.898 | 2.053 (tt temp=-40 sample 17) | V | met |
| step10_fast_mc | Code 00 level minus code 10 level, 23 V/ms, mismatch | 0.05 |  | 0.1904 (tt temp=-40 sample 14) | 0.2712 | 0.3787 (tt temp=125 sample 17) | V | met |
| step10_slow_mc | Code 00 level minus code 10 level, 2.3 V/ms, mismatch | 0.05 |  | 0.155 (tt temp=-40 sample 19) | 0.2513 | 0.3622 (tt temp=125 sample 17) | V | met |
| step11_fast_mc | Code 10 level minus code 11 level, 23 V/ms, mismatch | 0.05 |  | 0.13 (tt temp=-40 sample 26) | 0.2589 | 0.3649 (tt temp=125 sample 20) | V | met |
| step11_slow_mc | Code 10 level minus code 11 level, 2.3 V/ms, mismatch | 0.05 |  | 0.1446 (tt temp=-40 sample 26) | 0.2582 | 0.3374 (tt temp=125 sample 20) | V | met |
| delay00_mc | Reset assert delay below 2.40 V, code 00, mismatch |  | 50 | -3.573 (tt temp=125 sample 25) | 1.351 | 5.691 (tt temp=-40 sample 19) | us | met |
| delay10_mc | Reset assert delay below 2.15 V, code 10, mismatch |  | 50 | -0.7563 (tt temp=-40 sample 20) | 2.273 | 6.071 (tt temp=125 sample 19) | us | met |
| delay11_mc | Reset assert delay below 1.90 V, code 11, mismatch |  | 50 | -3.484 (tt temp=-40 sample 17) | 2.661 | 8.859 (tt temp=125 sample 9) | us | met |
| iq00_mc | Static current at 3.6 V, code 00, mismatch |  | 15 | 10.56 (tt temp=-40 vdd=3.6 sample 10) | 11.47 | 12.53 (tt temp=125 vdd=3.6 sample 5) | uA | met |
| iq10_mc | Static current at 3.6 V, code 10, mismatch |  | 15 | 7.654 (tt temp=-40 vdd=3.6 sample 10) | 8.513 | 9.384 (tt temp=125 vdd=3.6 sample 5) | uA | met |
| iq11_mc | Static current at 3.6 V, code 11, mismatch |  | 15 | 6.413 (tt temp=-40 vdd=3.6 sample 10) | 7.243 | 8.04 (tt temp=125 vdd=3.6 sample 5) | uA | met |
| sizing_accuracy | Targets whose predicted trip points lie within 60 mV of an ngspice DC sweep, of 20 | 18 |  | 16 (tt) | 16 | 16 (tt) | cases | missed, 1 of 1 outside, pending |
| por_fast_tt | POR release at 23 V/ms, typical corner, 50 C, VREF 1.00 V | 2.55 | 2.95 | 2.771 (tt) | 2.771 | 2.771 (tt) | V | met |
| bod11_slow_tt | BOD assert, code 11, 2.3 V/ms, typical corner, 50 C, VREF 1.00 V | 1.7 | 2.1 | 1.895 (tt) | 1.895 | 1.895 (tt) | V | met |
| delay00_pd | Reset assert delay after VDD falls through 2.40 V, code 00, -23 V/ms to 2.15 V, the fall beginning as PD falls |  | 50 | -6.152 (ss_rh_cl temp=125 vref=1.02) | 1.235 | 10.82 (fs_rl_ch temp=-40 vref=0.98) | us | met |
| delay00_pd_deep | Reset assert delay after VDD falls through 2.40 V, code 00, -23 V/ms to 0.6 V, the fall beginning as PD falls |  | 50 | -6.152 (ss_rh_cl temp=125 vref=1.02) | 1.235 | 10.82 (fs_rl_ch temp=-40 vref=0.98) | us | met |

## Stretch and typical rows

| Row | Condition | Min | Max | Lowest | Typical | Highest | Unit | State |
|---|---|---|---|---|---|---|---|---|
| bod00_tight | BOD code 00 within +/-100 mV of 2.40 V (slow ramp) | 2.3 | 2.5 | 2.226 (fs_rl_ch temp=-40 vref=0.98) | 2.41 | 2.578 (ss_rh_cl temp=125 vref=1.02) | V | missed, 34 of 126 outside |
| bod10_tight | BOD code 10 within +/-100 mV of 2.15 V (slow ramp) | 2.05 | 2.25 | 1.958 (fs_rl_ch temp=-40 vref=0.98) | 2.158 | 2.327 (sf_rh_cl temp=-40 vref=1.02) | V | missed, 33 of 126 outside |
| bod11_tight | BOD code 11 within +/-100 mV of 1.90 V (slow ramp) | 1.8 | 2 | 1.679 (fs_rl_ch temp=125 vref=0.98) | 1.896 | 2.125 (ss_rh_cl temp=-40 vref=1.02) | V | missed, 54 of 126 outside |
| bod00_tight_fast | BOD code 00 within +/-100 mV of 2.40 V (fast ramp) | 2.3 | 2.5 | 2.151 (fs_rl_ch temp=-40 vref=0.98) | 2.372 | 2.541 (ss_rh_cl temp=125 vref=1.02) | V | missed, 37 of 126 outside |
| bod10_tight_fast | BOD code 10 within +/-100 mV of 2.15 V (fast ramp) | 2.05 | 2.25 | 1.529 (fs_rh_cl temp=-40 vref=0.98) | 2.099 | 2.274 (sf_rh_cl temp=-40 vref=1.02) | V | missed, 51 of 126 outside |
| bod11_tight_fast | BOD code 11 within +/-100 mV of 1.90 V (fast ramp) | 1.8 | 2 | 1.076 (fs_rh_cl temp=-40 vref=0.98) | 1.839 | 2.076 (sf_rh_cl temp=-40 vref=1.02) | V | missed, 66 of 126 outside |
| no_false_release | Lowest VDD at which reset is released on a 50 ms rising ramp | 2.55 |  | 2.484 (fs_rl_cl temp=-40 vref=0.98) | 2.711 | 2.993 (sf_rh_cl temp=125 vref=1.02) | V | missed, 8 of 126 outside |
| por_fast_typ | POR release, 23 V/ms, typical |  |  | 2.771 (tt) | 2.771 | 2.771 (tt) | V | measured |
| por_slow_typ | POR release, 2.3 V/ms, typical |  |  | 2.721 (tt) | 2.721 | 2.721 (tt) | V | measured |
| por_fall_typ | POR trigger falling trip, 2.3 V/ms, typical |  |  | 2.541 (tt) | 2.541 | 2.541 (tt) | V | measured |
| bod00_fast_typ | BOD assert, code 00, 23 V/ms, typical |  |  | 2.372 (tt) | 2.372 | 2.372 (tt) | V | measured |
| bod00_slow_typ | BOD assert, code 00, 2.3 V/ms, typical |  |  | 2.411 (tt) | 2.411 | 2.411 (tt) | V | measured |
| bod10_fast_typ | BOD assert, code 10, 23 V/ms, typical |  |  | 2.1 (tt) | 2.1 | 2.1 (tt) | V | measured |
| bod10_slow_typ | BOD assert, code 10, 2.3 V/ms, typical |  |  | 2.158 (tt) | 2.158 | 2.158 (tt) | V | measured |
| bod11_fast_typ | BOD assert, code 11, 23 V/ms, typical |  |  | 1.841 (tt) | 1.841 | 1.841 (tt) | V | measured |
| bod11_slow_typ | BOD assert, code 11, 2.3 V/ms, typical |  |  | 1.895 (tt) | 1.895 | 1.895 (tt) | V | measured |
| delay00_typ | Reset delay below 2.40 V, code 00, typical |  |  | 1.217 (tt) | 1.217 | 1.217 (tt) | us | measured |
| delay10_typ | Reset delay below 2.15 V, code 10, typical |  |  | 2.188 (tt) | 2.188 | 2.188 (tt) | us | measured |
| delay11_typ | Reset delay below 1.90 V, code 11, typical |  |  | 2.544 (tt) | 2.544 | 2.544 (tt) | us | measured |
| iq00_typ | Static current at 3.3 V, code 00, typical |  |  | 9.049 (tt) | 9.049 | 9.049 (tt) | uA | measured |
| iq10_typ | Static current at 3.3 V, code 10, typical |  |  | 6.835 (tt) | 6.835 | 6.835 (tt) | uA | measured |
| iq11_typ | Static current at 3.3 V, code 11, typical |  |  | 5.881 (tt) | 5.881 | 5.881 (tt) | uA | measured |
| ipd_typ | Power-down current at 3.3 V, typical |  |  | 36.86 (tt) | 36.86 | 36.86 (tt) | nA | measured |
| blanking_typ | blanking after power-down, from the fall of PD until the mask lets go, typical |  |  | 10.68 (tt) | 10.68 | 10.68 (tt) | us | measured |
| collapse_typ | VDD at which a collapse from the top with PD high resets the latch, typical |  |  | 1.84 (tt) | 1.84 | 1.84 (tt) | V | measured |

## Open items

These items of the specification or of the hand-over are not met or not built yet, as signoff/pending gives them.

| Item | State |
|---|---|
| porbod:spec:por_fast | worst 3.064 V at sf_rh_ch 125 C VREF 1.02 (62 of 493 outside at 16 points: 47 high at sf and ss, 125 C and sf, 50 C, 15 low down to 2.533 V at fs, -40 C); the release follows VSG of M1 (PMOS term +1.19 V/V by the equations), so its spread over the corners (2.534 to 3.064 V) is wider than the window, see doc/porbod-iterations.rst |
| porbod:spec:por_slow | worst 2.400 V at fs_rl_cl -40 C VREF 0.98 (44 of 476 outside at 12 points: 31 low at fs, -40 and 50 C, 13 high up to 3.005 V at sf, 125 C); the same spread as por_fast, and at fs, -40 C a shallow dip that stays above the POR trigger's falling trip releases at the BOD trigger's rising trip |
| porbod:spec:bod00_fast | worst 2.151 V at fs_rl_ch -40 C VREF 0.98 (6 of 126 outside, all low at ff and fs, -40 C); the 23 V/ms fall outruns the trigger in the cold, see doc/porbod-iterations.rst; lost since 8f298cc at fs_rh_cl -40 C VREF 0.98 (2.201 V then, 2.192 V now), where 8f298cc drew the BOD input device XBN2 in two fingers of another width bin, see 'Fast brown-out asserts at fs' there |
| porbod:spec:bod10_fast | worst 1.529 V at fs_rh_cl -40 C VREF 0.98 (10 of 126 outside, all low at fs and ff); at fs, -40 C, VREF 0.98 V code 10 does not assert while VDD falls at 23 V/ms, and the figure there is the assert on the way back up from the testbench's 0.6 V bottom; lost since 8f298cc at fs_rl_cl 50 C VREF 0.98 (1.950 V then, 1.948 V now), as for bod00_fast |
| porbod:spec:bod11_fast | worst 1.076 V at fs_rh_cl -40 C VREF 0.98 (21 of 126 outside, all low at ff and fs); at fs, -40 C, VREF 0.98 V code 11 does not assert while VDD falls at 23 V/ms, and the figure there is the assert on the way back up from the testbench's 0.6 V bottom |
| porbod:spec:bod11_slow | worst 2.125 V at ss_rh_cl -40 C VREF 1.02 (16 of 126 outside: 8 low down to 1.679 V at ff and fs, 125 C, 8 high at ss and sf, -40 C, where the hold sets the level) |
| porbod:spec:step11_fast | worst 0.001 V at fs_rh_ch -40 C VREF 0.98 (2 of 126 outside, both at fs, -40 C); codes 10 and 11 both land on the hold there |
| porbod:spec:delay10 | worst 129.6 us at fs_rl_ch -40 C VREF 0.98 (4 of 126 outside, all at fs, -40 C, VREF 0.98 V); on the 23 V/ms fall there code 10 waits for the hold (pull-down trimmed 1.47 um long) and does not assert while VDD falls: the figure is the assert on the way back up from the testbench's 0.6 V bottom |
| porbod:spec:delay11 | worst 118.7 us at fs_rl_ch -40 C VREF 0.98 (4 of 126 outside, all at fs, -40 C, VREF 0.98 V); as for delay10, code 11 waits for the hold there and does not assert while VDD falls: the figure is the assert on the way back up from the testbench's 0.6 V bottom |
| porbod:spec:por_pd | worst 3.063 V at sf_rh_ch 125 C VREF 1.02 (40 of 378 outside at 20 points, where the release itself is: 20 low down to 2.493 V at fs, -40 and 50 C, 20 high at sf and ss, 125 C and sf, 50 C); every collapse with PD high resets and releases |
| porbod:spec:por_fast_mc | worst 2.983 V at tt 125 C sample 3 (7 of 354 outside, at 2 of 90 samples, both at 125 C) |
| porbod:spec:bod11_fast_mc | worst 1.696 V at tt 125 C sample 9 (1 of 90 outside); the mismatch samples are drawn afresh for a device list that gained XKFA and XKFB, and at those of 8f298cc every sample was met (lowest 1.710 V) |
| porbod:spec:sizing_accuracy | 16 of 20 cases within 60 mV (at least 18); every target sizes, and the 4 misses are the POR release, which the equations put 60 to 66 mV under the DC sweep; tests/cases/misses.md |
| porbod:faults:code11_pullup_halved | the faulted copy builds (base composite 0.84 um, halved 0.42 um), but the hold sets code 11 at tt, 50 C (1.929 V by the equations, the trigger's own trip 1.925 V), and in the whole run of this design the faulted copy asserts at 1.890 V against 1.895 V (bod11_slow_tt, 5 mV); see doc/porbod-code11.rst |
| next:pnp_reference | next release: a PNP-based reference in place of the ideal VREF of the testbenches (architecture, order of work, step 6) |
| next:shared_tile | next release: porbod and ldo on one shared tile with the reference, and the regulator's layout with its DRC, LVS and extraction (every ldo row runs on the schematic until then) (architecture, order of work, step 6) |

## Plots

![levels over temperature and process](porbod-levels.png)

Levels at 2.3 V/ms over process and temperature (signoff run signoff/porbod.toml on revision d630d8e, finished 2026-12-27 09:47 UTC).

![ramp at tt](porbod-ramp.png)

The ramp testbench at tt, 50 C, VREF 1.0 V on the extracted netlist (signoff run signoff/porbod.toml on revision d630d8e, finished 2026-12-27 09:47 UTC, its ramp deck at tt rerun by `padtripsizer datasheet` to write the waveform).
