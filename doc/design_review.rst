Design review findings
======================

Each finding below is a failing case found in the plan of porbod before the first sizing, with its
severity, what the design does about it and the test or run that covers it. A run named here is one of
the project's own commands; rows are those of signoff/porbod.toml and its included specification.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix in the design
     - Covered by
   * - 1
     - Codes 10 and 11 built as code 00 plus pull-ups come out above code 00, because a stronger pull-up
       raises the falling trip of the BOD trigger.
     - critical
     - The base composite is the code-11 pull-up. A second composite is switched in for codes 10 and 00
       and a third for 00 and 01 (switch gates selb and CODE1).
     - tests/test_equations.py (equation 1.4 in both orders, equation 1.5); rows step10_* and step11_*
       in ``signoff run``.
   * - 2
     - Code 11 (1.70 to 2.10 V) lies at the turn-on of M1, which reaches about 2.15 V at sf, -40 C and
       VREF 1.02 V.
     - critical
     - M1 has its own n-well tied to vs and is 40 um by 0.5 um, so that the trip falls at tens of
       nanoamps. The analysis and attempts 1 and 2 are in "Code 11 at the slow-PMOS cold corner". Open: at the cold
       corners the power-up hold, not M1, now sets code 11.
     - rows bod11_* and step11_* at every corner; ``make crossings`` is a later part.
   * - 3
     - The rising trip of the BOD trigger was never sized, so bod_ok could stay low and RST_N never
       release.
     - critical
     - ``padtripsizer size`` trims the release last, after the BOD trigger is fixed, and the release
       is measured as the later of the two rising trips.
     - rows por_fast and por_slow at every release in the ramp testbench.
   * - 4
     - PD contradicted the reset rule and was undefined during power-up.
     - high
     - PD acts only while the latch is released (pde = PD and q), masks the reset input and starts the
       blanking node blk. blk is discharged by an 8 um long mirror of M2, so the blanking time starts
       only once the detector conducts again, and it masks the power-up hold too.
     - rows ipd, pd_hold and por_pd of the pd testbench (signoff/pending holds pd_hold and por_pd).
   * - 5
     - A missing release or assert only shortened the list of printed values; an early assert gives a
       negative delay.
     - high
     - Every edge of the ramp testbench is searched inside its own cycle and used by a later line. A
       missing assert prints the lowest VDD of its cycle and a delay to the end of the cycle, and a
       missing or unsteady release prints the top of the ramp, so each missing edge gives a figure
       that fails its row instead of a shorter list. The delays are listed in as_printed.
     - tests/test_ramp_measure.py (edges before, after, missing and early, on ideal stand-ins).
   * - 6
     - The shallow brown-out fell below the POR falling trip, so a swapped trip order would release
       early and pass.
     - high
     - A second transient stops 20 mV under the bod00_slow just measured; its recovery prints
       por_slow. por_fall is printed.
     - rows por_slow, por_slow_mc and por_fall_typ.
   * - 7
     - The Verilog model and the datasheet were fed from build/signoff.
     - medium
     - Not built yet: views and datasheet are a later part.
     - signoff/pending until the views land.
   * - 8
     - CI could not end within 60 minutes on 2 cores.
     - high
     - The simulated faults aim at the project rows por_fast_tt and bod11_slow_tt at one corner. The
       testbenches hold their step to 1 or 2 us wherever the figures stay within 2 mV, the slow cycles
       of the ramp testbench run in a transient of their own, and the cases testbench stops its DC
       sweeps and trim runs once past the edge that they read.
     - doc/ci-time.md (core-seconds and ngspice runs of each item, ``make ci-cost``, and the
       figures of the shortened testbenches against the previous ones at every point); run count and
       CI time in each closing note.
   * - 9
     - The first step bundled ten modules and the faults came after their parts.
     - medium
     - Each fault lands with the part it tests.
     - the faults check of ``signoff run``.
   * - 10
     - A 20 us delay target allowed 460 mV of shift at 23 V/ms.
     - medium
     - CT is 22 um by 22 um (about 1 pF), which keeps the lag of VH to a few microseconds.
     - rows bod*_fast and delay*.
   * - 11
     - Doubling R1 lowers the POR release, because VH = VGS2 + I R1 and the POR trigger senses VH.
     - minor
     - The patch of the fault r1_doubled states that direction.
     - the fault r1_doubled against por_fast_tt.

