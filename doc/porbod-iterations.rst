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
   testbenches hold the step to 0.2 us (was 0.5 us). Its whole run was made on the tree of the commit
   that brought it in.
5. The sizer holds the supply current at 3.6 V, which attempt 4 missed (iq00). To meet it the detector
   runs at 4.0 uA (was 4.6 uA), the POR pull-up XPP4 is 2 um long (was 1 um) and the POR input pair
   2.5 um (was 2 um). The collapse circuit of the section below is added. The whole run was made on
   the work tree and not committed.
6. As attempt 5 with the detector at 4.2 uA, XPP4 1.5 um long, the POR N3 a stack of two and the
   base composite 0.6 um wide (was 0.84 um). Its whole run was made on the tree of the commit that
   brought it in (revision 9e5c2ce).
7. As attempt 6 with the base composite 0.84 um wide, so that the planted fault with half its width is
   a legal device, and with the levels aimed by ``padtripsizer size`` so that the measured spread of
   each one sits in the middle of its window (aims 2.707, 2.409, 2.177 and 1.903 V at tt, 50 C for
   targets of 2.75, 2.40, 2.15 and 1.90 V). VL is still the tap of R1, because the MOS divider of the
   section below widened the spread with this BOD trigger.
8. As attempt 7, sized again after the equations took the BOD input pair from a fit of its own drawn
   size (1.5 by 1 um) instead of the 0.42 um device, whose threshold is 32 mV lower. The centred aims
   now move no level more than 30 mV from its target, and the brown-out aims go halfway back where the
   centred sizes would break the supply current, which they did (aims 2.720, 2.415, 2.165 and 1.909 V).
   The switched composites are 4 um long and the block draws 3819 um2.
9. As attempt 8 with the POR release aimed at the middle of its own spread without the 30 mV hold
   (aims 2.707, 2.415, 2.165 and 1.909 V).
10. As attempt 9 with the capacitor of the collapse circuit (XCC, the charge that cm dumps onto cr)
    6 by 6 um instead of 4 by 4 um. The sizer then trims the hold's pull-down 1.45 um long (1.53 um
    before) and the block draws 3876 um2. This is the present design.

Attempt 4 was found with the equations. With the fitted devices, ``padtripsizer size`` predicts the levels
at 60 corners in about 25 s, so one size at a time was varied around attempt 3 (VL tap, input pair, base
composite, M1, M2, P5, P6 stack, resistor scale, switched length) and then the best of them were
combined, counting the predicted levels outside their windows over the 60 corners (the equation sweep
of attempt 4). Attempt 3 had 37 of 240 outside by the equations and attempt 4 has 16. A
ramp of the schematic at 30 corners gave 50 values outside or steps under 50 mV for attempt 3 and 13
for attempt 4 before the whole run.

Attempt 5 met iq00 (13.28 uA at most) but lost two relations that attempt 4 held by chance. With less
detector current the BOD trigger's own code-11 trip rose above the hold at tt, so the trim of the
hold ran to its shortest length and the trigger set code 11. On the 23 V/ms fall the base composite
alone then drives bob, which carries the gates of the eight P6 devices, and code 11 asserted down to
1.340 V (sf_rh_ch, -40 C). The weaker POR pull-up lowered the POR falling trip under the code-00 level
at fs, -40 C, so the shallow dip no longer took the POR trigger down, and the recovery released at the
BOD rising trip (2.401 V). The equations show both. Over the 60 corners the lowest POR falling trip
less code 00 is -0.071 V for attempt 5 and +0.019 V for attempt 4, and the hold lies above the
trigger's code-11 trip at 12 corners for attempt 5 and at 59 for attempt 4. Attempt 6 was picked from
eleven variants by these two figures and the current (+0.017 V, 60 corners, 14.57 uA predicted).

