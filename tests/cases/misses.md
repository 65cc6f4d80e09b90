# Misses of the sizing accuracy check

Written by `padtripsizer check tests/cases` at revision e794acb-dirty. Of 20 targets, 18 do not have all four levels of the equations within 60 mV of the DC sweep. The worst error is the equations' level minus the swept one.

| Case | Worst error (mV) | Reason |
|---|---|---|
| case02 |  | sizing failed (SizeError: no switched length meets the constraints; binding: supply current at ff, 125 C, VREF 1.02 V, R low, code 00, 16.29 uA against 15 uA by 1.29 uA at the best point (length 4.0 um, 3932 um2)) |
| case03 |  | sizing failed (SizeError: no switched length meets the constraints; binding: por_release on target by 4 mV at the best point (length 15.0 um, 4330 um2)) |
| case04 | -68 | bod11 off by -68 mV |
| case05 |  | sizing failed (SizeError: no switched length meets the constraints; binding: supply current at ff, 125 C, VREF 1.02 V, R low, code 00, 18.25 uA against 15 uA by 3.25 uA at the best point (length 4.0 um, 3926 um2)) |
| case06 | -66 | bod11 off by -66 mV |
| case07 |  | sizing failed (SizeError: no switched length meets the constraints; binding: supply current at ff, 125 C, VREF 1.02 V, R low, code 00, 15.06 uA against 15 uA by 0.06 uA at the best point (length 4.0 um, 3888 um2)) |
| case08 |  | sizing failed (SizeError: no switched length meets the constraints; binding: supply current at ff, 125 C, VREF 1.02 V, R low, code 00, 16.37 uA against 15 uA by 1.37 uA at the best point (length 4.0 um, 3851 um2)) |
| case09 |  | sizing failed (SizeError: no switched length meets the constraints; binding: supply current at ff, 125 C, VREF 1.02 V, R low, code 00, 16.92 uA against 15 uA by 1.92 uA at the best point (length 4.0 um, 3880 um2)) |
| case10 |  | sizing failed (SizeError: no switched length meets the constraints; binding: por_release on target by 49 mV at the best point (length 15.0 um, 4240 um2)) |
| case11 |  | sizing failed (SizeError: no switched length meets the constraints; binding: por_release on target by 21 mV at the best point (length 15.0 um, 4336 um2)) |
| case12 |  | sizing failed (SizeError: no switched length meets the constraints; binding: por_release on target by 14 mV at the best point (length 15.0 um, 4358 um2)) |
| case13 |  | sizing failed (SizeError: no switched length meets the constraints; binding: supply current at ff, 125 C, VREF 1.02 V, R low, code 00, 15.86 uA against 15 uA by 0.86 uA at the best point (length 4.0 um, 3882 um2)) |
| case15 |  | sizing failed (SizeError: no switched length meets the constraints; binding: supply current at ff, 125 C, VREF 1.02 V, R low, code 00, 15.37 uA against 15 uA by 0.37 uA at the best point (length 4.0 um, 3893 um2)) |
| case16 |  | sizing failed (SizeError: no switched length meets the constraints; binding: supply current at ff, 125 C, VREF 1.02 V, R low, code 00, 17.26 uA against 15 uA by 2.26 uA at the best point (length 4.0 um, 3904 um2)) |
| case17 |  | sizing failed (SizeError: no switched length meets the constraints; binding: supply current at ff, 125 C, VREF 1.02 V, R low, code 00, 15.40 uA against 15 uA by 0.40 uA at the best point (length 4.0 um, 3828 um2)) |
| case18 |  | sizing failed (SizeError: no switched length meets the constraints; binding: supply current at ff, 125 C, VREF 1.02 V, R low, code 00, 16.37 uA against 15 uA by 1.37 uA at the best point (length 4.0 um, 3879 um2)) |
| case19 |  | sizing failed (SizeError: no switched length meets the constraints; binding: supply current at ff, 125 C, VREF 1.02 V, R low, code 00, 17.29 uA against 15 uA by 2.29 uA at the best point (length 4.0 um, 3838 um2)) |
| case20 |  | sizing failed (SizeError: no switched length meets the constraints; binding: por_release on target by 35 mV at the best point (length 4.0 um, 3833 um2)) |
