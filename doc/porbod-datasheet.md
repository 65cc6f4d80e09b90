# porbod: power-on reset with selectable brown-out detection

porbod holds RST_N low from power-up until VDD passes the POR release level, and asserts it again when VDD falls under the brown-out level that CODE1 and CODE0 select. Every release after a brown-out happens at the POR release level. It is drawn with the 5 V devices of SKY130 and compares a level detector on VDD with an external 1.0 V reference.

Every figure below comes from `signoff run signoff/porbod.toml` on the extracted netlist of the work tree on top of revision 4dafdc4 (2026-12-26 05:06 UTC), and was written by `padtripsizer datasheet`. Typical values are at tt, 50 C, VREF 1.0 V.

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
| VREF | 0.98 to 1.02 V |
| CODE1, CODE0, PD | CMOS levels of VDD, changed only while VDD is healthy |
| RST_N load | 1 pF |

## Levels

| CODE1 | CODE0 | Brown-out assert, typical (V) |
|---|---|---|
| 0 | 0 | 2.403 |
| 0 | 1 | 2.403 |
| 1 | 0 | 2.149 |
| 1 | 1 | 1.893 |

The POR release is 2.721 V and the POR trigger's falling trip 2.541 V, typical. A brown-out asserts RST_N within the delay rows below and the release waits for the POR level.

## Power-down

PD takes effect only while RST_N is released, so an undefined PD during power-up cannot stop the first release. While PD is high the detector is off, RST_N holds high and brown-outs are not detected. A supply collapse during power-down still resets the block: typically at 1.70 V on a fall from 3.3 V. When PD falls, the brown-out output stays masked for the blanking time (41.2 us typical), after which a supply that fell during power-down asserts RST_N at once.

## Binding rows

Lowest and highest are over every corner, temperature, VREF end and mismatch sample that the row runs at, with the place of each. The typical value is the row's own at tt, 50 C, VREF 1.0 V, or the mean of its values at tt, 50 C (both VREF ends, or every mismatch sample), under the row's own conditions.

