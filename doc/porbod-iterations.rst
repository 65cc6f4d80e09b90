porbod over the corners: iterations on the binding rows
=======================================================

The figures below come from ``signoff run signoff/porbod.toml`` on the extracted netlist, every corner
and the 30 mismatch samples. A row is given with its worst figure, the corner of that figure and the
number of values outside the row's limits. Rows that every attempt meets are left out.

Design
------

The level detector sets every trip. VH and VL rise with VDD once M1 conducts, and each trigger
compares its node with a threshold of its own devices. The BOD level in VDD is where VL crosses the
falling trip of the BOD trigger,

    VDD = VREF + VSG1 + I R0, with I = (VL_trip - VGS2) / R1B,

so VSG1 enters the level one for one and every offset of VL_trip - VGS2 enters it multiplied by
R0 / R1B, about 2.9 in this detector. VL_trip follows the ratio of the composite pull-up (PMOS) to the
input pair (NMOS), and VGS2 follows the NMOS threshold. The power-up hold resets the latch while VH is
under the threshold of its inverter, and sets the assert level wherever the BOD trigger would assert
lower, which is the case in the cold.

Analysis
--------

``padtripsizer size`` predicts every level over the five processes, three temperatures, both VREF ends
and both resistor extremes from the equations (designs/porbod/size-report.md). For the design of
attempt 3 the predicted code-00 level spreads from 1.986 V (ff, -40 C, VREF 0.98 V) to 2.719 V, and the
POR release from 2.529 V to 2.962 V. The window of each BOD code is 0.40 V wide and that of the release
0.40 V too, so the spread of the detector and the triggers over the process corners is larger than the
window before any mismatch. The extracted netlist shows the same pattern (code 00 from 2.030 V at
ff, -40 C to 2.704 V at ss, 125 C, attempt 3). Closing that gap needs a detector whose level does not
carry VSG1 and the ratio of PMOS to NMOS thresholds, which is a change of the architecture and not a
resizing. The hold sets codes 10 and 11 at the same level in the cold, which is why step11 misses.

Attempts
--------

1. The design of the repair after the first whole sign-off run, revision d80c055: M1 40 by 0.5 um, VL at
   the midpoint of R1, switched composites 20 um long and trimmed in width, hold pull-down 0.42 by 4 um.
2. The switched composites at the length of least drawn area that ``padtripsizer size`` picks (6 um),
   trimmed in width, everything else as in attempt 1. The whole run was made on the sizes of the new
   sizer on top of revision 7288a1b, before the hold was trimmed.
3. As attempt 2, with the hold's pull-down trimmed in length (0.42 by 1.45 um) so that code 11 lands on
   its 1.90 V target at tt, 50 C. Revision e708e6e.
4. The BOD input pair 1.5 by 1 um (was 0.75 by 0.5 um), VL at 0.65 of R1 from VM (was the midpoint),
   the BOD feedback stack P6 of eight devices (was four), the switched composites 4 um long, and the set
   NOR of the latch with bob on the PMOS next to VDD. The hold is trimmed as in attempt 3. The
   testbenches hold the step to 0.2 us (was 0.5 us). This is the present design, and its whole run was
   made on the tree of the commit that brought it in.

Attempt 4 was found with the equations. With the fitted devices, ``padtripsizer size`` predicts the levels
at 60 corners in about 25 s, so one size at a time was varied around attempt 3 (VL tap, input pair, base
composite, M1, M2, P5, P6 stack, resistor scale, switched length) and then the best of them were
combined, counting the predicted levels outside their windows over the 60 corners (run folder
/work/runs/lead/explore). Attempt 3 had 37 of 240 outside by the equations and attempt 4 has 16. A
ramp of the schematic at 30 corners gave 50 values outside or steps under 50 mV for attempt 3 and 13
for attempt 4 before the whole run.

The set NOR was reordered because its stack node held VDD from the last time pob was low, and when bob
turned healthy first that charge lifted sb while pob still reported a low supply. At a 0.5 us step this
set the latch on a fast release at ff, -40 C (2.486 V on the schematic) and on the recovery from the
shallow dip (2.471 V in the run of attempt 3); at a 0.1 us step neither happened, and at 0.2 us with the
reordered NOR neither does.



