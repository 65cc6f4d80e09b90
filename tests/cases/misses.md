# Misses of the sizing accuracy check

Written by `padtripsizer check tests/cases --out /work/runs/cases/check` on the tree committed after revision e708e6e (the sign-off run of that tree, whose cases testbench runs the same check, gives the same table). Of 20 targets, 13 do not have all four levels of the equations within 60 mV of the DC sweep. The worst error is the equations' level minus the swept one.

| Case | Worst error (mV) | Reason |
|---|---|---|
| case02 | -71 | bod11 off by -71 mV |
| case04 |  | sizing failed (SizeError: no switched length meets the constraints; binding: bod11 on target by 33 mV at the best point (length 15.0 um, 4163 um2)) |
| case06 |  | sizing failed (SizeError: no switched length meets the constraints; binding: bod11 on target by 8 mV at the best point (length 15.0 um, 4120 um2)) |
| case07 |  | sizing failed (SizeError: no switched length meets the constraints; binding: bod11 on target by 5 mV at the best point (length 4.0 um, 3586 um2)) |
| case08 | -71 | bod11 off by -71 mV |
| case09 | -69 | bod11 off by -69 mV |
| case10 | -69 | bod11 off by -69 mV |
| case11 | -71 | bod11 off by -71 mV |
| case12 | -73 | bod11 off by -73 mV |
| case14 | -72 | bod11 off by -72 mV |
| case15 | -70 | bod11 off by -70 mV |
| case17 | -71 | bod11 off by -71 mV |
| case19 | -69 | bod11 off by -69 mV |