| Row | Condition | Min | Max | Lowest | Typical | Highest | Unit | State |
|---|---|---|---|---|---|---|---|---|
| por_fast | POR release, VDD rising at 23 V/ms | 2.55 | 2.95 | 2.534 (fs_rl_cl temp=-40 vref=0.98) | 2.772 | 3.064 (sf_rh_ch temp=125 vref=1.02) | V | missed, 54 of 494 outside, pending |
| por_slow | POR release, VDD rising at 2.3 V/ms | 2.55 | 2.95 | 2.411 (fs_rl_cl temp=-40 vref=0.98) | 2.721 | 3.004 (sf_rh_ch temp=125 vref=1.02) | V | missed, 42 of 414 outside, pending |
| bod00_fast | BOD assert, code 00, VDD falling at 23 V/ms | 2.2 | 2.6 | 2.158 (ff_rl_ch temp=-40 vref=0.98) | 2.361 | 2.556 (ss_rh_cl temp=125 vref=1.02) | V | missed, 7 of 126 outside, pending |
| bod00_slow | BOD assert, code 00, VDD falling at 2.3 V/ms | 2.2 | 2.6 | 2.217 (ff_rl_ch temp=-40 vref=0.98) | 2.403 | 2.594 (ss_rh_cl temp=125 vref=1.02) | V | met |
| bod10_fast | BOD assert, code 10, VDD falling at 23 V/ms | 1.95 | 2.35 | 1.603 (fs_rl_cl temp=-40 vref=0.98) | 2.084 | 2.243 (sf_rh_cl temp=-40 vref=1.02) | V | missed, 14 of 126 outside, pending |
| bod10_slow | BOD assert, code 10, VDD falling at 2.3 V/ms | 1.95 | 2.35 | 1.967 (ff_rl_ch temp=125 vref=0.98) | 2.149 | 2.323 (ss_rh_cl temp=-40 vref=1.02) | V | met |
| bod11_fast | BOD assert, code 11, VDD falling at 23 V/ms | 1.7 | 2.1 | 1.601 (fs_rl_cl temp=-40 vref=0.98) | 1.831 | 2.069 (sf_rh_cl temp=-40 vref=1.02) | V | missed, 24 of 126 outside, pending |
| bod11_slow | BOD assert, code 11, VDD falling at 2.3 V/ms | 1.7 | 2.1 | 1.675 (fs_rl_ch temp=125 vref=0.98) | 1.892 | 2.123 (ss_rh_cl temp=-40 vref=1.02) | V | missed, 16 of 126 outside, pending |
| step10_fast | BOD level of code 00 minus that of code 10, 23 V/ms | 0.05 |  | 0.1814 (sf_rh_cl temp=-40 vref=0.98) | 0.2769 | 0.5961 (fs_rh_cl temp=-40 vref=0.98) | V | met |
| step10_slow | BOD level of code 00 minus that of code 10, 2.3 V/ms | 0.05 |  | 0.1545 (sf_rl_cl temp=-40 vref=0.98) | 0.2537 | 0.3577 (ss_rh_cl temp=125 vref=1.02) | V | met |
| step11_fast | BOD level of code 10 minus that of code 11, 23 V/ms | 0.05 |  | -0.008119 (fs_rl_ch temp=-40 vref=0.98) | 0.253 | 0.3571 (fs_rh_ch temp=125 vref=1.02) | V | missed, 4 of 126 outside, pending |
| step11_slow | BOD level of code 10 minus that of code 11, 2.3 V/ms | 0.05 |  | 0.1163 (fs_rl_ch temp=-40 vref=0.98) | 0.2568 | 0.356 (fs_rh_ch temp=125 vref=1.02) | V | met |
| iq00 | Static supply current at 3.6 V, code 00 |  | 15 | 9.208 (ss_rh_ch temp=-40 vdd=3.6 vref=0.98) | 11.46 | 14.45 (ff_rl_ch temp=125 vdd=3.6 vref=1.02) | uA | met |
| iq10 | Static supply current at 3.6 V, code 10 |  | 15 | 6.628 (ss_rh_cl temp=-40 vdd=3.6 vref=0.98) | 8.503 | 10.99 (ff_rl_cl temp=125 vdd=3.6 vref=1.02) | uA | met |
| iq11 | Static supply current at 3.6 V, code 11 |  | 15 | 5.56 (ss_rh_cl temp=-40 vdd=3.6 vref=0.98) | 7.23 | 9.405 (ff_rl_cl temp=125 vdd=3.6 vref=1.02) | uA | met |
| ipd | Supply current with power-down asserted, 125 C, 3.6 V |  | 200 | 5.153 (ss_rh_cl temp=125 vdd=3.6 vref=1.02) | 4.049 | 61.23 (ff_rh_ch temp=125 vdd=3.6 vref=0.98) | nA | met |
| delay00 | Reset assert delay after VDD falls through 2.40 V, code 00, -23 V/ms |  | 50 | -6.763 (ss_rh_cl temp=125 vref=1.02) | 1.697 | 10.51 (ff_rl_ch temp=-40 vref=0.98) | us | met |
| delay10 | Reset assert delay after VDD falls through 2.15 V, code 10, -23 V/ms |  | 50 | -4.046 (sf_rh_cl temp=-40 vref=1.02) | 2.867 | 131.4 (fs_rh_ch temp=-40 vref=0.98) | us | missed, 4 of 126 outside, pending |
| delay11 | Reset assert delay after VDD falls through 1.90 V, code 11, -23 V/ms |  | 50 | -7.364 (sf_rh_cl temp=-40 vref=1.02) | 2.996 | 120.9 (fs_rl_ch temp=-40 vref=0.98) | us | missed, 4 of 126 outside, pending |
| pd_hold | Lowest RST_N over VDD through a PD pulse at a healthy supply | 0.9 |  | 0.9999 (ff_rl_cl temp=-40 vref=0.98) | 0.9999 | 0.9999 (fs_rh_ch temp=125 vref=1.02) | V/V | met |
| por_pd | POR release of a power-up with PD high | 2.55 | 2.95 | 2.493 (fs_rl_cl temp=-40 vref=0.98) | 2.738 | 3.064 (sf_rh_ch temp=125 vref=1.02) | V | missed, 38 of 378 outside, pending |
| area | Active area: the layout's bounding box |  | 3900 | 3876 (the bounding box of porbod) |  | 3876 (the bounding box of porbod) | um2 | met |
| por_fast_mc | POR release at 23 V/ms, mismatch | 2.55 | 2.95 | 2.675 (tt temp=-40 sample 19) | 2.788 | 3.013 (tt temp=125 sample 1) | V | missed, 11 of 346 outside, pending |
| por_slow_mc | POR release at 2.3 V/ms, mismatch | 2.55 | 2.95 | 2.634 (tt temp=-40 sample 19) | 2.736 | 2.956 (tt temp=125 sample 1) | V | missed, 3 of 286 outside, pending |
| bod00_fast_mc | BOD assert, code 00, 23 V/ms, mismatch | 2.2 | 2.6 | 2.271 (tt temp=-40 sample 10) | 2.369 | 2.471 (tt temp=125 sample 14) | V | met |
| bod00_slow_mc | BOD assert, code 00, 2.3 V/ms, mismatch | 2.2 | 2.6 | 2.327 (tt temp=-40 sample 10) | 2.411 | 2.509 (tt temp=125 sample 14) | V | met |
| bod10_fast_mc | BOD assert, code 10, 23 V/ms, mismatch | 1.95 | 2.35 | 2.007 (tt temp=125 sample 10) | 2.088 | 2.153 (tt temp=-40 sample 14) | V | met |
| bod10_slow_mc | BOD assert, code 10, 2.3 V/ms, mismatch | 1.95 | 2.35 | 2.066 (tt temp=125 sample 10) | 2.152 | 2.239 (tt temp=-40 sample 14) | V | met |
| bod11_fast_mc | BOD assert, code 11, 23 V/ms, mismatch | 1.7 | 2.1 | 1.71 (tt temp=125 sample 8) | 1.835 | 1.976 (tt temp=-40 sample 1) | V | met |
| bod11_slow_mc | BOD assert, code 11, 2.3 V/ms, mismatch | 1.7 | 2.1 | 1.77 (tt temp=125 sample 15) | 1.897 | 2.058 (tt temp=-40 sample 1) | V | met |
| step10_fast_mc | Code 00 level minus code 10 level, 23 V/ms, mismatch | 0.05 |  | 0.2039 (tt temp=-40 sample 3) | 0.2814 | 0.3871 (tt temp=125 sample 1) | V | met |
| step10_slow_mc | Code 00 level minus code 10 level, 2.3 V/ms, mismatch | 0.05 |  | 0.1635 (tt temp=-40 sample 19) | 0.2584 | 0.3669 (tt temp=125 sample 1) | V | met |
| step11_fast_mc | Code 10 level minus code 11 level, 23 V/ms, mismatch | 0.05 |  | 0.1206 (tt temp=-40 sample 27) | 0.253 | 0.3561 (tt temp=125 sample 23) | V | met |
| step11_slow_mc | Code 10 level minus code 11 level, 2.3 V/ms, mismatch | 0.05 |  | 0.1316 (tt temp=-40 sample 27) | 0.2555 | 0.3395 (tt temp=125 sample 14) | V | met |
| delay00_mc | Reset assert delay below 2.40 V, code 00, mismatch |  | 50 | -3.089 (tt temp=125 sample 14) | 1.337 | 5.616 (tt temp=-40 sample 10) | us | met |
| delay10_mc | Reset assert delay below 2.15 V, code 10, mismatch |  | 50 | -0.1437 (tt temp=-40 sample 14) | 2.702 | 6.2 (tt temp=125 sample 10) | us | met |
| delay11_mc | Reset assert delay below 1.90 V, code 11, mismatch |  | 50 | -3.307 (tt temp=-40 sample 1) | 2.835 | 8.245 (tt temp=125 sample 8) | us | met |
| iq00_mc | Static current at 3.6 V, code 00, mismatch |  | 15 | 10.69 (tt temp=-40 vdd=3.6 sample 19) | 11.49 | 12.49 (tt temp=125 vdd=3.6 sample 1) | uA | met |
| iq10_mc | Static current at 3.6 V, code 10, mismatch |  | 15 | 7.782 (tt temp=-40 vdd=3.6 sample 19) | 8.514 | 9.316 (tt temp=125 vdd=3.6 sample 1) | uA | met |
| iq11_mc | Static current at 3.6 V, code 11, mismatch |  | 15 | 6.53 (tt temp=-40 vdd=3.6 sample 19) | 7.239 | 7.974 (tt temp=125 vdd=3.6 sample 1) | uA | met |
| sizing_accuracy | Targets whose predicted trip points lie within 60 mV of an ngspice DC sweep, of 20 | 18 |  | 15 (tt) | 15 | 15 (tt) | cases | missed, 1 of 1 outside, pending |
| por_fast_tt | POR release at 23 V/ms, typical corner, 50 C, VREF 1.00 V | 2.55 | 2.95 | 2.771 (tt) | 2.772 | 2.772 (tt) | V | met |
| bod11_slow_tt | BOD assert, code 11, 2.3 V/ms, typical corner, 50 C, VREF 1.00 V | 1.7 | 2.1 | 1.893 (tt) | 1.893 | 1.893 (tt) | V | met |

