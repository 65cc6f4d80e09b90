Code 11 at the slow-PMOS cold corner
====================================

Code 11 asks for an assert between 1.70 and 2.10 V at every corner. Below the turn-on of M1 the detector
carries no current, VH decays through R1 and M2, and the BOD trigger asserts soon after, so the turn-on
of M1 is a floor under the code-11 level. The turn-on is VREF + VSG1 + I R0, and VSG1 follows the
threshold of pfet_g5v0d10v5, which is highest at sf and -40 C.

Analysis
--------

The turn-on below is the VDD at which M1 carries 10 nA per micrometre of width (200 nA in the 20 um
device), from a DC sweep of the sized detector alone (R0, M1, R1 and M2 as in designs/porbod/sizes.json).
The assert level is the code-11 assert of the whole block on a 2.3 V/ms fall, from the trim deck of
``padtripsizer size`` run at that corner on the schematic netlist.

.. list-table::
   :header-rows: 1

   * - Corner
     - VREF (V)
     - M1 turn-on (V)
     - Code-11 assert (V)
   * - tt, 50 C
     - 1.00
     - 1.933
     - 1.856
   * - ss, -40 C
     - 1.02
     - 2.194
     - 2.181
   * - sf, -40 C
     - 1.02
     - 2.237
     - 2.767

On a slow fall the assert can lie up to about 80 mV under the turn-on (tt above), because VH decays
slowly once M1 is off. At sf, -40 C and VREF 1.02 V the floor is therefore near 2.16 V, above the
2.10 V limit, whatever the BOD trigger does. In weak inversion the turn-on falls by about 65 mV for each
tenfold increase of the width of M1 at -40 C, so reaching 2.00 V would take a device some thousands of
times wider. The gate of M1 is at VREF, which is gate load only, so it cannot be divided down
resistively.

In the whole sign-off run on the extracted netlist (``signoff run signoff/porbod.toml``) the four sf
corners at -40 C and VREF 1.02 V release at 3.13 V on the power-up, assert near 3.3 V on the first
brown-out and do not release again below 3.3 V, so their code-11 figures print the bounds of 1.6 V
(slow) and 0.6 V (fast).

At that corner the trigger itself misses by far more than the floor: the code-11 assert of 2.767 V is
set by the input pair of the BOD trigger, whose threshold rises in the cold, and not by M1. That part of
the miss is a matter of the trigger's design and is taken up with the corner sizing.

Attempts
--------

1. First sizing at tt (``padtripsizer size designs/porbod/target.toml``, this revision): M1 20 um by
   1 um in its own n-well tied to vs; code-11 assert at sf, -40 C, VREF 1.02 V of 2.767 V against a
   turn-on of 2.237 V. Unmet by 667 mV.
