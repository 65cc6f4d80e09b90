# Misses of the sizing accuracy check

Written by `padtripsizer check tests/cases` at revision 2e61cef-dirty. Of 20 targets, 4 do not have all four levels of the equations within 60 mV of the DC sweep. The worst error is the equations' level minus the swept one.

| Case | Worst error (mV) | Reason |
|---|---|---|
| case04 | -66 | release off by -66 mV |
| case07 | -63 | release off by -63 mV |
| case08 | -60 | release off by -60 mV |
| case11 | -60 | release off by -60 mV |
