# Listed misses

These test cases fail on the present design and stay in the suite, marked as expected failures, so that
a change that mends them shows up as an unexpected pass.

| Test | Seen in | What fails |
|---|---|---|
| tests/test_layout.py::test_area_never_shrinks_with_a_larger_capacitor | `make test` on tests/cases/layout/sizes-issue8.json, the sizes of revision eb55908 | With every other size kept, plates of 5, 10 and 15 um draw 3579.8 um2, 20 um 3629.6 um2, 22 to 30 um 3598.1 um2, 35 um 3548.6 um2 and 40 um 3598.1 um2. The plate's width sets where its top-plate tab comes down in the channel, and that moves a met2 crossing of the NMOS rows. The area search keeps the floorplan of least area for each plate, but does not try the crossing columns that a different tab position would free. The present sizes show it too (5 um 3712.0 um2, 30 um 3739.5 um2, 40 um 3703.2 um2). |