.. list-table::
   :header-rows: 1

   * - Row
     - Attempt 1
     - Attempt 2
     - Attempt 3
     - Attempt 4
   * - por_fast
     - 3.034 V, sf_rh_ch 125 C 1.02 (54)
     - 3.035 V, sf_rh_ch 125 C 1.02 (56)
     - 3.036 V, sf_rh_ch 125 C 1.02 (56)
     - 3.040 V, sf_rh_ch 125 C 1.02 (56)
   * - por_slow
     - 3.300 V, ff_rl_cl -40 C 0.98 (20)
     - 2.991 V, sf_rh_ch 125 C 1.02 (14)
     - 2.471 V, tt_rl_cl 50 C 0.98 (16)
     - 2.992 V, sf_rh_ch 125 C 1.02 (14)
   * - bod00_fast
     - 1.932 V, ff_rl_ch -40 C 0.98 (49)
     - 2.032 V, ff_rl_ch -40 C 0.98 (45)
     - 2.030 V, ff_rl_ch -40 C 0.98 (43)
     - 2.152 V, fs_rl_ch -40 C 0.98 (8)
   * - bod00_slow
     - 2.765 V, ss_rh_cl 125 C 1.02 (52)
     - 2.704 V, ss_rh_cl 125 C 1.02 (47)
     - 2.704 V, ss_rh_cl 125 C 1.02 (46)
     - met
   * - bod10_fast
     - 1.679 V, fs_rl_ch -40 C 0.98 (23)
     - 1.641 V, fs_rl_ch -40 C 0.98 (22)
     - 1.689 V, fs_rl_ch -40 C 0.98 (34)
     - 1.671 V, fs_rl_ch -40 C 0.98 (17)
   * - bod10_slow
     - 1.853 V, ff_rl_ch 125 C 0.98 (26)
     - 1.855 V, ff_rl_ch 125 C 0.98 (22)
     - 1.855 V, ff_rl_ch 125 C 0.98 (28)
     - met
   * - bod11_fast
     - 2.211 V, sf_rh_cl -40 C 1.02 (17)
     - 2.208 V, sf_rh_cl -40 C 1.02 (19)
     - 1.625 V, fs_rl_ch 125 C 0.98 (10)
     - 1.624 V, fs_rl_ch 125 C 0.98 (13)
   * - bod11_slow
     - 2.251 V, sf_rh_cl -40 C 1.02 (29)
     - 2.251 V, sf_rh_cl -40 C 1.02 (29)
     - 2.127 V, ss_rh_cl -40 C 1.02 (12)
     - 2.126 V, ss_rh_cl -40 C 1.02 (16)
   * - step10_fast
     - 0.001 V, sf_rl_cl -40 C 1.02 (10)
     - -0.000 V, sf_rl_cl -40 C 0.98 (8)
     - met
     - met
   * - step10_slow
     - 0.000 V, sf_rl_ch -40 C 0.98 (8)
     - -0.000 V, sf_rl_cl -40 C 0.98 (8)
     - met
     - met
   * - step11_fast
     - -0.008 V, fs_rl_cl -40 C 0.98 (54)
     - -0.002 V, ff_rl_ch 50 C 0.98 (52)
     - -0.001 V, sf_rh_cl -40 C 1.02 (25)
     - -0.005 V, fs_rl_ch -40 C 0.98 (4)
   * - step11_slow
     - -0.000 V, ff_rh_ch -40 C 1.02 (51)
     - -0.001 V, ff_rl_ch -40 C 0.98 (48)
     - -0.000 V, ff_rl_cl -40 C 0.98 (12)
     - met
   * - iq00
     - met
     - met
     - met
     - 15.595 uA, ff_rl_cl 125 C 1.02 (4)
   * - pd_hold
     - -0.000 V/V, ss_rl_ch -40 C 1.02 (47)
     - -0.000 V/V, sf_rh_cl 50 C 1.02 (37)
     - -0.000 V/V, ss_rh_ch 125 C 1.02 (14)
     - met
   * - por_pd
     - 3.300 V, tt_rl_cl 50 C 1.02 (134)
     - 3.300 V, tt_rl_cl 50 C 1.02 (135)
     - 3.300 V, tt_rl_cl 50 C 1.02 (134)
     - 3.300 V, tt_rl_cl 50 C 1.02 (134)
   * - por_fast_mc
     - 2.974 V, tt 125 C sample 23 (8)
     - met
     - met
     - 2.970 V, tt 125 C sample 9 (8)
   * - por_slow_mc
     - 2.534 V, tt 125 C sample 20 (1)
     - 2.344 V, tt 125 C sample 8 (1)
     - 2.501 V, tt 125 C sample 29 (2)
     - 2.522 V, tt -40 C sample 10 (1)
   * - bod10_fast_mc
     - met
     - met
     - 1.917 V, tt -40 C sample 28 (2)
     - met
   * - bod11_slow_mc
     - 2.142 V, tt -40 C sample 6 (24)
     - 2.135 V, tt -40 C sample 3 (26)
     - met
     - met
   * - step11_fast_mc
     - -0.000 V, tt -40 C sample 28 (23)
     - -0.001 V, tt -40 C sample 11 (20)
     - -0.001 V, tt -40 C sample 28 (6)
     - met
   * - step11_slow_mc
     - -0.000 V, tt -40 C sample 30 (17)
     - -0.000 V, tt -40 C sample 19 (11)
     - met
     - met
   * - sizing_accuracy
     - not built
     - not built
     - not built
     - 7 cases, tt (1)

Attempt 4 is kept. It meets bod00_slow, bod10_slow, step11_slow, pd_hold and all BOD mismatch rows,
and every BOD row has fewer values outside than in attempt 3. It misses iq00 at the four ff, 125 C
corners (15.60 uA against 15 uA), which the earlier attempts met: composite C at 4 um conducts about
1 uA more at 3.6 V than at 6 um, and the sizer's area search does not yet hold the supply current.

The BOD rows that are still open miss on the 23 V/ms fall at the fast-NMOS corners (fs and ff) and on code
11 at the corners where the hold sets the level (ss and sf, -40 C) or where the trigger sits lowest (fs
and ff, 125 C). The POR release misses at sf and ss, 125 C, where it follows VSG of M1. por_pd misses
for another reason: its failing case is a collapse to 0.6 V with PD high (second review, case 6.1),
which the latch survives because nothing that is active in power-down resets it.