Two ways to speed up the code-11 assert of the trigger were tried on the schematic at eight corners with
the sizes of attempt 5: P6 driven from bobh, and P6 as seven devices on VSS with only a short switch
next to VSS on bob. Both lifted code 11 on the fast fall by 40 to 70 mV, and in both code 10 no longer
asserted on the slow fall at fs, -40 C (down to 1.85 V), as in the trial e5 of the code-11 study. The
gates of the whole P6 stack on bob make the trigger regenerate at the trip, and that is what asserts
code 10 at that corner. Neither went into the design.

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
     - Attempt 5
     - Attempt 6
     - Attempt 7
     - Attempt 8
     - Attempt 9
     - Attempt 10
   * - por_fast
     - 3.034 V, sf_rh_ch 125 C 1.02 (54)
     - 3.035 V, sf_rh_ch 125 C 1.02 (56)
     - 3.036 V, sf_rh_ch 125 C 1.02 (56)
     - 3.040 V, sf_rh_ch 125 C 1.02 (56)
     - 3.033 V, sf_rh_ch -40 C 1.02 (54)
     - 3.130 V, sf_rh_ch 125 C 1.02 (90)
     - 3.065 V, sf_rh_ch 125 C 1.02 (53)
     - 3.080 V, sf_rh_ch 125 C 1.02 (65)
     - 3.065 V, sf_rh_ch 125 C 1.02 (55)
     - 3.064 V, sf_rh_ch 125 C 1.02 (54)
   * - por_slow
     - 3.300 V, ff_rl_cl -40 C 0.98 (20)
     - 2.991 V, sf_rh_ch 125 C 1.02 (14)
     - 2.471 V, tt_rl_cl 50 C 0.98 (16)
     - 2.992 V, sf_rh_ch 125 C 1.02 (14)
     - 2.401 V, fs_rl_cl 50 C 0.98 (41)
     - 3.068 V, sf_rh_ch 125 C 1.02 (51)
     - 2.427 V, fs_rl_cl -40 C 0.98 (43)
     - 2.429 V, fs_rl_cl -40 C 0.98 (42)
     - 2.429 V, fs_rl_cl -40 C 0.98 (47)
     - 2.411 V, fs_rl_cl -40 C 0.98 (42)
   * - bod00_fast
     - 1.932 V, ff_rl_ch -40 C 0.98 (49)
     - 2.032 V, ff_rl_ch -40 C 0.98 (45)
     - 2.030 V, ff_rl_ch -40 C 0.98 (43)
     - 2.152 V, fs_rl_ch -40 C 0.98 (8)
     - 2.148 V, fs_rl_ch -40 C 0.98 (9)
     - 2.131 V, fs_rl_ch -40 C 0.98 (8)
     - 2.142 V, ff_rl_ch -40 C 0.98 (8)
     - 2.143 V, ff_rl_ch -40 C 0.98 (8)
     - 2.143 V, ff_rl_ch -40 C 0.98 (8)
     - 2.158 V, ff_rl_ch -40 C 0.98 (7)
   * - bod00_slow
     - 2.765 V, ss_rh_cl 125 C 1.02 (52)
     - 2.704 V, ss_rh_cl 125 C 1.02 (47)
     - 2.704 V, ss_rh_cl 125 C 1.02 (46)
     - met
     - met
     - met
     - 2.613 V, ss_rh_cl 125 C 1.02 (4)
     - 2.622 V, ss_rh_cl 125 C 1.02 (2)
     - 2.622 V, ss_rh_cl 125 C 1.02 (2)
     - met
   * - bod10_fast
     - 1.679 V, fs_rl_ch -40 C 0.98 (23)
     - 1.641 V, fs_rl_ch -40 C 0.98 (22)
     - 1.689 V, fs_rl_ch -40 C 0.98 (34)
     - 1.671 V, fs_rl_ch -40 C 0.98 (17)
     - 1.615 V, fs_rl_ch -40 C 0.98 (21)
     - 1.609 V, fs_rl_ch -40 C 0.98 (21)
     - 1.529 V, fs_rl_ch -40 C 0.98 (12)
     - 1.656 V, fs_rl_ch -40 C 0.98 (14)
     - 1.656 V, fs_rl_ch -40 C 0.98 (14)
     - 1.603 V, fs_rl_cl -40 C 0.98 (14)
   * - bod10_slow
     - 1.853 V, ff_rl_ch 125 C 0.98 (26)
     - 1.855 V, ff_rl_ch 125 C 0.98 (22)
     - 1.855 V, ff_rl_ch 125 C 0.98 (28)
     - met
     - 1.887 V, fs_rl_cl -40 C 0.98 (2)
     - 1.863 V, fs_rl_ch -40 C 0.98 (2)
     - met
     - met
     - met
     - met
   * - bod11_fast
     - 2.211 V, sf_rh_cl -40 C 1.02 (17)
     - 2.208 V, sf_rh_cl -40 C 1.02 (19)
     - 1.625 V, fs_rl_ch 125 C 0.98 (10)
     - 1.624 V, fs_rl_ch 125 C 0.98 (13)
     - 1.340 V, sf_rh_ch -40 C 0.98 (80)
     - 1.592 V, fs_rl_ch 125 C 0.98 (28)
     - 1.518 V, fs_rl_ch -40 C 0.98 (18)
     - 1.629 V, fs_rl_ch 125 C 0.98 (12)
     - 1.629 V, fs_rl_ch 125 C 0.98 (12)
     - 1.601 V, fs_rl_cl -40 C 0.98 (24)
   * - bod11_slow
     - 2.251 V, sf_rh_cl -40 C 1.02 (29)
     - 2.251 V, sf_rh_cl -40 C 1.02 (29)
     - 2.127 V, ss_rh_cl -40 C 1.02 (12)
     - 2.126 V, ss_rh_cl -40 C 1.02 (16)
     - 1.636 V, fs_rl_ch 125 C 0.98 (11)
     - 1.672 V, ff_rl_cl 125 C 0.98 (16)
     - 2.126 V, ss_rh_cl -40 C 1.02 (16)
     - 2.131 V, ss_rh_cl -40 C 1.02 (16)
     - 2.132 V, ss_rh_cl -40 C 1.02 (16)
     - 1.675 V, fs_rl_ch 125 C 0.98 (16)
   * - step10_fast
     - 0.001 V, sf_rl_cl -40 C 1.02 (10)
     - -0.000 V, sf_rl_cl -40 C 0.98 (8)
     - met
     - met
     - met
     - met
     - met
     - met
     - met
     - met
   * - step10_slow
     - 0.000 V, sf_rl_ch -40 C 0.98 (8)
     - -0.000 V, sf_rl_cl -40 C 0.98 (8)
     - met
     - met
     - met
     - met
     - met
     - met
     - met
     - met
   * - step11_fast
     - -0.008 V, fs_rl_cl -40 C 0.98 (54)
     - -0.002 V, ff_rl_ch 50 C 0.98 (52)
     - -0.001 V, sf_rh_cl -40 C 1.02 (25)
     - -0.005 V, fs_rl_ch -40 C 0.98 (4)
     - -0.052 V, fs_rh_ch -40 C 0.98 (4)
     - -0.024 V, fs_rh_ch -40 C 0.98 (4)
     - -0.005 V, fs_rl_cl -40 C 0.98 (3)
     - -0.003 V, fs_rl_cl -40 C 0.98 (4)
     - 0.001 V, fs_rl_cl -40 C 0.98 (4)
     - -0.008 V, fs_rl_ch -40 C 0.98 (4)
   * - step11_slow
     - -0.000 V, ff_rh_ch -40 C 1.02 (51)
     - -0.001 V, ff_rl_ch -40 C 0.98 (48)
     - -0.000 V, ff_rl_cl -40 C 0.98 (12)
     - met
     - met
     - 0.013 V, fs_rl_ch -40 C 0.98 (2)
     - met
     - met
     - met
     - met
   * - iq00
     - met
     - met
     - met
     - 15.595 uA, ff_rl_cl 125 C 1.02 (4)
     - met
     - met
     - met
     - met
     - met
     - met
   * - delay10
     - met
     - met
     - met
     - met
     - 131.590 us, fs_rh_cl -40 C 0.98 (4)
     - 131.283 us, fs_rh_cl -40 C 0.98 (4)
     - 128.1 us, fs_rh_ch -40 C 0.98 (2)
     - met
     - met
     - 131.4 us, fs_rh_ch -40 C 0.98 (4)
   * - delay11
     - met
     - met
     - met
     - met
     - 123.614 us, ss_rh_ch -40 C 0.98 (27)
     - 121.449 us, fs_rh_ch -40 C 0.98 (4)
     - 116.7 us, fs_rh_ch -40 C 0.98 (2)
     - met
     - met
     - 120.9 us, fs_rl_ch -40 C 0.98 (4)
   * - pd_hold
     - -0.000 V/V, ss_rl_ch -40 C 1.02 (47)
     - -0.000 V/V, sf_rh_cl 50 C 1.02 (37)
     - -0.000 V/V, ss_rh_ch 125 C 1.02 (14)
     - met
     - -0.000 V/V, sf_rh_cl 50 C 0.98 (1)
     - -0.000 V/V, tt_rl_cl -40 C 0.98 (5)
     - met
     - met
     - met
     - met
   * - por_pd
     - 3.300 V, tt_rl_cl 50 C 1.02 (134)
     - 3.300 V, tt_rl_cl 50 C 1.02 (135)
     - 3.300 V, tt_rl_cl 50 C 1.02 (134)
     - 3.300 V, tt_rl_cl 50 C 1.02 (134)
     - 3.033 V, sf_rh_ch -40 C 1.02 (30)
     - 3.130 V, sf_rh_ch 125 C 1.02 (55)
     - 3.3 V, no release, fs_rl_cl 125 C 0.98 (47)
     - 3.3 V, fs 125 C and ss_rl -40 C, no release (52)
     - 3.300 V, ss_rl_cl -40 C 0.98 (50)
     - 3.064 V, sf_rh_ch 125 C 1.02 (38)
   * - por_fast_mc
     - 2.974 V, tt 125 C sample 23 (8)
     - met
     - met
     - 2.970 V, tt 125 C sample 9 (8)
     - met
     - 3.088 V, tt 125 C sample 9 (19)
     - 2.998 V, tt 125 C sample 19 (8)
     - 3.051 V, tt 125 C sample 4 (23)
     - 3.031 V, tt 125 C sample 22 (24)
     - 3.013 V, tt 125 C sample 1 (11)
   * - por_slow_mc
     - 2.534 V, tt 125 C sample 20 (1)
     - 2.344 V, tt 125 C sample 8 (1)
     - 2.501 V, tt 125 C sample 29 (2)
     - 2.522 V, tt -40 C sample 10 (1)
     - 2.467 V, tt -40 C sample 16 (14)
     - 3.030 V, tt 125 C sample 9 (7)
     - 2.526 V, tt -40 C sample 9 (1)
     - 2.993 V, tt 125 C sample 4 (10)
     - 2.973 V, tt 125 C sample 22 (9)
     - 2.956 V, tt 125 C sample 1 (3)
   * - bod10_fast_mc
     - met
     - met
     - 1.917 V, tt -40 C sample 28 (2)
     - met
     - met
     - met
     - met
     - met
     - met
     - met
   * - bod11_fast_mc
     - met
     - met
     - met
     - met
     - 1.574 V, tt -40 C sample 4 (81)
     - 1.688 V, tt 125 C sample 30 (2)
     - met
     - met
     - met
     - met
   * - bod11_slow_mc
     - 2.142 V, tt -40 C sample 6 (24)
     - 2.135 V, tt -40 C sample 3 (26)
     - met
     - met
     - met
     - met
     - met
     - met
     - met
     - met
   * - step11_fast_mc
     - -0.000 V, tt -40 C sample 28 (23)
     - -0.001 V, tt -40 C sample 11 (20)
     - -0.001 V, tt -40 C sample 28 (6)
     - met
     - met
     - met
     - met
     - met
     - met
     - met
   * - step11_slow_mc
     - -0.000 V, tt -40 C sample 30 (17)
     - -0.000 V, tt -40 C sample 19 (11)
     - met
     - met
     - met
     - met
     - met
     - met
     - met
     - met
   * - delay11_mc
     - met
     - met
     - met
     - met
     - 121.882 us, tt -40 C sample 25 (20)
     - met
     - met
     - met
     - met
     - met
   * - sizing_accuracy
     - not built
     - not built
     - not built
     - 7 cases, tt (1)
     - 3 cases, tt (1)
     - 2 cases, tt (1)
     - 0 cases, tt (1)
     - 13 of 20
     - 14 of 20
     - 15 of 20

