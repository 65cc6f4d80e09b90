# Figures of the shortened benches against the previous ones

Written by `python benches/porbod/equivalence.py ../base/build/cost build/cost --bench ramp --bench pd --bench iq --bench slow --points tt fs_rl_cl_temp_-40_vref_0.98 sf_rh_ch_temp_125_vref_1.02 tt_temp_125_sample_1 tt_temp_125_vdd_3.6_vref_1.02 fs_rl_cl_temp_-40_vdd_3.6_vref_0.98 sf_rh_ch_temp_125_vdd_3.6_vref_1.02 tt_temp_125_vdd_3.6_sample_1 --out doc/bench-equivalence.md`. Each figure that a row reads is compared at every point, in the order its bench printed it. The tolerances are 2 mV for a level, 1 % for a current, 0.5 us for a delay and 0.001 for the ratio pd_hold.

| Bench | Figure | Values | Largest change | At | Outside |
|---|---|---|---|---|---|
| ramp | por_fast | 868 | +0.00 mV | every value the same | 0 |
| ramp | por_slow | 868 | -0.06 mV | ss_rh_cl_temp_125_vref_1.02 | 0 |
| ramp | por_fall | 217 | +0.15 mV | fs_rl_cl_temp_-40_vref_0.98 | 0 |
| ramp | bod00_fast | 217 | +0.00 mV | every value the same | 0 |
| ramp | bod00_slow | 217 | +0.06 mV | fs_rl_cl_temp_-40_vref_0.98 | 0 |
| ramp | bod10_fast | 217 | +0.00 mV | every value the same | 0 |
| ramp | bod10_slow | 217 | +0.49 mV | fs_rl_ch_temp_-40_vref_0.98 | 0 |
| ramp | bod11_fast | 217 | +0.00 mV | every value the same | 0 |
| ramp | bod11_slow | 217 | +1.38 mV | fs_rh_ch_temp_50_vref_0.98 | 0 |
| ramp | step10_fast | 217 | +0.00 mV | every value the same | 0 |
| ramp | step10_slow | 217 | -0.43 mV | fs_rl_ch_temp_-40_vref_0.98 | 0 |
| ramp | step11_fast | 217 | +0.00 mV | every value the same | 0 |
| ramp | step11_slow | 217 | -1.35 mV | fs_rh_ch_temp_50_vref_0.98 | 0 |
| ramp | delay00 | 217 | +0.000 us | every value the same | 0 |
| ramp | delay10 | 217 | +0.000 us | every value the same | 0 |
| ramp | delay11 | 217 | +0.000 us | every value the same | 0 |
| pd | ipd | 169 | +0.189 % | ff_rl_ch_temp_125_vdd_3.6_vref_1.02 | 0 |
| pd | pd_hold | 550 | -0.00000 | ff_rh_ch_temp_125_vref_1.02 | 0 |
| pd | por_pd | 381 | -0.03 mV | sf_rl_cl_temp_125_vref_1.02 | 0 |
| pd | blanking | 169 | +0.005 us | sf_rh_cl_temp_-40_vref_1.02 | 0 |
| pd | collapse | 127 | +0.00 mV | every value the same | 0 |
| iq | iq00 | 217 | -0.002 % | sf_rl_ch_temp_-40_vdd_3.6_vref_0.98 | 0 |
| iq | iq10 | 217 | -0.001 % | sf_rh_cl_temp_-40_vdd_3.6_vref_0.98 | 0 |
| iq | iq11 | 217 | +0.003 % | ff_rl_cl_temp_125_vdd_3.6_vref_0.98 | 0 |
| slow | first_release | 126 | +0.00 mV | every value the same | 0 |

