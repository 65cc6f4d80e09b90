Code 11 at the slow-PMOS cold corner
====================================

Code 11 asks for an assert between 1.70 and 2.10 V at every corner. Below the turn-on of M1 the detector
carries almost no current, VH and VL fall towards the threshold of M2, and the BOD trigger asserts, so the
turn-on of M1 is a floor under the code-11 level. The turn-on is VREF + VSG1 + I R0 at the detector
current I of the trip, and VSG1 follows the threshold of pfet_g5v0d10v5, which is highest at sf and -40 C.

Analysis
--------

``make m1-turnon`` sweeps VSG of pfet_g5v0d10v5 at VSD = 1 V with its source and bulk tied, as M1 is
drawn, and adds VREF and I R0 with R0 at its sf, -40 C value (321.7 kohm for 0.35 by 43.69 um).
VSG at sf, -40 C, in volts:

.. list-table::
   :header-rows: 1

   * - W (um)
     - L (um)
     - 20 nA
     - 50 nA
     - 200 nA
     - 1 uA
   * - 20
     - 0.5
     - 0.954
     - 0.988
     - 1.042
     - 1.108
   * - 40
     - 0.5
     - 0.928
     - 0.962
     - 1.014
     - 1.079
   * - 80
     - 0.5
     - 0.903
     - 0.936
     - 0.988
     - 1.050
   * - 20
     - 1
     - 1.071
     - 1.104
     - 1.157
     - 1.223
   * - 40
     - 1
     - 1.046
     - 1.079
     - 1.131
     - 1.194

The same sweep gives the turn-on in VDD at VREF 1.02 V:

.. list-table::
   :header-rows: 1

   * - W (um)
     - L (um)
     - 20 nA
     - 50 nA
     - 200 nA
     - 1 uA
   * - 20
     - 1
     - 2.097
     - 2.140
     - 2.242
     - 2.564
   * - 20
     - 0.5
     - 1.980
     - 2.024
     - 2.126
     - 2.450
   * - 40
     - 0.5
     - 1.955
     - 1.998
     - 2.099
     - 2.421

Three things set the floor. The length matters most: going from 1 to 0.5 um lowers VSG by about 115 mV
at every current. Width helps little in weak inversion: doubling it lowers VSG by 25 to 30 mV, about
90 mV for each tenfold increase, so a floor well under 2.0 V cannot be bought with width. The current at the trip matters
through both VSG (about 85 mV per decade at -40 C) and the drop on R0, which is 64 mV at 200 nA and
322 mV at 1 uA. The code-11 trip therefore has to sit at tens of nanoamps in M1 at this corner.

0.5 um is the shortest length that the 5 V device takes. The earlier note gave 65 mV for each tenfold
width and left the length out; the table above replaces both.

Attempts
--------

1. First sizing at tt (``padtripsizer size designs/porbod/target.toml`` before the repair of the first
   whole sign-off run): M1 20 um by 1 um in its own n-well tied to vs. In ``signoff run
   signoff/porbod.toml`` on the extracted netlist the four sf corners at -40 C and VREF 1.02 V released
   at 3.13 V on the power-up and did not release again below 3.3 V, so code 11 printed its bounds. The
   sized trim deck at that corner gave an assert of 2.767 V against a turn-on of 2.237 V at 200 nA.
   Unmet by 667 mV.

2. M1 at the shortest length and twice the width, 40 um by 0.5 um, so that the trip falls at a lower
   detector current, with the BOD trigger resized (input pair 0.75 by 0.5 um) and VL taken from the
   midpoint of R1. At sf, -40 C, VREF 1.02 V on a 2.3 V/ms fall, the schematic asserts at 2.251 V,
   where M1 carries 566 nA. That level is set by the power-up hold, which resets the latch once VH
   falls under about 0.85 V, and not by the BOD trigger. A copy with the hold disconnected asserts at
   1.979 V, where M1 carries 41 nA, within 25 mV of the turn-on at 20 nA. The floor of M1 is met by
   this attempt; the hold is not. On the extracted netlist (``signoff run signoff/porbod.toml``, the
   run of the repair of the first whole sign-off run) code 11 at sf_rh_cl, -40 C, VREF 1.02 V is
   2.252 V slow and 2.226 V fast, and codes 00 and 10 give the same level there, which is the signature
   of the hold. Unmet by 152 mV.