Attempt 6 is kept. It is the first attempt that meets the supply current (iq00 at 14.26 uA at most,
ff_rl_cl, 125 C) and brings every collapse with PD high back to a release. Against attempt 4 it loses
ground on the POR release, which now spreads from 2.523 V (fs, -40 C) to 3.130 V (sf, 125 C), on the
fast falls at fs and ff, on code 10 at fs, -40 C, VREF 0.98 V (bod10_slow, step11_slow, delay10 and
delay11 at two to four corners each) and on pd_hold at five cold corners, where the code-11 pulse at
2.15 V lies under the hold's own level. sizing_accuracy falls to two cases, because most targets of the
study ask for a detector current that the budget no longer allows.

The BOD rows that are still open miss on the 23 V/ms fall at the fast-NMOS corners (fs and ff) and on code
11 at the corners where the hold sets the level (ss and sf, -40 C) or where the trigger sits lowest (fs
and ff, 125 C). The POR release misses at sf and ss, 125 C, where it follows VSG of M1, and por_pd now
misses only where the release itself does.

Attempt 7 is kept. Its whole run (``make signoff`` on the work tree of the commit that brought it in,
spec 30 of 48 items in 2116 s) meets bod10_slow, step11_slow, pd_hold and bod11_fast_mc, which attempt
6 missed, and halves the values outside on por_fast (53 against 90), bod10_fast (12 against 21) and
delay10 and delay11 (2 against 4). The release still spreads from 2.427 V (fs, -40 C) to 3.065 V (sf,
125 C). The aim of code 00 (2.409 V at tt) pushed bod00_slow 13 mV over its window at ss, 125 C, VREF
1.02 V, because the sizer's spread of that level (2.144 to 2.656 V with its offset) is wider than the
window, while the measured one (2.200 to 2.613 V) is 413 mV wide and sits 6 mV higher. por_pd has no release after the collapse with
PD high at all eight fs, 125 C points. On the extracted netlist at fs_rl_cl, 125 C, VREF 0.98 V the
collapse circuit fires near 1.1 V of VDD and XCQ, its gate at 0.83 V, does not pull q down, while the
schematic netlists of attempts 6 and 7 both reset and release at that corner. The parasitic behind it
is not found yet. The faulted copy with half the base composite builds now, and the fault stays open
(doc/porbod-code11.rst).