## Stretch and typical rows

| Row | Condition | Min | Max | Lowest | Typical | Highest | Unit | State |
|---|---|---|---|---|---|---|---|---|
| bod00_tight | BOD code 00 within +/-100 mV of 2.40 V (slow ramp) | 2.3 | 2.5 | 2.217 (ff_rl_ch temp=-40 vref=0.98) | 2.403 | 2.594 (ss_rh_cl temp=125 vref=1.02) | V | missed, 30 of 126 outside |
| bod10_tight | BOD code 10 within +/-100 mV of 2.15 V (slow ramp) | 2.05 | 2.25 | 1.967 (ff_rl_ch temp=125 vref=0.98) | 2.149 | 2.323 (ss_rh_cl temp=-40 vref=1.02) | V | missed, 32 of 126 outside |
| bod11_tight | BOD code 11 within +/-100 mV of 1.90 V (slow ramp) | 1.8 | 2 | 1.675 (fs_rl_ch temp=125 vref=0.98) | 1.892 | 2.123 (ss_rh_cl temp=-40 vref=1.02) | V | missed, 52 of 126 outside |
| bod00_tight_fast | BOD code 00 within +/-100 mV of 2.40 V (fast ramp) | 2.3 | 2.5 | 2.158 (ff_rl_ch temp=-40 vref=0.98) | 2.361 | 2.556 (ss_rh_cl temp=125 vref=1.02) | V | missed, 42 of 126 outside |
| bod10_tight_fast | BOD code 10 within +/-100 mV of 2.15 V (fast ramp) | 2.05 | 2.25 | 1.603 (fs_rl_cl temp=-40 vref=0.98) | 2.084 | 2.243 (sf_rh_cl temp=-40 vref=1.02) | V | missed, 54 of 126 outside |
| bod11_tight_fast | BOD code 11 within +/-100 mV of 1.90 V (fast ramp) | 1.8 | 2 | 1.601 (fs_rl_cl temp=-40 vref=0.98) | 1.831 | 2.069 (sf_rh_cl temp=-40 vref=1.02) | V | missed, 73 of 126 outside |
| no_false_release | Lowest VDD at which reset is released on a 50 ms rising ramp | 2.55 |  | 2.366 (ff_rl_cl temp=-40 vref=0.98) | 2.71 | 2.992 (sf_rh_ch temp=125 vref=1.02) | V | missed, 10 of 126 outside |
| por_fast_typ | POR release, 23 V/ms, typical |  |  | 2.771 (tt) | 2.772 | 2.772 (tt) | V | measured |
| por_slow_typ | POR release, 2.3 V/ms, typical |  |  | 2.721 (tt) | 2.721 | 2.721 (tt) | V | measured |
| por_fall_typ | POR trigger falling trip, 2.3 V/ms, typical |  |  | 2.541 (tt) | 2.541 | 2.541 (tt) | V | measured |
| bod00_fast_typ | BOD assert, code 00, 23 V/ms, typical |  |  | 2.361 (tt) | 2.361 | 2.361 (tt) | V | measured |
| bod00_slow_typ | BOD assert, code 00, 2.3 V/ms, typical |  |  | 2.403 (tt) | 2.403 | 2.403 (tt) | V | measured |
| bod10_fast_typ | BOD assert, code 10, 23 V/ms, typical |  |  | 2.085 (tt) | 2.085 | 2.085 (tt) | V | measured |
| bod10_slow_typ | BOD assert, code 10, 2.3 V/ms, typical |  |  | 2.149 (tt) | 2.149 | 2.149 (tt) | V | measured |
| bod11_fast_typ | BOD assert, code 11, 23 V/ms, typical |  |  | 1.832 (tt) | 1.832 | 1.832 (tt) | V | measured |
| bod11_slow_typ | BOD assert, code 11, 2.3 V/ms, typical |  |  | 1.893 (tt) | 1.893 | 1.893 (tt) | V | measured |
| delay00_typ | Reset delay below 2.40 V, code 00, typical |  |  | 1.677 (tt) | 1.677 | 1.677 (tt) | us | measured |
| delay10_typ | Reset delay below 2.15 V, code 10, typical |  |  | 2.834 (tt) | 2.834 | 2.834 (tt) | us | measured |
| delay11_typ | Reset delay below 1.90 V, code 11, typical |  |  | 2.959 (tt) | 2.959 | 2.959 (tt) | us | measured |
| iq00_typ | Static current at 3.3 V, code 00, typical |  |  | 9.049 (tt) | 9.049 | 9.049 (tt) | uA | measured |
| iq10_typ | Static current at 3.3 V, code 10, typical |  |  | 6.831 (tt) | 6.831 | 6.831 (tt) | uA | measured |
| iq11_typ | Static current at 3.3 V, code 11, typical |  |  | 5.874 (tt) | 5.874 | 5.874 (tt) | uA | measured |
| ipd_typ | Power-down current at 3.3 V, typical |  |  | 4.049 (tt) | 4.049 | 4.049 (tt) | nA | measured |
| blanking_typ | blanking after power-down, from the fall of PD until the mask lets go, typical |  |  | 41.17 (tt) | 41.17 | 41.17 (tt) | us | measured |
| collapse_typ | VDD at which a collapse from the top with PD high resets the latch, typical |  |  | 1.703 (tt) | 1.703 | 1.703 (tt) | V | measured |