Cases from the second review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - State
     - Covered by
   * - 6.1
     - A brief supply loss from the released state with PD high can bring the latch back released,
       and PD then masks both triggers.
     - high
     - Fixed by the collapse circuit (XCS, XCP, XCC, XCR, XCQ and the NAND XCG). While PD is honoured,
       cm keeps the supply, and a fall of VDD by a PMOS threshold under it resets the latch through a
       regenerative dump of cm onto the gate of XCQ. At revision d80c055 a 20 us collapse to 0.6 V with PD
       high left RST_N released at every corner. In the whole run of attempt 6 every corner resets and
       releases again; the points of por_pd that miss are release levels, as in por_fast and por_slow.
     - the second por_pd of the pd testbench; "porbod over the corners", section on the collapse.
   * - 6.2
     - Waking from power-down at a supply between the falling and rising trip of code 11 asserts
       RST_N, because VL restarts below the rising trip.
     - high
     - The rising hysteresis of the BOD trigger (N3) is off while blk masks it, and once PD has fallen
       XKFA and XKFB hold bob in its healthy state until blk falls, so the trigger wakes on its falling
       trip. On the schematic at tt, 50 C the pulses at 2.40 and 2.15 V gave a pd_hold
       of 0.000 before and 1.000 after. In the run at revision d80c055 the remaining failures are
       pulses taken under the corner's own assert level (see R4).
     - pd_hold at 2.65, 2.40 and 2.15 V for codes 00, 10 and 11 in the pd testbench.
   * - 6.3
     - No testbench checks that brown-out detection returns after power-down.
     - high
     - Covered. After PD falls and the blanking has passed, a code-00 brown-out to 2.1 V asserts RST_N
       and the recovery releases at the POR level (2.757 V on the schematic at tt, 50 C).
     - the third por_pd of the pd testbench.
   * - 6.4
     - A brown-out as PD falls went unreset up to 496 us: the blanking followed the detector
       current.
     - high
     - Shorter blanking (XKN 8 um, XKC 2 by 2 um); bob held healthy meanwhile (XKFA, XKFB).
     - rows delay00_pd and delay00_pd_deep (wake testbench).
   * - 6.5
     - Fast code-00 and code-10 asserts at fs lost two points since 8f298cc.
     - medium
     - Open: P6's gates contacted at their channel end (bob to VDD 26.9 fF, was 45.2); both points
       still short.
     - rows bod00_fast and bod10_fast.

Repair after the first whole sign-off run
-----------------------------------------

