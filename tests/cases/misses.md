# Misses of the sizing accuracy check

Written by `padtripsizer check tests/cases` at revision 9e5c2ce-dirty. Of 20 targets, 20 do not have all four levels of the equations within 60 mV of the DC sweep. The worst error is the equations' level minus the swept one.

| Case | Worst error (mV) | Reason |
|---|---|---|
| case01 | -74 | bod11 off by -74 mV |
| case02 |  | sizing failed (SizeError: no switched length meets the constraints; binding: supply current at ff, 125 C, VREF 1.02 V, R low, code 00, 16.29 uA against 15 uA by 1.29 uA at the best point (length 4.0 um, 3954 um2)) |
| case03 |  | sizing failed (SizeError: no switched length meets the constraints; binding: por_release on target by 4 mV at the best point (length 15.0 um, 4346 um2)) |
| case04 |  | sizing failed (SizeError: no switched length meets the constraints; binding: bod11 on target by 33 mV at the best point (length 15.0 um, 4399 um2)) |
| case05 |  | sizing failed (SizeError: no switched length meets the constraints; binding: supply current at ff, 125 C, VREF 1.02 V, R low, code 00, 18.26 uA against 15 uA by 3.26 uA at the best point (length 4.0 um, 3916 um2)) |
| case06 |  | sizing failed (SizeError: no switched length meets the constraints; binding: bod11 on target by 8 mV at the best point (length 10.0 um, 4190 um2)) |
| case07 |  | sizing failed (SizeError: no switched length meets the constraints; binding: bod11 on target by 5 mV at the best point (length 4.0 um, 3870 um2)) |
| case08 |  | sizing failed (SizeError: no switched length meets the constraints; binding: supply current at ff, 125 C, VREF 1.02 V, R low, code 00, 16.35 uA against 15 uA by 1.35 uA at the best point (length 4.0 um, 3920 um2)) |
| case09 |  | sizing failed (SizeError: no switched length meets the constraints; binding: supply current at ff, 125 C, VREF 1.02 V, R low, code 00, 16.91 uA against 15 uA by 1.91 uA at the best point (length 4.0 um, 3905 um2)) |
| case10 |  | sizing failed (SizeError: no switched length meets the constraints; binding: por_release on target by 49 mV at the best point (length 15.0 um, 4250 um2)) |
| case11 |  | sizing failed (SizeError: no switched length meets the constraints; binding: por_release on target by 21 mV at the best point (length 15.0 um, 4289 um2)) |
| case12 |  | sizing failed (SizeError: no switched length meets the constraints; binding: por_release on target by 14 mV at the best point (length 15.0 um, 4347 um2)) |
| case13 |  | sizing failed (SizeError: no switched length meets the constraints; binding: supply current at ff, 125 C, VREF 1.02 V, R low, code 00, 15.87 uA against 15 uA by 0.87 uA at the best point (length 4.0 um, 3847 um2)) |
| case14 | -72 | bod11 off by -72 mV |
| case15 |  | sizing failed (SizeError: no switched length meets the constraints; binding: supply current at ff, 125 C, VREF 1.02 V, R low, code 00, 15.36 uA against 15 uA by 0.36 uA at the best point (length 4.0 um, 3892 um2)) |
| case16 |  | sizing failed (SizeError: no switched length meets the constraints; binding: supply current at ff, 125 C, VREF 1.02 V, R low, code 00, 17.27 uA against 15 uA by 2.27 uA at the best point (length 4.0 um, 3922 um2)) |
| case17 |  | sizing failed (SizeError: no switched length meets the constraints; binding: supply current at ff, 125 C, VREF 1.02 V, R low, code 00, 15.38 uA against 15 uA by 0.38 uA at the best point (length 4.0 um, 3863 um2)) |
| case18 |  | sizing failed (SizeError: no switched length meets the constraints; binding: supply current at ff, 125 C, VREF 1.02 V, R low, code 00, 16.38 uA against 15 uA by 1.38 uA at the best point (length 4.0 um, 3814 um2)) |
| case19 |  | sizing failed (SizeError: no switched length meets the constraints; binding: supply current at ff, 125 C, VREF 1.02 V, R low, code 00, 17.28 uA against 15 uA by 2.28 uA at the best point (length 4.0 um, 3891 um2)) |
| case20 |  | sizing failed (SizeError: no switched length meets the constraints; binding: por_release on target by 35 mV at the best point (length 4.0 um, 3887 um2)) |
