# Listed misses

These test cases fail on the present design and stay in the suite, marked as expected failures, so that
a change that mends them shows up as an unexpected pass.

| Test | Seen in | What fails |
|---|---|---|
| tests/test_layout.py::test_area_never_shrinks_with_a_larger_capacitor | `make test` on tests/cases/layout/sizes-issue8.json, the sizes of revision eb55908 | With every other size of those sizes kept, a 5 by 5 um MiM plate draws 3335.5 um2 and a 40 by 40 um plate 3313.9 um2. The plate's width sets where its top-plate tab comes down in the channel, and that moves a met2 crossing of the NMOS rows, which widens the block by 0.36 um. Plates of 25 and 30 um draw 3335.5 um2 too. The area search keeps the floorplan of least area for each plate, but does not try the crossing columns that a different tab position would free. The present sizes (6 um switched composites) happen not to show it. |