| Point | Figure | Before | After | Change |
|---|---|---|---|---|
| ramp fs_rl_cl_temp_-40_vref_0.98 | por_fast | 2.53364 | 2.53364 | +0.00 mV |
| ramp fs_rl_cl_temp_-40_vref_0.98 | por_fast (2) | 2.53391 | 2.53391 | +0.00 mV |
| ramp fs_rl_cl_temp_-40_vref_0.98 | por_fast (3) | 2.53401 | 2.53401 | +0.00 mV |
| ramp fs_rl_cl_temp_-40_vref_0.98 | por_fast (4) | 2.53419 | 2.53419 | +0.00 mV |
| ramp fs_rl_cl_temp_-40_vref_0.98 | por_slow | 2.49283 | 2.49281 | -0.02 mV |
| ramp fs_rl_cl_temp_-40_vref_0.98 | por_slow (2) | 2.49281 | 2.49279 | -0.01 mV |
| ramp fs_rl_cl_temp_-40_vref_0.98 | por_slow (3) | 2.4928 | 2.49279 | -0.01 mV |
| ramp fs_rl_cl_temp_-40_vref_0.98 | por_slow (4) | 2.41058 | 2.41058 | -0.00 mV |
| ramp fs_rl_cl_temp_-40_vref_0.98 | por_fall | 2.17844 | 2.17859 | +0.15 mV |
| ramp fs_rl_cl_temp_-40_vref_0.98 | bod00_fast | 2.16583 | 2.16583 | +0.00 mV |
| ramp fs_rl_cl_temp_-40_vref_0.98 | bod00_slow | 2.24068 | 2.24074 | +0.06 mV |
| ramp fs_rl_cl_temp_-40_vref_0.98 | bod10_fast | 1.60285 | 1.60285 | +0.00 mV |
| ramp fs_rl_cl_temp_-40_vref_0.98 | bod10_slow | 1.97114 | 1.97163 | +0.49 mV |
| ramp fs_rl_cl_temp_-40_vref_0.98 | bod11_fast | 1.60062 | 1.60062 | +0.00 mV |
| ramp fs_rl_cl_temp_-40_vref_0.98 | bod11_slow | 1.85374 | 1.85471 | +0.96 mV |
| ramp fs_rl_cl_temp_-40_vref_0.98 | step10_fast | 0.562982 | 0.562982 | +0.00 mV |
| ramp fs_rl_cl_temp_-40_vref_0.98 | step10_slow | 0.269541 | 0.269108 | -0.43 mV |
| ramp fs_rl_cl_temp_-40_vref_0.98 | step11_fast | 0.002231 | 0.002231 | +0.00 mV |
| ramp fs_rl_cl_temp_-40_vref_0.98 | step11_slow | 0.117394 | 0.116922 | -0.47 mV |
| ramp fs_rl_cl_temp_-40_vref_0.98 | delay00 | 10.1812 | 10.1812 | +0.000 us |
| ramp fs_rl_cl_temp_-40_vref_0.98 | delay10 | 130.993 | 130.993 | +0.000 us |
| ramp fs_rl_cl_temp_-40_vref_0.98 | delay11 | 120.023 | 120.023 | +0.000 us |
| ramp sf_rh_ch_temp_125_vref_1.02 | por_fast | 3.06397 | 3.06397 | +0.00 mV |
| ramp sf_rh_ch_temp_125_vref_1.02 | por_fast (2) | 3.06416 | 3.06416 | +0.00 mV |
| ramp sf_rh_ch_temp_125_vref_1.02 | por_fast (3) | 3.06427 | 3.06427 | +0.00 mV |
| ramp sf_rh_ch_temp_125_vref_1.02 | por_fast (4) | 3.06434 | 3.06434 | +0.00 mV |
| ramp sf_rh_ch_temp_125_vref_1.02 | por_slow | 3.0044 | 3.00436 | -0.04 mV |
| ramp sf_rh_ch_temp_125_vref_1.02 | por_slow (2) | 3.0044 | 3.00436 | -0.04 mV |
| ramp sf_rh_ch_temp_125_vref_1.02 | por_slow (3) | 3.00439 | 3.00436 | -0.04 mV |
| ramp sf_rh_ch_temp_125_vref_1.02 | por_slow (4) | 3.0044 | 3.00437 | -0.03 mV |
| ramp sf_rh_ch_temp_125_vref_1.02 | por_fall | 2.86626 | 2.86629 | +0.03 mV |
| ramp sf_rh_ch_temp_125_vref_1.02 | bod00_fast | 2.49436 | 2.49436 | +0.00 mV |
| ramp sf_rh_ch_temp_125_vref_1.02 | bod00_slow | 2.53174 | 2.53176 | +0.01 mV |
| ramp sf_rh_ch_temp_125_vref_1.02 | bod10_fast | 2.14563 | 2.14563 | +0.00 mV |
| ramp sf_rh_ch_temp_125_vref_1.02 | bod10_slow | 2.19684 | 2.19685 | +0.01 mV |
| ramp sf_rh_ch_temp_125_vref_1.02 | bod11_fast | 1.84119 | 1.84119 | +0.00 mV |
| ramp sf_rh_ch_temp_125_vref_1.02 | bod11_slow | 1.89089 | 1.89091 | +0.02 mV |
| ramp sf_rh_ch_temp_125_vref_1.02 | step10_fast | 0.348734 | 0.348734 | +0.00 mV |
| ramp sf_rh_ch_temp_125_vref_1.02 | step10_slow | 0.334907 | 0.334911 | +0.00 mV |
| ramp sf_rh_ch_temp_125_vref_1.02 | step11_fast | 0.304439 | 0.304439 | +0.00 mV |
| ramp sf_rh_ch_temp_125_vref_1.02 | step11_slow | 0.305948 | 0.305936 | -0.01 mV |
| ramp sf_rh_ch_temp_125_vref_1.02 | delay00 | -4.1026 | -4.1026 | +0.000 us |
| ramp sf_rh_ch_temp_125_vref_1.02 | delay10 | 0.19 | 0.19 | +0.000 us |
| ramp sf_rh_ch_temp_125_vref_1.02 | delay11 | 2.559 | 2.559 | +0.000 us |
| ramp tt | por_fast | 2.7713 | 2.7713 | +0.00 mV |
| ramp tt | por_fast (2) | 2.7716 | 2.7716 | +0.00 mV |
| ramp tt | por_fast (3) | 2.77171 | 2.77171 | +0.00 mV |
| ramp tt | por_fast (4) | 2.77178 | 2.77178 | +0.00 mV |
| ramp tt | por_slow | 2.72053 | 2.7205 | -0.03 mV |
| ramp tt | por_slow (2) | 2.72053 | 2.72049 | -0.04 mV |
| ramp tt | por_slow (3) | 2.72053 | 2.72049 | -0.04 mV |
| ramp tt | por_slow (4) | 2.72055 | 2.7205 | -0.04 mV |
| ramp tt | por_fall | 2.54051 | 2.54055 | +0.04 mV |
| ramp tt | bod00_fast | 2.36142 | 2.36142 | +0.00 mV |
| ramp tt | bod00_slow | 2.40288 | 2.40286 | -0.01 mV |
| ramp tt | bod10_fast | 2.08481 | 2.08481 | +0.00 mV |
| ramp tt | bod10_slow | 2.14937 | 2.14937 | +0.01 mV |
| ramp tt | bod11_fast | 1.83199 | 1.83199 | +0.00 mV |
| ramp tt | bod11_slow | 1.89301 | 1.89312 | +0.11 mV |
| ramp tt | step10_fast | 0.276607 | 0.276607 | +0.00 mV |
| ramp tt | step10_slow | 0.25351 | 0.253491 | -0.02 mV |
| ramp tt | step11_fast | 0.252827 | 0.252827 | +0.00 mV |
| ramp tt | step11_slow | 0.25636 | 0.256256 | -0.10 mV |
| ramp tt | delay00 | 1.6774 | 1.6774 | +0.000 us |
| ramp tt | delay10 | 2.8336 | 2.8336 | +0.000 us |
| ramp tt | delay11 | 2.959 | 2.959 | +0.000 us |
| ramp tt_temp_125_sample_1 | por_fast | 3.01296 | 3.01296 | +0.00 mV |
| ramp tt_temp_125_sample_1 | por_fast (2) | 3.01319 | 3.01319 | +0.00 mV |
| ramp tt_temp_125_sample_1 | por_fast (3) | 3.0133 | 3.0133 | +0.00 mV |
| ramp tt_temp_125_sample_1 | por_fast (4) | 3.01328 | 3.01328 | +0.00 mV |
| ramp tt_temp_125_sample_1 | por_slow | 2.95568 | 2.95564 | -0.04 mV |
| ramp tt_temp_125_sample_1 | por_slow (2) | 2.95568 | 2.95564 | -0.04 mV |
| ramp tt_temp_125_sample_1 | por_slow (3) | 2.95568 | 2.95564 | -0.04 mV |
| ramp tt_temp_125_sample_1 | por_slow (4) | 2.95568 | 2.95566 | -0.02 mV |
| ramp tt_temp_125_sample_1 | por_fall | 2.81292 | 2.81295 | +0.03 mV |
| ramp tt_temp_125_sample_1 | bod00_fast | 2.45163 | 2.45163 | +0.00 mV |
| ramp tt_temp_125_sample_1 | bod00_slow | 2.4889 | 2.4889 | +0.00 mV |
| ramp tt_temp_125_sample_1 | bod10_fast | 2.06448 | 2.06448 | +0.00 mV |
| ramp tt_temp_125_sample_1 | bod10_slow | 2.12202 | 2.12203 | +0.01 mV |
| ramp tt_temp_125_sample_1 | bod11_fast | 1.78921 | 1.78921 | +0.00 mV |
| ramp tt_temp_125_sample_1 | bod11_slow | 1.83985 | 1.83985 | -0.00 mV |
| ramp tt_temp_125_sample_1 | step10_fast | 0.387144 | 0.387144 | +0.00 mV |
| ramp tt_temp_125_sample_1 | step10_slow | 0.366877 | 0.366874 | -0.00 mV |
| ramp tt_temp_125_sample_1 | step11_fast | 0.275275 | 0.275275 | +0.00 mV |
| ramp tt_temp_125_sample_1 | step11_slow | 0.282166 | 0.282177 | +0.01 mV |
| ramp tt_temp_125_sample_1 | delay00 | -2.2447 | -2.2447 | +0.000 us |
| ramp tt_temp_125_sample_1 | delay10 | 3.7185 | 3.7185 | +0.000 us |
| ramp tt_temp_125_sample_1 | delay11 | 4.819 | 4.819 | +0.000 us |
| pd fs_rl_cl_temp_-40_vref_0.98 | ipd | 0.743204 | 0.742692 | -0.069 % |
| pd fs_rl_cl_temp_-40_vref_0.98 | pd_hold | 0.999893 | 0.999893 | +0.00000 |
| pd fs_rl_cl_temp_-40_vref_0.98 | pd_hold (2) | 0.999919 | 0.999919 | +0.00000 |
| pd fs_rl_cl_temp_-40_vref_0.98 | pd_hold (3) | 0.99991 | 0.99991 | +0.00000 |
| pd fs_rl_cl_temp_-40_vref_0.98 | pd_hold (4) | 0.999906 | 0.999905 | -0.00000 |
| pd fs_rl_cl_temp_-40_vref_0.98 | por_pd | 2.49276 | 2.49276 | +0.00 mV |
| pd fs_rl_cl_temp_-40_vref_0.98 | por_pd (2) | 2.53375 | 2.53375 | +0.00 mV |
| pd fs_rl_cl_temp_-40_vref_0.98 | por_pd (3) | 2.49283 | 2.49282 | -0.01 mV |
| pd fs_rl_cl_temp_-40_vref_0.98 | blanking | 39.0073 | 39.0081 | +0.001 us |
| pd fs_rl_cl_temp_-40_vref_0.98 | collapse | 1.5976 | 1.5976 | +0.00 mV |
| pd sf_rh_ch_temp_125_vdd_3.6_vref_1.02 | ipd | 31.8924 | 31.8881 | -0.014 % |
| pd sf_rh_ch_temp_125_vdd_3.6_vref_1.02 | pd_hold | 0.999926 | 0.999926 | +0.00000 |
| pd sf_rh_ch_temp_125_vdd_3.6_vref_1.02 | blanking | 29.8868 | 29.8861 | -0.001 us |
| pd sf_rh_ch_temp_125_vref_1.02 | ipd | 31.6574 | 31.655 | -0.008 % |
| pd sf_rh_ch_temp_125_vref_1.02 | pd_hold | 0.999935 | 0.999935 | +0.00000 |
| pd sf_rh_ch_temp_125_vref_1.02 | pd_hold (2) | 0.999934 | 0.999934 | -0.00000 |
| pd sf_rh_ch_temp_125_vref_1.02 | pd_hold (3) | 0.999927 | 0.999927 | +0.00000 |
| pd sf_rh_ch_temp_125_vref_1.02 | pd_hold (4) | 0.999916 | 0.999916 | -0.00000 |
| pd sf_rh_ch_temp_125_vref_1.02 | por_pd | 3.00433 | 3.00433 | +0.00 mV |
| pd sf_rh_ch_temp_125_vref_1.02 | por_pd (2) | 3.06413 | 3.06413 | +0.00 mV |
| pd sf_rh_ch_temp_125_vref_1.02 | por_pd (3) | 3.0044 | 3.00439 | -0.01 mV |
| pd sf_rh_ch_temp_125_vref_1.02 | blanking | 31.8439 | 31.8433 | -0.001 us |
| pd sf_rh_ch_temp_125_vref_1.02 | collapse | 1.70202 | 1.70202 | +0.00 mV |
| pd tt | ipd | 4.04907 | 4.04827 | -0.020 % |
| pd tt | pd_hold | 0.999911 | 0.999911 | -0.00000 |
| pd tt | pd_hold (2) | 0.999928 | 0.999927 | -0.00000 |
| pd tt | pd_hold (3) | 0.999918 | 0.999918 | +0.00000 |
| pd tt | pd_hold (4) | 0.999908 | 0.999908 | +0.00000 |
| pd tt | por_pd | 2.72046 | 2.72046 | +0.00 mV |
| pd tt | por_pd (2) | 2.77157 | 2.77157 | +0.00 mV |
| pd tt | por_pd (3) | 2.72053 | 2.72054 | +0.01 mV |
| pd tt | blanking | 41.1738 | 41.1745 | +0.001 us |
| pd tt | collapse | 1.70271 | 1.70271 | +0.00 mV |
| pd tt_temp_125_vdd_3.6_vref_1.02 | ipd | 13.4929 | 13.484 | -0.065 % |
| pd tt_temp_125_vdd_3.6_vref_1.02 | pd_hold | 0.999928 | 0.999928 | +0.00000 |
| pd tt_temp_125_vdd_3.6_vref_1.02 | blanking | 32.3379 | 32.3379 | +0.000 us |
| iq fs_rl_cl_temp_-40_vdd_3.6_vref_0.98 | iq00 | 11.7934 | 11.7934 | +0.000 % |
| iq fs_rl_cl_temp_-40_vdd_3.6_vref_0.98 | iq10 | 8.76866 | 8.76866 | -0.000 % |
| iq fs_rl_cl_temp_-40_vdd_3.6_vref_0.98 | iq11 | 7.49022 | 7.49022 | +0.000 % |
| iq sf_rh_ch_temp_125_vdd_3.6_vref_1.02 | iq00 | 11.5998 | 11.5997 | -0.000 % |
| iq sf_rh_ch_temp_125_vdd_3.6_vref_1.02 | iq10 | 8.53705 | 8.53702 | -0.000 % |
| iq sf_rh_ch_temp_125_vdd_3.6_vref_1.02 | iq11 | 7.19769 | 7.19769 | +0.000 % |
| iq tt | iq00 | 9.04873 | 9.04872 | -0.000 % |
| iq tt | iq10 | 6.83089 | 6.83089 | -0.000 % |
| iq tt | iq11 | 5.87397 | 5.87397 | +0.000 % |
| iq tt_temp_125_vdd_3.6_sample_1 | iq00 | 12.4899 | 12.4899 | -0.000 % |
| iq tt_temp_125_vdd_3.6_sample_1 | iq10 | 9.31571 | 9.31571 | +0.000 % |
| iq tt_temp_125_vdd_3.6_sample_1 | iq11 | 7.97408 | 7.97409 | +0.000 % |
| iq tt_temp_125_vdd_3.6_vref_1.02 | iq00 | 12.2697 | 12.2697 | -0.000 % |
| iq tt_temp_125_vdd_3.6_vref_1.02 | iq10 | 9.16161 | 9.16161 | -0.000 % |
| iq tt_temp_125_vdd_3.6_vref_1.02 | iq11 | 7.81526 | 7.81526 | +0.000 % |
| slow fs_rl_cl_temp_-40_vref_0.98 | first_release | 2.48427 | 2.48427 | +0.00 mV |
| slow sf_rh_ch_temp_125_vref_1.02 | first_release | 2.99223 | 2.99223 | +0.00 mV |