The first run is ``signoff run signoff/porbod.toml`` in CI on a clean clone at revision 09ffd3a. The
run after the repair is the same command at revision 07ba199. Figures are on the extracted netlist
unless marked schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 26 26 26 18

   * - #
     - Failing case and figure before
     - Change
     - Figure after
     - Covered by
   * - 8.1
     - VL lagged on the 23 V/ms fall. bod11 1.645 V fast against 1.890 V slow at tt, 50 C; delay11
       124.5 us at tt, -40 C, VREF 0.98 V (schematic).
     - VL is the midpoint of R1 instead of a tap of a diode stack, so it follows VH through
       resistors. The BOD input pair is 0.75 by 0.5 um.
     - Slow minus fast at 50 C, codes 00, 10 and 11: 14, 40 and 45 mV at tt; 16 to 20, 34 to 45 and
       33 to 40 mV at ff, 125 C; 26 to 38, 67 to 176 and 56 to 78 mV at ss, -40 C. delay11 at most
       8.7 us at any corner. At tt the code-11 level is set by the power-up hold, see 8.3.
     - rows bod*_fast, bod*_slow and delay*; the tt pair in bod11_fast_typ and bod11_slow_typ.
   * - 8.2
     - RST_N released at power-up at 0.906 V (fs_rl_cl, -40 C, VREF 1.02 V) and 0.969 V (tt, -40 C,
       sample 2), because the power-up state of the latch rested on node capacitances.
     - A power-up hold: an inverter on VH (XHP, XHN) drives XHQ, which pulls the latch node q low while
       VH is low. It conducts once VDD passes the PMOS threshold, and blk masks it in power-down and
       blanking. The gate capacitors that preset the latch are gone.
     - Lowest release 2.689 V at fs_rl_cl, -40 C, VREF 1.02 V and 2.806 V at tt, -40 C, sample 2;
       lowest at any corner 2.577 V. No release below 2.0 V anywhere.
     - rows por_fast, por_slow and their mismatch rows.
   * - 8.3
     - No release or no assert in the cold at tt: por_slow 3.3 V and bod00_slow 2.1 V at -40 C,
       VREF 0.98 V, bod00_fast 0.6 V at VREF 1.02 V. The trips of both triggers moved by hundreds of
       millivolts between 50 and -40 C, so a rising trip lay above the top of the ramp and a falling
       trip under the dip.
     - M2 is 80 by 2 um, the POR input pair is 2 um long and the long feedback devices of both
       triggers are stacked. The power-up hold resets the latch once VH falls under about 0.85 V, so
       that an assert exists wherever the BOD trigger is late.
     - tt, -40 C, VREF 0.98 V: por_slow 2.716 V, bod00_slow 2.272 V, bod10_slow 2.073 V; VREF
       1.02 V: bod00_fast 2.349 V. Still missing: no code-00 assert above the 2.1 V bottom of the slow
       dip at ff, VREF 0.98 V, -40 C (four rc corners) and 50 C (two), and from it four por_slow of
       3.3 V. Listed in signoff/pending.
     - rows por_slow, bod00_slow; signoff/pending.
   * - 8.4
     - "Code 11 at the slow-PMOS cold corner" left out the length of M1.
     - M1 is 40 by 0.5 um. The analysis gives VSG over width, length and current from ``make
       m1-turnon``, and attempt 2 is recorded.
     - Code 11 at sf, -40 C, VREF 1.02 V: 2.252 V before and 2.250 V after, now set by the hold; the
       BOD trigger alone trips at 1.979 V (schematic).
     - tests/test_m1_turnon.py; rows bod11_*.
   * - 8.5
     - At tt, -40 C, VREF 0.98 V, sample 4 (schematic) t_s1 found nothing, because the shallow dip
       stayed above 3.0 V, and the run gave no value.
     - The start of the shallow dip is taken by time, so a dip that never asserts prints the top of
       the ramp as its release.
     - tt, -40 C, sample 4: every row printed, por_slow_mc 2.749 to 2.752 V.
     - tests/test_ramp_measure.py, a dip at 3.1 V that must print a failing release.

Review of the repaired design
-----------------------------

