# Crossings

The iq testbench on the extracted netlist at corners that the specification's ranges allow but its table does not cross. A point breaks the block when RST_N is not released (the run prints no current) or a static current exceeds 15 uA. Made by `make crossings` at revision 152aa12.

## Slow and cold

`signoff sim signoff/porbod.toml iq --samples 0 --corner ss_rh_ch,ss_rl_cl,sf_rh_ch,fs_rh_ch --out build/crossings/crossing0 --at temp=-40 --at vdd=3.0,3.6 --at vref=0.98,1.02` (exit 0)

| Run | iq00 (uA) | iq10 (uA) | iq11 (uA) | Result |
|---|---|---|---|---|
| fs_rh_ch_temp_-40.0_vdd_3.0_vref_0.98 | 5.81 | 4.79 | 4.20 | holds |
| fs_rh_ch_temp_-40.0_vdd_3.0_vref_1.02 | 5.93 | 4.87 | 4.26 | holds |
| fs_rh_ch_temp_-40.0_vdd_3.6_vref_0.98 | 11.20 | 8.76 | 7.36 | holds |
| fs_rh_ch_temp_-40.0_vdd_3.6_vref_1.02 | 11.24 | 8.80 | 7.39 | holds |
| sf_rh_ch_temp_-40.0_vdd_3.0_vref_0.98 | 5.62 | 4.59 | 3.99 | holds |
| sf_rh_ch_temp_-40.0_vdd_3.0_vref_1.02 | 5.75 | 4.69 | 4.06 | holds |
| sf_rh_ch_temp_-40.0_vdd_3.6_vref_0.98 | 10.69 | 8.37 | 7.02 | holds |
| sf_rh_ch_temp_-40.0_vdd_3.6_vref_1.02 | 10.89 | 8.51 | 7.14 | holds |
| ss_rh_ch_temp_-40.0_vdd_3.0_vref_0.98 | 5.01 | 4.14 | 3.62 | holds |
| ss_rh_ch_temp_-40.0_vdd_3.0_vref_1.02 | 5.11 | 4.20 | 3.66 | holds |
| ss_rh_ch_temp_-40.0_vdd_3.6_vref_0.98 | 9.74 | 7.64 | 6.42 | holds |
| ss_rh_ch_temp_-40.0_vdd_3.6_vref_1.02 | 9.91 | 7.75 | 6.51 | holds |
| ss_rl_cl_temp_-40.0_vdd_3.0_vref_0.98 | 5.74 | 4.88 | 4.37 | holds |
| ss_rl_cl_temp_-40.0_vdd_3.0_vref_1.02 | 5.80 | 4.91 | 4.38 | holds |
| ss_rl_cl_temp_-40.0_vdd_3.6_vref_0.98 | 10.94 | 8.86 | 7.66 | holds |
| ss_rl_cl_temp_-40.0_vdd_3.6_vref_1.02 | 11.08 | 8.95 | 7.72 | holds |

## Fast and hot at low supply

`signoff sim signoff/porbod.toml iq --samples 0 --corner ff_rl_cl,ff_rh_ch,fs_rl_cl,sf_rl_cl --out build/crossings/crossing1 --at temp=125 --at vdd=3.0 --at vref=0.98,1.02` (exit 0)

| Run | iq00 (uA) | iq10 (uA) | iq11 (uA) | Result |
|---|---|---|---|---|
| ff_rh_ch_temp_125.0_vdd_3.0_vref_0.98 | 8.47 | 6.99 | 6.15 | holds |
| ff_rh_ch_temp_125.0_vdd_3.0_vref_1.02 | 8.59 | 7.08 | 6.22 | holds |
| ff_rl_cl_temp_125.0_vdd_3.0_vref_0.98 | 9.48 | 8.03 | 7.20 | holds |
| ff_rl_cl_temp_125.0_vdd_3.0_vref_1.02 | 9.57 | 8.09 | 7.24 | holds |
| fs_rl_cl_temp_125.0_vdd_3.0_vref_0.98 | 8.84 | 7.51 | 6.76 | holds |
| fs_rl_cl_temp_125.0_vdd_3.0_vref_1.02 | 8.88 | 7.53 | 6.77 | holds |
| sf_rl_cl_temp_125.0_vdd_3.0_vref_0.98 | 8.51 | 7.19 | 6.44 | holds |
| sf_rl_cl_temp_125.0_vdd_3.0_vref_1.02 | 8.63 | 7.29 | 6.52 | holds |

## Passives against transistors

`signoff sim signoff/porbod.toml iq --samples 0 --corner ss_rl_cl,ff_rh_ch,sf_rl_ch,fs_rh_cl --out build/crossings/crossing2 --at temp=-40,125 --at vdd=3.3 --at vref=0.98,1.02` (exit 0)

| Run | iq00 (uA) | iq10 (uA) | iq11 (uA) | Result |
|---|---|---|---|---|
| ff_rh_ch_temp_-40.0_vdd_3.3_vref_0.98 | 9.09 | 7.27 | 6.20 | holds |
| ff_rh_ch_temp_-40.0_vdd_3.3_vref_1.02 | 9.28 | 7.41 | 6.32 | holds |
| ff_rh_ch_temp_125.0_vdd_3.3_vref_0.98 | 10.70 | 8.72 | 7.58 | holds |
| ff_rh_ch_temp_125.0_vdd_3.3_vref_1.02 | 10.76 | 8.76 | 7.62 | holds |
| fs_rh_cl_temp_-40.0_vdd_3.3_vref_0.98 | 8.21 | 6.58 | 5.64 | holds |
| fs_rh_cl_temp_-40.0_vdd_3.3_vref_1.02 | 8.36 | 6.69 | 5.72 | holds |
| fs_rh_cl_temp_125.0_vdd_3.3_vref_0.98 | 10.08 | 8.18 | 7.11 | holds |
| fs_rh_cl_temp_125.0_vdd_3.3_vref_1.02 | 10.09 | 8.19 | 7.12 | holds |
| sf_rl_ch_temp_-40.0_vdd_3.3_vref_0.98 | 8.92 | 7.33 | 6.40 | holds |
| sf_rl_ch_temp_-40.0_vdd_3.3_vref_1.02 | 9.05 | 7.41 | 6.46 | holds |
| sf_rl_ch_temp_125.0_vdd_3.3_vref_0.98 | 10.70 | 8.95 | 7.95 | holds |
| sf_rl_ch_temp_125.0_vdd_3.3_vref_1.02 | 10.80 | 9.01 | 8.00 | holds |
| ss_rl_cl_temp_-40.0_vdd_3.3_vref_0.98 | 8.18 | 6.77 | 5.95 | holds |
| ss_rl_cl_temp_-40.0_vdd_3.3_vref_1.02 | 8.28 | 6.83 | 5.99 | holds |
| ss_rl_cl_temp_125.0_vdd_3.3_vref_0.98 | 9.97 | 8.36 | 7.45 | holds |
| ss_rl_cl_temp_125.0_vdd_3.3_vref_1.02 | 10.02 | 8.38 | 7.46 | holds |