Attempt 8 is kept. Its whole run (``make signoff`` on the work tree before the commit that brought it
in, spec items in 2380 s, 40 min 22 s in all) meets delay10 and delay11, which attempt 7 missed at fs,
-40 C, raises the lowest code-10 and code-11 levels on the fast fall (1.656 against 1.529 V and 1.629
against 1.518 V) and brings bod00_slow down to two values outside. The release got worse (por_fast 65
against 53 values outside, por_fast_mc 23 against 8, por_slow_mc 10 against 1), because its aim is
2.720 V against 2.707 V in attempt 7: the centred aim was 2.707 V, and attempt 8 holds every aim within
30 mV of its target. That hold is needed for the brown-out levels, whose spread the equations take
from trips that are wrong in the cold, and the release does not need it, which is the next change.
In that run the tt, -40 C mismatch sample 30 overflowed the kit's res_xhigh_po body expression in
ngspice's first operating-point iteration, and every row of that sample gave no value. The
configuration now starts the operating point with gmin stepping (spice option noopiter), which gave
the same figures on the runs that converged either way. With that option alone sample 11 stalled its
time step on the code-0 driver, and the benches' code drivers now have 1 kohm of output resistance;
the mismatch table of ramp and iq then ran without an error (``signoff sim signoff/porbod.toml ramp iq
--corner tt --samples 30``, the MC figures in the column above).
The whole run of CI on that commit then missed bod10_slow once: at sf_rl_cl, -40 C, VREF 1.02 V the slow
code-00 cycle released at 2.560 V (2.862 V without the driver resistance), and the slow code-10 and
code-11 cycles found no assert inside their sweeps and no release after them. The cause was found with the deck of that run at that corner: at 2.029 ms, while the BOD trigger
switched on the slow code-00 recovery, ngspice took a 1.5 ns step onto a solution with VH at -29 V and
VL at 139 V, where the kit's res_xhigh_po model has a negative resistance (its voltage coefficient
term grows with the square of the voltage across the body). The latch then reported a release at
2.560 V and the rest of the run was lost. The same deck without the driver resistance, without
noopiter, with the default truncation tolerance or at a 0.1 us step stays on the rails and gives
2.422, 2.259 and 2.123 V for codes 00, 10 and 11, which is why the block itself is not at fault. The ramp
testbench now runs a transient again at half the step when VH and VL together leave twice the top of
VDD, and voids the run when the second one leaves it too.

Attempt 9 is kept. Its whole run (``make signoff`` on the work tree of the commit that brought it in,
spec items in 3185 s, 53 min 52 s in all while other simulations shared the cores) meets bod10_slow
again; no ramp run left the rails, so the guard above did not fire. The release aim of 2.707 V brings
por_fast to 55 values outside against 65 in attempt 8, with the same spread (2.534 to 3.065 V), and
sizing_accuracy to 14 of 20. por_pd still has no release after the collapse with PD high at all eight
fs, 125 C points and at three ss, -40 C points.