The repaired design (power-up hold, VL from R1, blanking mirror, M1 at 40 by 0.5 um) was reviewed
against the specification alone, on the schematic netlist with ngspice: the ramp testbench at every
corner, 39 power-ups, iq and power-down current at 3.6 V and probes of the hold and trigger nodes. The
review did not run the extracted netlist or the mismatch rows.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix in the design or state
     - Covered by
   * - R1
     - In power-down VH is 0, so the hold's PMOS conducted into XHM: 1.53 to 1.78 uA at 125 C against
       200 nA.
     - critical
     - The hold is a NOR of VH and blk (series PMOS XHS). In the run at revision d80c055 ipd is at most
       15.6 nA (sf_rh_ch, 125 C, 3.6 V).
     - row ipd.
   * - R2
     - The hold acts again on a falling supply and resets the latch at 2.0 to 2.26 V whatever the
       code: code 11 above 2.10 V in the cold, step10 and step11 near zero at sf.
     - critical
     - The hold's pull-down is trimmed in length so that code 11 lands on its target at tt, 50 C, which
       lowers the hold in the cold. step10 and step11_slow are met in the present design; step11_fast
       misses at 4 of 126 corners ("porbod over the corners", attempts 3 and 4).
     - rows bod11_*, step10_*, step11_* (signoff/pending).
   * - R3
     - With the hold masked, the code-11 trigger no longer asserts on the 23 V/ms fall at -40 C
       (delay11 about 122 us).
     - high
     - Open. VH decays only through R1 and M2 once M1 is off.
     - "Code 11 at the slow-PMOS cold corner".
   * - R4
     - BOD levels spread 0.6 to 0.8 V over the corners against a 0.4 V window. VSG of M1 enters the
       level one for one and R0/R1B (2.93) multiplies the offset between the trigger and M2.
     - critical
     - Narrowed by resizing the BOD trigger and the VL tap with the equations (attempt 4 of
       "porbod over the corners"); bod00_slow and bod10_slow are met, the fast falls at fs and ff and
       code 11 still miss. The rest needs a detector that compensates VSG of M1.
     - rows bod* (signoff/pending).
   * - R5
     - POR release up to 3.01 V at sf, 125 C, VREF 1.02 V.
     - high
     - Open, same cause as R4.
     - rows por_* (signoff/pending).
   * - R6
     - In the first volts at fs, -40 C the hold does not yet conduct (q near VDD/2 up to 0.9 V), and
       on a 50 ms ramp at 125 C leakage lifted blk, which masked the hold and the reset input.
     - medium
     - XKR holds blk low while the latch is in reset: blk stays under 1 mV on that ramp at ff_rl_cl
       and fs_rh_ch, 125 C (schematic). XHP stays 20 um long, because a shorter one draws more
       current at 3.6 V. RST_N stays low in every power-up of the review.
     - rows por_*; the extracted run shows no release below 2.0 V.
   * - R7
     - A brown-out during PD is not detected.
     - medium
     - Open; it will be stated in the datasheet.
     - signoff/pending under por_pd.
   * - R8
     - iq00 15.17 uA at ff_rl_cl, 125 C, VREF 0.98 V, 3.6 V.
     - medium
     - The detector current at 3.6 V is 4.6 uA. In the run at revision d80c055 iq00 is at most
       14.77 uA (ff_rl_cl, 125 C, VREF 1.02 V).
     - rows iq00 to iq11 and their mismatch rows.
   * - R9
     - At fs the fast power-up releases up to 0.135 V lower than the slow one.
     - medium
     - Open; the coupled node is not found yet.
     - rows por_fast, por_slow.
   * - R10
     - Fast against slow BOD levels: median 15 to 23 mV apart from R3 and R4.
     - minor
     - None needed.
     - rows bod*_fast.
   * - R11
     - The hold turns off at least 0.62 V under the release and stays under 0.07 V after it.
     - minor
     - None needed.
     - rows por_*.

Review of the detector change
-----------------------------

