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
     - M1 has its own n-well tied to vs and is 20 um wide. The analysis and the first attempt are in
       doc/porbod-code11.rst.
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
       blanking node blk, which decays through a 20 um long device.
     - rows pd_hold and por_pd, which wait for the pd testbench (signoff/pending).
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
     - The simulated faults aim at the project rows por_fast_tt and bod11_slow_tt at one corner.
     - run count and CI time in each closing note.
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
     - Not built yet. The set of the latch now needs VH, and gate capacitors tip the latch into reset
       on a fast power-up, but nothing resets it when VDD collapses with PD high.
     - signoff/pending; por_pd on a second power-up after a collapse, in the pd testbench.
   * - 6.2
     - Waking from power-down at a supply between the falling and rising trip of code 11 asserts
       RST_N, because VL restarts below the rising trip.
     - high
     - Not built yet.
     - signoff/pending; pd_hold at 2.65, 2.40 and 2.15 V for codes 00, 10 and 11.
   * - 6.3
     - No testbench checks that brown-out detection returns after power-down.
     - high
     - Not built yet.
     - signoff/pending; a brown-out after wake-up in the pd testbench.