At fs_rl_cl, 125 C, VREF 0.98 V the collapse circuit fires near 1.1 V of VDD, but cm only lifts cr,
and with it the gate of XCQ, to about 0.8 V, which does not overcome the latch's PMOS at that VDD. Four
changes were tried there, at fs, 125 C, sf, 125 C, ff, 125 C and ss, -40 C on the extracted netlist
(``signoff sim signoff/porbod.toml pd`` at each point). XCQ three times as wide (6 um) releases at
fs, 125 C but raises ipd to 180 nA at sf, 125 C, because cr rests at 0.4 to 0.6 V in power-down and
XCQ leaks from q. XCR with its gate on VDD instead of a diode holds cr at 0 V at rest (ipd 0.3 to 20
nA) and then never resets at any of the four points. A stronger diode (0.42 by 4 or by 8 um) lowers
the peak on cr as well and resets only at ff, 125 C. XCC 6 by 6 um, with the rest as in attempt 9,
resets at fs, 125 C and ss, -40 C and keeps ipd at 32 to 61 nA there, and became attempt 10.

Attempt 10 is kept, although it gives back two rows. Its whole run (``make signoff`` on the work tree
on top of revision 4dafdc4, the tree of the commit that brought it in, spec items in 2859 s, 48 min 26
s in all) resets and releases after every collapse with PD high (por_pd now misses only where the
release itself does) and meets bod00_slow, and the mismatch rows of the release drop to 11 and 3
values outside. The trim of the hold moved with the new capacitor, and at fs, -40 C codes 10 and 11
again wait for the hold on the 23 V/ms fall (delay10 131.4 us and delay11 120.9 us at four points
each, as in attempt 7), and bod11_fast has 24 values outside against 12. A collapse that leaves the
microcontroller running is the worse failure, so the trade is taken; the hold at fs, -40 C is the next
change. sizing_accuracy is 15 of 20.

The MOS divider for VL
----------------------

The plan takes VL from a diode-connected MOS divider biased by copies of the detector current (the
architecture, section 1.5 "Spread of the levels"), so that the NMOS threshold of M2 leaves the levels
and a PMOS threshold in VL cancels that of M1. Its table assumes that the falling trip of the BOD
trigger carries no NMOS threshold, as equation 1.4 has it. The triggers of attempt 6 were swept alone
in ngspice, the input at a fixed VDD, at the five processes and three temperatures (scratch DC runs on
the sizes of revision 9e5c2ce, not committed). At 50 C and a VDD of 2.2 V the code-00 falling trip is
0.907 V at tt, 0.899 V at ss, 0.889 V at ff, 0.821 V at sf and 0.970 V at fs, and it rises 0.25 V per
volt of VDD. Against the device shifts of the architecture's table this is 0.82 of the NMOS threshold
and -0.29 of the PMOS one. The POR's rising trip at 2.8 V carries 0.98 of the NMOS threshold and -0.39
of the PMOS one, with 0.45 V per volt of VDD. Both triggers are set by their input pairs, because the
pull-ups and the feedback stacks are long and weak.

The equations give the same picture for the present design (designs/porbod/size-report.md). At tt,
50 C a level moves by -0.59 to -1.31 V per volt of every NMOS threshold and by +1.00 to +1.18 V per
volt of every PMOS threshold, so the two add at sf and fs, which is the pattern of every whole run.
The M2 term alone is -2.0 to -4.1 V/V, and the trigger's own NMOS term takes most of it back.

A divider that takes VGS2 out of VL therefore leaves the trigger's NMOS term without its counterpart.
One was tried on the same scratch runs: VL = VH + VSG of a PMOS follower - VGS of an NMOS diode, the
follower fed from a PMOS mirror and the diode from a sink, each branch a copy of M2's current. With R1
at the length of R0 (G near 1) the DC code-00 level of the detector and triggers alone spread from
2.073 to 2.595 V over the 48 corners that converged (the -40 C points at tt, ss and fs did not),
against 2.273 to 2.621 V for the tap of R1 in the same deck. Code 10 spread 512 mV against 417 mV and
code 11 580 mV against 589 mV. The levels now rose at fs and fell at sf and with temperature. With R1
at 80 and 110 um, at 15 corners (VREF 0.98 V, low resistors), code 00 still spread 424 and 461 mV.

Cancelling M1 with a PMOS threshold in VL while keeping VGS2 in it needs VL near VGS2 plus a share of
VSG, about 1.45 V at tt with a whole VSG, while the BOD trigger's falling trip at the code-11 level
cannot exceed VDD - |VTP|, about 1.0 V at 1.9 V. A BOD input pair of 0.42 by 20 um, which leaves the
trip to the pull-up ratio as equation 1.4 has it, was swept as well: its code-00 trip still rose
128 mV from sf to fs at 2.5 V, and with the divider it no longer switched inside the sweep at most
corners.

Why the divider is not built
----------------------------