The whole run of revision 9e5c2ce showed the levels spreading with process and temperature, high at sf
and low at fs. The plan's answer, a MOS divider for VL and a sizer that aims at the measured worst
corner, was reviewed by reading and hand arithmetic, and the findings below came back. The divider was
then tried in ngspice before it was built ("porbod over the corners", section "The MOS divider for
VL"), and it was not taken.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix in the design or state
     - Covered by
   * - S
     - Levels spread with process and temperature: POR release 3.130 V at sf_rh_ch, 125 C, VREF 1.02 V
       and code 10 at 1.609 V at fs_rl_ch, -40 C, VREF 0.98 V in the whole run of revision 9e5c2ce.
     - critical
     - Open. The size report now gives each level's NMOS and PMOS terms (-0.59 to -1.31 and +1.00 to
       +1.18 V/V at tt), which add at sf and fs. The sizer aims the levels at the middle of their
       measured spread (attempt 7). The divider of the plan widened the spread with the present BOD
       trigger, whose falling trip follows its input pair's NMOS threshold.
     - the whole run of attempt 7 (rows por_* and bod*); designs/porbod/size-report.md.
   * - T
     - The plan's table gives the BOD falling trip no NMOS term, as equation 1.4 has it. With 5 V
       devices the input pair is still on at the trip, which carries 0.82 of the NMOS shift in the
       scratch trigger sweeps of attempt 7.
     - high
     - VL stays the tap of R1, whose VGS2 cancels most of that term. An equation-1.4 trigger cannot
       serve codes 00 and 11 with one VL ("porbod over the corners", section "Why the divider is not
       built").
     - designs/porbod/size-report.md (M2 and NMOS terms of each level); no test of the trigger's own
       share, listed in tests/misses.md.
   * - 12
     - A divider of NMOS diodes alone keeps c_N near -G.
     - critical
     - No divider is built. The size report gives the M2 term of each level (c_N with the loop gain),
       -2.0 to -4.1 V/V for the tap of R1.
     - tests/test_spread.py, the M2 term of code 10 against ngspice at ss and ff.
   * - 13
     - A divider biased by VH alone is over the budget at 3.6 V or lags in the cold.
     - critical
     - No divider is built, so nothing draws from VH but R1. The divider that was tried took every
       branch from a copy of M2's current.
     - no test: listed in tests/misses.md until a divider is built.
   * - 14
     - The POR needs coefficients of its own.
     - high
     - The size report gives G.a of each level from the gain of VREF. The POR's sensed node stays VH,
       whose NMOS term the POR trigger's own threshold (0.98 of the NMOS shift) nearly cancels.
     - tests/test_spread.py, the VREF gain of the POR against ngspice at ss and ff.
   * - 15
     - The temperature target must include c_N times the drift of VGS2.
     - high
     - The size report gives each level's slope from -40 to 125 C. The equations miss the cold trips
       of the BOD trigger: code 11 falls 0.55 mV/K by the equations and 2.37 mV/K in ngspice.
     - tests/test_spread.py, the code-11 slope against ngspice (a listed miss in tests/misses.md).
   * - 16
     - A max-min over the DC points alone leaves out the ramp lag.
     - high
     - The sizer moves each of the 60 DC levels by the lag of VH on the 23 V/ms ramp at both MiM
       corners (120 values a level) and aims at the middle of that spread. The lag of VH alone is
       small (7.5 mV in ngspice at tt, -40 C, 7.8 mV estimated); the fast-ramp shifts of the whole runs
       come from the triggers, which the estimate leaves out.
     - tests/test_spread.py, the lag estimate against a ramp run at tt, -40 C.

Review of the regulator plan
----------------------------

The first plan of the ldo (a PMOS pass device driven through a PMOS source follower from a two-stage
error amplifier with a 5 V NMOS input pair, Miller compensation from VOUT with a zero-cancelling
resistor, a bias resistor from VIN, a res_xhigh_po divider of 0.35 um, and a loop probe at the input
pair) went to one reviewer with the specification alone. The reviewer sized the plan inside its own
ranges and ran the specification's 15 corner and temperature points in ngspice with its own scratch
benches. The rows below are its findings and what the design does about each.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix in the design
     - Covered by
   * - R1
     - The follower holds the pass gate about 1.3 V above ground, so at 3.0 V in and 10 mA the pass
       device runs out of VSG: VOUT falls to 1.29 to 1.75 V at 8 of 15 points, worst at sf and ss, -40 C.
     - row missed
     - No follower; the error amplifier drives the pass gate directly.
     - row vout at VIN 3.0 V and 10 mA at every corner (dc testbench).
   * - R2
     - A 5 V NMOS input pair at VREF = 1.0 V leaves 31 to 98 mV on its tail, so the tail current
       collapses in the cold and at 3.0 V in.
     - margin
     - Native 5 V NMOS (nfet_05v0_nvt) input pair, which puts the tail node at 0.6 to 0.8 V.
     - rows vout and loop_gain_dc at -40 C.
   * - R3
     - With the Miller capacitor on the gate side the supply rejection at 1 MHz is only 3 to 7 dB,
       because the gate follows VOUT rather than VIN above the crossover.
     - row missed
     - Current-buffer compensation: the capacitor feeds the cascode node of the output branch, so
       the gate keeps tracking VIN at high frequency.
     - row psrr_1m at every corner (psrr testbench).
   * - R4
     - psrr_1k falls to 4 to 39 dB at the slow and cold points, and the DC loop gain to 28 dB at
       sf_rh_cl, -40 C, both from the gate sitting at its floor.
     - row missed
     - Follows from R1 and R2.
     - rows psrr_1k and loop_gain_dc.
   * - R5
     - iq reaches 50 uA at ff_rl_cl, 125 C with a bias resistor from VIN and a 20 uA follower.
     - row missed
     - No follower, and the bias taken from VREF.
     - row iq at 3.6 V (dc testbench).
   * - R6
     - The load step overshoots by 232 mV at ss_rh_ch, 125 C, and the undershoot (181 mV) leaves
       little margin.
     - row missed
     - The current-buffer path of R3 drives the gate from the slope of VOUT.
     - rows undershoot and overshoot (step testbench).
   * - R7
     - At no external load the output pole sits near 0.25 MHz and the phase margin is 18 to 33
       degrees; no row runs the loop at no load.
     - margin
     - Current-buffer compensation (65 to 77 degrees in the reviewer's check).
     - not covered by a row; the loop testbench runs only the rows' loads.
   * - R8
     - The 5 V PMOS has gm/I of 15.6 per volt at 0.1 mA (n near 2.3), so a Miller capacitor of 2 pF,
       sized with the usual n, gives 43 degrees.
     - row missed
     - The capacitor is sized from gm of an ngspice operating point and kept at 4 pF or more.
     - row phase_margin at 0.1 mA.
   * - R9
     - A zero-cancelling resistor of 1/gm does nothing here (the right-half-plane zero lies near
       68 MHz), and one that cancels the output pole hides a poor margin of the inner loop.
     - margin
     - No zero-cancelling resistor with current-buffer compensation; the sizing report gives the
       reason.
     - the loop testbench reports the lower of two probes (R10).
   * - R10
     - The plan's probe sits on the reference input, and a probe at fb alone keeps the path through
       the Miller capacitor closed.
     - row not measured
     - Tian probes at fb (between the divider tap and the gate of the input device) and at the pass
       gate; the lower margin is the figure.
     - the loop testbench.
   * - R11
     - The 0.35 um divider spreads VOUT by 25 mV (one sigma) with mismatch.
     - margin
     - The divider is drawn of nine units of res_xhigh_po 1.41 um wide (four over five) with a dummy
       at each end; the sizer predicts 5.1 mV of VOUT spread, one sigma.
     - not covered: the ldo rows carry no mismatch samples.
   * - R12
     - ngspice applies no temperature coefficient to res_xhigh_po, whose body is a voltage-dependent
       expression: every resistor-set current is simulated about 20 % off at 125 C and at -40 C. This
       holds for porbod's detector as well.
     - margin
     - None in the design; the simulated temperature behaviour of both blocks leaves out the
       resistors' drift.
     - tests/test_kit.py, an expected failure listed in tests/misses.md.
   * - R13
     - The DC solver finds operating points with VOUT above VIN.
     - cosmetic
     - Every testbench reaches its point from a ramp of the supply and the load. psrr and loop take
       their operating point from the node voltages at the end of that ramp and void any result with
       VOUT outside 0 to VIN or fb more than 50 mV from VREF.
     - tests/test_ldo_benches.py (a stand-in whose plain operating point is false).
   * - R14
     - A 1 us VIN ramp overshoots VOUT to 2.22 V; no stable wrong state was found.
     - margin
     - None yet; a soft start of the reference belongs with the reference of the next release.
     - not covered: no start-up testbench.
   * - R15
     - Found by the loop testbench, not by the review: with the current-buffer compensation of R3 the
       inner loop through CC and the cascode crosses unity at 12 to 51 MHz with 4.5 to 20 degrees of
       margin at every point, while the probe at fb reads 90 to 93 degrees. A 10 ns load step at tt
       rings at about 40 MHz for some 300 ns; the 1 us steps of the rows do not excite it.
     - row missed
     - None yet. The pole at x, gm of M2C over CC, lies near 10 MHz, under the inner crossing. Trials
       with the loop testbench at four points: CC halved (9.9 to 34 degrees), 5 or 10 pF from e to VIN
       (the fb margin falls first), a resistor in series with CC (worse), M2C 80 by 0.5 um (16.7
       degrees). Half of CC taken straight to the pass gate gives 59 to 79 degrees at all 30 points but
       ties the gate to VOUT and drops psrr_1m to 7.5 to 13.4 dB, so it was not taken. A buffer at the
       pass gate, or more current in M2C taken from the extra cascode branches, is the next trial.
     - row phase_margin at every point (the probe at the pass gate); signoff/pending.