## Open items

These items of the specification or of the hand-over are not met or not built yet, as signoff/pending gives them.

| Item | State |
|---|---|
| porbod:spec:por_fast | worst 3.064 V at sf_rh_ch 125 C VREF 1.02 (54 of 494 outside: 43 high at sf and ss, 125 C and sf, 50 C, 11 low down to 2.534 V at fs, -40 C); the release follows VSG of M1 (PMOS term +1.19 V/V by the equations), so its spread over the corners (2.534 to 3.064 V) is wider than the window, see doc/porbod-iterations.rst |
| porbod:spec:por_slow | worst 2.411 V at fs_rl_cl -40 C VREF 0.98 (42 of 414 outside: 30 low at fs, -40 and 50 C, 12 high up to 3.004 V at sf, 125 C); the same spread as por_fast |
| porbod:spec:bod00_fast | worst 2.158 V at ff_rl_ch -40 C VREF 0.98 (7 of 126 outside, all low at ff and fs, -40 C); the 23 V/ms fall outruns the trigger in the cold, see doc/porbod-iterations.rst |
| porbod:spec:bod10_fast | worst 1.603 V at fs_rl_cl -40 C VREF 0.98 (14 of 126 outside, all low at fs and ff) |
| porbod:spec:bod11_fast | worst 1.601 V at fs_rl_cl -40 C VREF 0.98 (24 of 126 outside, all low at ff and fs, and one at tt, 125 C) |
| porbod:spec:bod11_slow | worst 1.675 V at fs_rl_ch 125 C VREF 0.98 (16 of 126 outside: 8 low at ff and fs, 125 C, 8 high up to 2.123 V at ss and sf, -40 C, where the hold sets the level) |
| porbod:spec:step11_fast | worst -0.008 V at fs_rl_ch -40 C VREF 0.98 (4 of 126 outside, all at fs, -40 C); codes 10 and 11 both land on the hold there |
| porbod:spec:delay10 | worst 131.4 us at fs_rh_ch -40 C VREF 0.98 (4 of 126 outside, all at fs, -40 C); attempt 10 trimmed the hold's pull-down 1.45 um long (1.53 um in attempt 9), and on the 23 V/ms fall at fs, -40 C code 10 again waits for the hold, as in attempt 7 |
| porbod:spec:delay11 | worst 120.9 us at fs_rl_ch -40 C VREF 0.98 (4 of 126 outside, all at fs, -40 C); the same cause as delay10 |
| porbod:spec:por_pd | worst 3.064 V at sf_rh_ch 125 C VREF 1.02 (38 of 378 outside, where the release itself is: 19 low down to 2.493 V at fs, -40 and 50 C, 19 high at sf and ss, 125 C and sf, 50 C); every collapse with PD high now resets and releases |
| porbod:spec:por_fast_mc | worst 3.013 V at tt 125 C sample 1 (11 of 346 outside, all at 125 C) |
| porbod:spec:por_slow_mc | worst 2.956 V at tt 125 C sample 1 (3 of 286 outside, all at 125 C) |
| porbod:spec:sizing_accuracy | 15 of 20 cases within 60 mV (at least 18); every target sizes, and the 5 misses are the POR release, which the equations put 60 to 79 mV under the DC sweep for releases of 2.77 V and more; tests/cases/misses.md |
| porbod:faults:code11_pullup_halved | the faulted copy builds (base composite 0.84 um, halved 0.42 um), but the hold sets code 11 at tt, 50 C (1.928 V by the equations, the trigger's own trip 1.925 V), and in the whole run of attempt 10 the faulted copy asserts at 1.892 V against 1.893 V (bod11_slow_tt, 1 mV); see doc/porbod-code11.rst |
| next:pnp_reference | next release: a PNP-based reference in place of the ideal VREF of the testbenches (architecture, order of work, step 6) |
| next:shared_tile | next release: porbod and ldo on one shared tile with the reference, and the regulator's layout (architecture, order of work, step 6) |

## Plots

![levels over temperature and process](porbod-levels.png)

Levels at 2.3 V/ms over process and temperature (signoff run signoff/porbod.toml on the work tree on top of revision 4dafdc4, finished 2026-12-26 05:06 UTC).

![ramp at tt](porbod-ramp.png)

The ramp testbench at tt, 50 C, VREF 1.0 V on the extracted netlist (signoff run signoff/porbod.toml on the work tree on top of revision 4dafdc4, finished 2026-12-26 05:06 UTC, its ramp deck at tt rerun by `padtripsizer datasheet` to write the waveform).