The third attempt has to take the hold out of the code-11 level without losing what it does at the
cold corners. With the hold switched off while the BOD trigger reports a healthy supply, the code-11
level at this corner comes out near 1.98 V, but on the 23 V/ms fall at -40 C the trigger then no longer
asserts on the way down (delay11 of about 120 us at tt and sf, -40 C, schematic). VL lags because VH
decays only through R1 and M2 once M1 is off, and by the time it is low enough the pull-ups no longer
see a VSG above their threshold. A bleed from vm to VSS speeds that decay, but it takes current away
from M2 and so raises the turn-on of M1 again (codes 10 and 11 both at 2.36 V at this corner with 1 Mohm, in a trial
without a new trim). Both are open.

A schematic trial towards the third attempt combines a hold that fires lower (XHN 4 by 0.5 um), CT of
5 by 5 um, switched composites 6 um long with the base composite trimmed by its length, and the
feedback devices of the BOD trigger driven through a buffer, so that the trigger output carries less
gate load. At tt, 50 C code 11 then comes from the trigger (1.888 V fast, 1.901 V slow) and at sf,
-40 C, VREF 1.02 V it is 1.970 V fast and 1.996 V slow, but at fs, -40 C, VREF 0.98 V code 10 no longer
asserts on the slow fall down to 1.85 V, so the trial was not taken into the design.

The planted fault on code 11
----------------------------

The fault code11_pullup_halved draws both devices of the base composite at half their width and must
push bod11_slow_tt out of 1.70 to 2.10 V. With the hold setting code 11 at tt, 50 C the level does not
move (2.014 V faulted against 2.013 V sound, the whole run at d80c055). With the hold moved out of code 11, as in the schematic
trial above (trial e5 of the code-11 study), the trigger sets the level and the fault moves it from
1.901 to 1.786 V at tt, 50 C on the slow fall, from 1.836 to 1.835 V at -40 C (where the hold takes over
again) and from 1.859 to 1.723 V at 125 C. A shift of 115 mV does not leave a window that is 200 mV wide
on either side of the target.

The shift is small for a reason that no resizing of the trigger removes. Near its falling trip the
composite and the input pair both run in weak inversion, so halving the pull-up current moves the trip at
VL by about n Ut ln 2, some 30 to 40 mV at 50 C. The detector turns a shift at VL into a shift in VDD by
the inverse of the difference between the slopes of VL and of the trip against VDD, about 3 in this design,
which gives the 115 mV. The same factor multiplies every threshold offset at VL, and a 100 mV shift of the
PMOS threshold between corners changes the weak-inversion current by about a decade, ten times what the
fault does. A trigger in which halving the base composite moves code 11 by more than 200 mV would
therefore spread code 11 over the corners by well over the 400 mV of its window, so the fault is not caught
by this design, and the row stays in signoff/pending.

In attempt 5 (porbod over the corners, section Attempts) the trigger set code 11 at tt, 50 C, and the fault again did
not leave the window. Since attempt 6 the base composite is 0.6 um wide, so that its trip lies under the
hold over the corners (the reason is given there). Halved, that is 0.3 um, under the least width of
the 5 V devices (0.42 um). The patched copy then does not build, because the layout refuses the device,
and a build that fails is no catch, so the fault stays open in signoff/pending for a second reason.

In attempt 7 the base composite is 0.84 um wide again, so the faulted copy draws 0.42 um devices and
builds. At tt, 50 C, VREF 1.0 V the equations put the trigger's own code-11 trip at 1.858 V and at
1.790 V with the fault (-68 mV), but the hold sets code 11 at 1.928 V in both. The trim deck of the
sizer (2.3 V/ms ramp of the schematic in ngspice) asserts code 11 at 1.903 V with and without the
fault. The fault therefore stays in signoff/pending with a shift of 0 mV at the row's corner; the
design is not moved towards a window edge to catch it.

Attempt 8 takes the BOD input pair from a fit of its own drawn size (1.5 by 1 um) instead of the
0.42 um device, whose threshold is 32 mV lower. The equations now put the trigger's own code-11 trip
at 1.925 V, close to the 1.929 V of the DC sweep of attempt 7, and at 1.844 V with the fault (-81 mV).
The hold still sets code 11 at 1.934 V in both, and the sizer's trim deck asserts code 11 at 1.908 V
with and without the fault (runs of the sizer's full slow deck on the sizes of attempt 8). The fault
stays in signoff/pending with a shift of 0 mV at the row's corner.

On a ramp the hold sets code 11, while a DC sweep of the same block asserts it on the trigger's own
trip, because the weak base composite lags the 2.3 V/ms fall. The base composite at its least size
therefore sets the lowest code-11 level that the sizer can serve (1.90 V at tt, 50 C, see the README),
and a longer base composite costs about 60 um2 of drawn area per micrometre of length, which the area
limit does not leave.