A divider pays only together with a BOD trigger whose falling trip follows the pull-up ratio, and with
5 V devices that trigger cannot serve all three codes. Equation 1.4 holds only while the input pair
is off at the falling trip. That trip carries no NMOS threshold, so at the code-00 level it must lie
under the lowest threshold of the corners, about 0.45 V at ff, 125 C (0.507 V of VGS2 at 1 uA in the
architecture's table, less the weak inversion that the pair still passes), and it does so at every
corner. The same trigger's rising trip, equation 1.3, lies above the threshold of its own corner,
about 0.9 V at fs, -40 C, and must be crossed below the POR release. At that corner VL therefore has to
rise by some 0.45 V between the code-00 level and the release, 0.35 V of VDD apart at the targets,
which needs a slope above 1.3 V/V. With that slope, VL at the code-11 level, 0.5 V of VDD
lower than code 00, lies near or under 0 V, so code 11 would fall onto the turn-on of M1, which itself
spreads from 1.6 to 2.15 V. A shallower slope leaves code 00 on the input pair's threshold, which is
the present trigger with VGS2 taken out of VL.

The thesis meets the same limit ("On-chip power supply voltage level monitoring circuit", section 1.3,
Schmitt trigger design). Its preliminary design used thick-oxide devices, whose threshold restricted
the BOD levels, and its Schmitt trigger of figure 6 uses thin-oxide devices. This block is built of
nfet_g5v0d10v5 and pfet_g5v0d10v5 only, so the trigger's falling trip keeps its NMOS term, and the tap
of R1, whose VGS2 cancels most of that term, stays. The NMOS and PMOS terms that remain (size report)
and the cold trips of the BOD trigger set the spread of the brown-out rows, which stay pending with
their figures.

Where the hold and the triggers set the levels
----------------------------------------------

By the equations, at the 60 corners of the size report, the power-up hold sets code 11 at 58 corners
and the trigger at the other two (fs, 125 C, high resistors, both VREF ends), the triggers set codes 00
and 10 everywhere, and the POR trigger sets the release everywhere (the BOD trigger's rising trip and
the hold lie below it). ngspice disagrees in
the cold. With the detector and the triggers alone in a DC sweep at tt, -40 C (``check.front_levels``),
the trigger's code-10 and code-11 trips are 2.406 and 2.339 V, close to code 00 (2.421 V), against 2.189
and 1.943 V at 50 C. The ramps of the testbench measure lower levels there, because the weak nodes of
the trigger lag on a 2.3 V/ms fall. A supply that falls more slowly than the testbench's slow ramp in
the cold will see codes 10 and 11 assert above their windows. No row of the specification measures
it, and tests/misses.md lists the equations' miss of that slope.

Collapse with PD high
---------------------

While PD is honoured the detector is off, VH is low and blk masks the hold and the BOD reset. A latch of
these devices keeps its state well under 0.6 V, so before attempt 5 it came back released from a
collapse with PD high (second review, case 6.1), and por_pd missed at 134 of 378 points. The collapse
has to be sensed without the detector and without static current, because the power-down current is
limited to 200 nA.

The collapse circuit keeps the supply on a capacitor. XCS ties cm to VDD whenever PD is not honoured
and opens when it is, so cm keeps the supply of that moment. The wells of XCS and XCP sit on cm, so that
no junction can discharge cm into a falling VDD. Once VDD falls a PMOS threshold under cm, XCP feeds
cr, the diode-connected XCR turns that current into a gate voltage, and XCQ pulls q low.

1. XCP with its gate on VDD and XCQ mirrored from XCR, tried on the schematic with the sizes of
   attempt 4 (pd testbench). With a pull-down of cr on VDD in place of XCR the latch was reset at three
   corners of six, all cold; with XCR it was reset at seven of eight and came back released at
   fs_rh_ch, 125 C. cm follows the falling VDD about 0.2 V above it at 125 C, so XCP carries only the
   charge that leaves cm, C dV/dt, about 1 nA on the 23 V/ms fall. XCQ mirrors that to some 0.2 uA,
   which does not overcome the latch's pull-up, and a capacitor for ten times the current does not fit
   under the area limit.
2. The gate of XCP driven by a NAND of cr and pde (XCG). Once cr passes the NAND's threshold, which
   falls with VDD, the NAND pulls the gate of XCP to VSS, XCP dumps cm onto cr, and XCQ resets the
   latch. The reset clears pde, so XCS ties cm to VDD again and the NAND lets go. With XCS 4 um and the
   NAND 2 um long, the pd testbench on the schematic released after the collapse at every one of the
   30 corners tried (2.585 to 3.016 V). pd_hold was 1.000 at every corner but sf_rh_cl, -40 C, VREF
   1.02 V, where the same sizes without the circuit miss the same pulse. Drawn, that
   layout came to 3957 um2, so XCS is 1 um and the NAND 0.5 um long (3819 um2 with the sizes of attempt
   5), and the eight corners tried again all reset. The ramp testbench gives the same figures with and
   without the circuit at tt 50 C, ff_rl_ch 125 C and sf_rh_cl -40 C. This is the circuit of attempts
   5 and 6.

In the whole run of attempt 6 every por_pd point has a release after the collapse. The 55 points
outside lie where por_fast and por_slow miss too (47 above 2.95 V at sf and ss, 125 C, and 8 down to
2.523 V at fs, -40 C). The power-down current is 101.6 nA at most (sf_rl_cl, 125 C, 3.6 V), against
15.1 nA in attempt 4, because XCQ mirrors the leakage of XCP at 125 C.

3. Attempts 7 to 9 lost the reset again at all eight fs, 125 C points and at up to three ss, -40 C
   points on the extracted netlist. XCC 6 by 6 um (attempt 10) stores more charge on cm, so that cr
   and the gate of XCQ rise further when XCP opens, and every point resets and releases in the whole
   run of attempt 10. The collapse level at tt, 50 C is 1.70 V of VDD on a fall from 3.3 V
   (collapse_typ), and the power-down current is 61.2 nA at most (ipd, ff_rh_ch, 125 C, 3.6 V),
   against 102.0 nA in attempt 9 (sf_rh_cl, 125 C).

A brown-out that begins as PD falls
-----------------------------------

Rows delay00_pd and delay00_pd_deep (the wake testbench) take row 5 of the specification to a
code-00 fall at 23 V/ms that begins as PD falls, to 2.15 V and to 0.6 V. In the design of 8f298cc
blk masked the BOD reset and the hold until a 20 um long mirror of M2 had discharged it, and the
mirror's current falls with VDD: 78 and 106 of 126 points missed (``signoff sim signoff/porbod.toml
wake pd`` on its extracted netlist). In two probes bob was low 6 us after PD fell (schematic, tt,
-40 C, VREF 1.02 V, VDD falling) and VH within 2 mV of its final value after 3 us (extracted netlist
with XKN 4 um long, ss_rl_cl, -40 C, 2.15 V), against a blanking of 24 to 72 us. Three attempts:

1. XKN 0.84 by 4 um, a mirror five times stronger, nothing else, on signoff's decks of that run with
   XKN's length changed in the extracted netlist. Both wake rows met at every point (10.5 us at
   most), but pd_hold missed at 8 points (ss and sf, -40 C, VREF 1.02 V, the pulse at 2.15 V with
   code 11). There the BOD trigger wakes in its brown-out state with VL at 0.85 V, and with its
   rising hysteresis off it leaves that state so slowly (bob at 1.96 V of 2.15 V 50 us after PD
   falls, ss_rl_cl) that blk lets go first. The 20 um mirror hid this, because its blanking
   outlasted the 100 us before the testbench lifts VDD again.
2. As 1 with XKFA and XKFB, which hold bob healthy while blk is high after PD falls. On the same
   decks every point of both wake rows and of pd_hold met, with ipd at 62.6 nA at most and a
   blanking of 5.3 to 14.6 us. Built through the sizer and the layout generator (the hold trimmed
   1.53 um long, 3705.1 um2), the whole run (``make signoff`` on the work tree on top of 2e61cef)
   met both wake rows but missed bod00_slow at ss_rh_cl and ss_rh_ch, 125 C, VREF 1.02 V (2.623 V,
   2.594 V before), pd_hold at sf_rl_ch, -40 C, VREF 0.98 V, and one point each of bod00_fast and
   bod10_fast at ff, 50 C, and ipd rose to 145.4 nA. The new floorplan drew the BOD input device
   XBN1 (1.5 um) as two fingers of 0.75 um, which the kit models with another width bin: with XBN1
   whole in the same extracted netlist bod00_slow at ss_rh_cl, 125 C reads 2.596 V, and the hold at
   1.45 um changes nothing there. pd_hold missed because code 11's slow assert at that point moved
   above the pulse's 2.15 V.
3. The present design: XKN 0.84 by 8 um and XKC 2 by 2 um (the blanking some four times shorter
   than in 8f298cc), XKFA and XKFB 0.84 by 0.5 um after XKR in the device list. Of 114 trial layouts
   (XKN 4 to 20 um, XKC 1 to 4 um, the stack 0.42 to 0.84 um wide and 0.5 or 1 um long, two places
   in the device list, the hold 1.45 or 1.53 um) none drew XBN1 whole and XBN2 in two fingers as
   8f298cc does; this one draws both whole, as the schematic has them. The sizer trims the hold 1.47
   um long and the block draws 3798.3 um2. Its whole run (``make signoff`` on the work tree on top
   of 2e61cef, spec items in 2171 s) meets delay00_pd and delay00_pd_deep at every point (11.1 us at
   most, fs_rl_ch, -40 C, VREF 0.98 V) and pd_hold at every pulse; the blanking is 10.68 us at tt,
   50 C, 3.3 V and 6.6 to 17.1 us over the corners.

Against 8f298cc point by point, the run of attempt 3 gains two points of bod00_fast, five of
bod10_fast, three of bod11_fast, two of step11_fast and two of por_slow, and loses one point of
bod00_fast (fs_rh_cl, -40 C, VREF 0.98 V, 2.201 to 2.185 V), one of bod10_fast (fs_rl_cl, 50 C,
VREF 0.98 V, 1.950 to 1.938 V), two of por_fast and one of por_pd by under 1 mV across a limit, and
bod11_fast_mc at one mismatch sample (1.694 V at tt, 125 C, sample 9), whose samples are drawn
afresh for the new device list. The power-down current is 146.6 nA at most at 125 C, 3.6 V (61.2 nA
before) and 150 nA at -40 C, 3.3 V. At tt, 125 C, 3.6 V cr rests at 0.53 V 17 us after PD rises
(0.15 V before) and XCQ leaks from q while cr decays through XCR; the extracted netlist couples bob
(3.8 fF) and the stack's middle node (2.4 fF) onto cr, and both rise with PD. The collapse level at
tt, 50 C rose from 1.70 to 1.84 V; that shift was not traced.

Fast brown-out asserts at fs
----------------------------

Two points of row 2 that 8f298cc met read under their limits in d653fb8, on the 23 V/ms fall: code 00
at fs_rh_cl, -40 C, VREF 0.98 V (2.201 V in 8f298cc, 2.185 V) and code 10 at fs_rl_cl, 50 C, VREF
0.98 V (1.950 V, 1.938 V). bod00_fast and bod10_fast already missed at other fs and ff points. The
trials below rerun signoff's nominal ramp decks with an edited or rebuilt extracted netlist.

Magic's extraction gives bob 81.9 fF in 8f298cc, 45.5 fF of it to VDD, and 82.6 fF, 45.2 fF to VDD,
in d653fb8, so the coupling to VDD did not change between the two. It comes from the eight lying gates
of the BOD trigger's feedback stack P6 (0.42 by 20 um each) in the p1 row. Each gate's poly ran 1.0 um
wide along its whole length, with a licon column and an li strip beside the diffusion, all over the
row's well: 94.5 um2 of bob's poly and 27.6 um2 of its li lay over the well outside the diffusion. What
changed is the BOD input device XBN2 (1.5 by 1 um). 8f298cc drew it as two fingers of 0.75 um, which
the kit models with another width bin; d653fb8 draws it whole, as the schematic has it. With XBN2 split
that way in the extracted netlist of d653fb8 the two points read 2.203 and 1.952 V. The slow assert at
fs moves by as much (2.259 to 2.275 V at fs_rh_cl, -40 C), so the shift comes from the model's bin and
not from the coupling. The coupling still holds the assert back on the fast fall, at every corner.
Trials on the extracted netlist of d653fb8:

.. list-table::
   :header-rows: 1

   * - Netlist
     - code 00, fs_rh_cl, -40 C
     - code 10, fs_rl_cl, 50 C
     - code 00, fs_rl_ch, -40 C
   * - as extracted
     - 2.185 V
     - 1.938 V
     - 2.144 V
   * - XBN2 as two fingers of 0.75 um
     - 2.203 V
     - 1.952 V
     - 2.162 V
   * - bob's 45.2 fF to VDD taken out
     - 2.201 V
     - 1.962 V
     - 2.162 V
   * - all 82.6 fF of bob taken out
     - 2.215 V
     - 1.979 V
     - 2.177 V

Each femtofarad on bob costs some 0.35 mV of the code-00 assert at fs_rh_cl, -40 C; with no
capacitance on bob at all that point would read 2.215 V. Three attempts on the layout:

1. Every lying gate contacted at its channel end only: the poly keeps the 0.13 um endcap past the
   diffusion, and two contacts sit in a head at the gate's channel end. bob falls to 62.7 fF (26.9 fF
   to VDD), and with it pob (84.2 to 59.6 fF), vl (38.2 to 32.0 fF) and bobh (38.3 to 31.8 fF). On the
   126 nominal points of the ramp testbench bod00_fast rises by 2.3 to 7.5 mV at every point and
   por_fast gains three points, but bod11_fast loses fs_rh_cl, 125 C, VREF 1.02 V (1.701 to 1.698 V).
   The two points read 2.192 and 1.948 V. Left out.
2. The same for the eight gates of P6 alone, so that bob is the only net that changes. This is the
   present design (d630d8e). The floorplan, every width and pin and the area (3798.3 um2) stay as they
   were. bob's poly over the well outside the diffusion goes from 94.5 to 44.6 um2 and its li there
   from 27.6 to 1.7 um2; bob is 62.7 fF, 26.9 fF of it to VDD; besides bob's own, the only coupling
   that moves is VDD to VSS (155.6 to 154.5 fF). In the whole run (``make signoff`` at d630d8e, spec
   items in 5325 s beside other runs) the two points read 2.192 and 1.948 V. bod00_fast rises by 2.4
   to 7.6 mV at every point (worst 2.151 V, 2.144 V before) and bod10_fast at 124 of 126 points (by
   6.0 mV at the median). delay00_pd and delay00_pd_deep fall by 0.1 to 0.3 us (10.8 us at most), and
   pd_hold, ipd, por_pd and the mismatch rows keep every point. No binding row loses a point.
   por_slow's worst moves from 2.426 V at fs_rh_cl, -40 C to 2.400 V at fs_rl_cl, -40 C, at two points
   that missed already. There the testbench's shallow dip, 20 mV under the code-00 level just
   measured, now stops 1.6 mV higher and stays above the POR trigger's falling trip, so the recovery
   releases at the BOD trigger's rising trip. The netlist of d653fb8 with this run's dip depth
   releases at 2.400 V there too, and that of d630d8e with d653fb8's dip depth at 2.493 V. Among the
   stretch rows the tight windows lose six points, each by a shift of 5.4 mV at most, and gain five.
3. As 2, with the tracks on either side of bob's track kept free along its span in both channels. No
   packing without extra tracks was found; with them the channels grow by 0.4 and 0.8 um, the
   floorplan changes (XBN1 and XBN2 move to the n0 row, drawn lying and whole), and the block draws
   3885.7 um2. bob is 52.0 fF in all. On the 126 nominal points of its ramp testbench (from its whole
   run, stopped after the ramp and part of the pd testbench) code 00 at fs_rh_cl, -40 C reads 2.194 V
   and code 10 at fs_rl_cl, 50 C 1.951 V (1.9506 V). bod10_fast, bod11_fast, delay10 and delay11 gain
   points, but step11_fast loses fs_rh_cl and fs_rl_cl, -40 C, VREF 0.98 V (0.134 to 0.003 V and 0.413
   to -0.0003 V). Left out.

Of the 26.9 fF that remain between bob and VDD, some 22 fF are the area and the long edges of the P6
gates' endcaps over the well, by Magic's coefficients for poly over the well (106 aF/um2 and 55 aF/um
of edge). No drawing of a 0.42 by 20 um gate sheds them. The code-00 point is met only with nearly all
of bob's coupling to VDD gone (2.201 V with all 45.2 fF of it removed, 2.215 V with no capacitance on
bob at all). From attempt 2 it needs 8 mV more: at the 0.35 mV per fF of the coupling to VDD that is
23 fF, and at the 0.23 mV per fF that attempt 3's free tracks gave (10.7 fF for 2.5 mV) some 35 fF,
out of 62.7 fF of which the P6 endcaps hold some 22 fF and the couplings inside the stack to its own
middle nodes 6.7 fF. So the code-00 point is out of reach for the layout of bob, and the attempts
reach 2.194 V. The code-10 point is met only in attempt 3, by 0.6 mV, at the cost of two points of
step11_fast. Both points stay listed in signoff/pending as lost since 8f298cc, with the figures of
attempt 2.
