# Listed misses

These test cases fail on the present design and stay in the suite, marked as expected failures, so that
a change that mends them shows up as an unexpected pass.

| Test | Seen in | What fails |
|---|---|---|
| tests/test_layout.py::test_area_never_shrinks_with_a_larger_capacitor | `make test` on tests/cases/layout/sizes-issue8.json, the sizes of revision eb55908 | With every other size kept, plates of 5, 10 and 15 um draw 3579.8 um2, 20 um 3629.6 um2, 22 to 30 um 3598.1 um2, 35 um 3548.6 um2 and 40 um 3598.1 um2. The plate's width sets where its top-plate tab comes down in the channel, and that moves a met2 crossing of the NMOS rows. The area search keeps the floorplan of least area for each plate, but does not try the crossing columns that a different tab position would free. The present sizes show it too (5 um 3712.0 um2, 30 um 3739.5 um2, 40 um 3703.2 um2). |
| tests/test_spread.py::test_temperature_slope_of_code_11_matches_ngspice | `make test` on the sizes of attempt 7 | The BOD trigger's own code-11 trip (detector and triggers alone, DC) falls by 2.37 mV/K from -40 to 125 C at tt in ngspice and by 0.55 mV/K by the equations. In ngspice the trips of all three codes rise in the cold and nearly meet (2.421, 2.406 and 2.339 V at tt, -40 C, against 2.414, 2.189 and 1.943 V at 50 C), while the equations keep the codes apart (2.307, 2.130 and 1.878 V at -40 C). The composites' fits do not follow the trigger that far into weak inversion. |
| finding 13 of the detector review (no test) | not built | The divider's current at 3.6 V, ff, 125 C and its lag on a 23 V/ms fall have no test, because VL is still the tap of R1: the MOS divider that was tried widened the level spread with this BOD trigger and was not taken ("porbod over the corners", attempt 7). |
| finding T of the detector review (no test) | not built | The BOD trigger's own share of the NMOS threshold (0.82 in the scratch sweeps of attempt 7) has no test of its own. The size report gives it only inside the NMOS term of each level, and tests/test_spread.py checks the M2 term alone. |
| the pd, slow and iq testbenches (no test) | not built | Only the ramp testbench runs a transient again at half its step when VH and VL leave twice the top of VDD, the solution of the kit's resistor model far outside the rails that ngspice once took there (porbod over the corners, attempt 9). The pd, slow and iq testbenches, the sizer's trim decks and the cases sweeps would report such a run as a measured figure. |
| tests/test_kit.py::test_res_xhigh_po_follows_its_temperature_coefficient | `make test`, ngspice 45 with the sky130A kit | The body of res_xhigh_po is a resistor whose value is an expression of its own voltage, and ngspice then applies no tc1 or tc2: 52.15 um of the 0.35 um device reads 384.43 kohm at -40 C and 384.40 kohm at 125 C, where its model card gives some 14 % less in the hot. Every resistor-set current of porbod (the detector, the POR and BOD levels) and of the ldo (bias, divider) is therefore simulated without the resistors' temperature drift, in the sizer and in sign-off alike (design review of the regulator plan, finding 13). |
| tests/test_ldo_hand.py::test_dc_loop_gain_of_the_sized_stages_against_the_loop_bench | `make test` on the ldo sizes of its first sizing | The equations predict 50.0 dB of DC loop gain at tt, 50 C, 3.3 V and 10 mA, and the Tian probe at fb measures 63.5 dB (a factor of 4.7). The equations take the output conductance of every device at 1.5 V across it, while the cascodes and the mirror sit at other voltages in the operating point. |
| tests/test_ldo_hand.py::test_undershoot_from_the_load_capacitance_and_bandwidth_against_the_step_bench | `make test` on the ldo sizes of its first sizing | The one-pole estimate (load step over CL and the loop's bandwidth) gives 75.3 mV of undershoot at tt, 50 C, and the step testbench measures 16.8 mV. The current-buffer compensation feeds the slope of VOUT to the pass gate through CC and the cascode without waiting for the main loop, which the estimate leaves out. |
| the ramp testbench's fast cycles and the pd collapse level (no test) | `signoff sim signoff/porbod.toml ramp` and `pd` on the extracted netlist of db95766, every corner, against the same with changed time steps (doc/ci-time.md) | The code-10 and code-11 asserts on the 23 V/ms fall at the cold fs corners move by up to 6.9 mV when the step ceiling goes from 0.2 to 2 us, and by up to 4.6 mV when only the breakpoints of sources that stay idle in that transient change. The collapse level of the pd testbench moves by up to 8.3 mV when only the first transient's sources change. Both are set by a slow regeneration (the BOD trigger near 1.8 V in the cold, the collapse circuit's NAND) that the time steps resolve differently, so their figures carry that much numerical spread, which the benches do not report. |
| the slow testbench's first release (no test) | `signoff sim signoff/porbod.toml slow` on the extracted netlist of db95766 at step ceilings of 10, 20 and 50 us | At 3 of 126 points an early release on the 50 ms ramp comes or goes with the step: ff_rl_cl, -40 C, VREF 0.98 V reads 2.366 V at 10 us and 2.567 V at 50 us, and tt_rh_ch, -40 C, VREF 0.98 V 2.630 V at 10 us and 2.478 V at 50 us. The stretch row no_false_release therefore depends on the step as well as on the circuit. |
| power-down left with VDD under M1's turn-on (no test) | scratch transients of the extracted netlist of this change at three points, code 00: power-up to 3.3 V, PD high, VDD down at 2.3 V/ms to 1.8 V, PD low 100 us later, 300 us at 1.8 V | The blanking ends once the mirror of M2 has discharged blk, and under the turn-on of M1 the mirror carries nothing. RST_N asserts 75 us after PD falls at tt, 50 C, VREF 0.98 V and 24 us after at ff_rl_cl, 125 C, VREF 0.98 V, but never at ss_rl_cl, -40 C, VREF 1.02 V, where the mask does not let go; the collapse circuit resets only on a fall of some 1.6 V from the VDD at which PD rose. The design of 8f298cc gave 289 and 67 us and never. No row of the specification and no testbench takes power-down through such a brown-out. |
