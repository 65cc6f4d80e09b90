# CI time

CI runs `make` and `make test` side by side, then `signoff run` on porbod and on ldo, and the
schematic table of porbod at the typical corner. Almost all of its time is ngspice: the four
testbenches of porbod at every corner, temperature, VREF end and mismatch sample on the extracted
netlist, and the cases testbench, which sizes the 20 targets of tests/cases and sweeps each sized
schematic in DC. A machine of the project may have two cores, so CI is held to a budget of
core-seconds (user plus system time) rather than minutes.

## Cost of each item

Core-seconds of each item, each run alone on the 8 cores of the project's machine. Before is
revision db95766 (the testbenches' items by `signoff sim signoff/porbod.toml BENCH` in a clone of it,
2026-12-26), after is `make ci-cost` on the work tree that became the commit that brought this table
in. make, make test and the slow testbench before ran beside other simulations, which added about
30 % to the slow testbench's core-seconds.

| Item | ngspice runs | Before (core-s) | After (core-s) | Wall time after (s) |
|---|---|---|---|---|
| `make` (both sizings, netlists, layout, views) | | 574 with the venv's install | 498 | 112 |
| `make test` | | 327 | 309 | 140 |
| ramp testbench | 217 | 8,521 | 4,810 | 618 |
| pd testbench | 169 | 4,980 | 2,999 | 386 |
| slow testbench | 126 | 845 beside other runs | 651 (the same deck) | 86 |
| iq testbench | 217 | 767 | 546 | 73 |
| cases testbench (20 sizings, 20 DC sweeps) | 1 command | 6,193 | 4,896 | 644 |
| `signoff run signoff/ldo.toml` | about 210 | 189 | 182 | 25 |
| sum | | 22,396 | 14,891 | |

The wake testbench (a code-00 brown-out that begins as PD falls, rows delay00_pd and
delay00_pd_deep) came later: 126 ngspice runs, 1,136 core-seconds and 171 s of wall time for
`signoff sim signoff/porbod.toml wake` beside `make test`, on the work tree of the commit that
brought in its design (sum of the items with it: 16,027).

The items before the wake testbench add up to two thirds of what they took. The budget of CI is 11,000 core-seconds, and
7,200 (60 minutes on two cores) is the aim. The figures below say why most of the rest is held.

## Shorter testbenches

The fast cycles of the ramp testbench (power-up, three 23 V/ms brown-outs to 0.6 V) keep the
transient they had, with its 0.2 us step and its sources, and that transient now ends with them.
The slow cycles run in a second transient after a fast power-up of their own, with a 1 us step.
Each falls at 23 V/ms to 350 mV over the window of its code (2.95 V for code 00, so that the POR
trigger's falling trip is still met on the slow ramp), at 2.3 V/ms to 100 mV under the window, at
23 V/ms back to 2.1 V and at 2.3 V/ms from there. The control block gives the existing sources
that schedule with `alter`, so that the circuit gains no element. The shallow dip keeps its
transient with a 1 us step.

The pd testbench keeps both schedules and holds the step of its first transient to 1 us. Its
second transient keeps its 0.2 us step, and only the brown-out at its end, which comes after the
collapse, falls at 23 V/ms to 2.95 V before its 2.3 V/ms part. The iq testbench holds its step to
2 us. The slow testbench is unchanged.

Three figures limit how far the testbenches can be cut, because they move by more than the 2 mV
allowed with any change of the time steps, even one that leaves the waveforms alone:

| Figure | Change tried | Largest move |
|---|---|---|
| bod10_fast, bod11_fast at the cold fs corners | a 2 us step; or the slow cycles' sources added to the fast transient | 6.9 mV; 4.6 mV |
| pd collapse level | the first transient's falls to its PD pulses at 23 V/ms and a 2 us step there | 8.3 mV at 35 of 127 points |
| slow first_release | a 20 us or a 50 us step in place of 10 us | 366 mV (20 us) and 201 mV (50 us), each at 3 of 126 points, where an early release comes or goes |

So the fast cycles of the ramp testbench, the pd testbench up to its collapse and the whole slow
testbench keep the time steps they had, which is most of their cost. The pd testbench at a 2 us
step with 23 V/ms falls to its PD pulses also let the latch go during one pulse (pd_hold 0 at
tt_rl_cl, -40 C, VREF 1.02 V), which neither change alone does.

doc/bench-equivalence.md compares every figure that a row reads, at every point and in the order it
is printed, between the testbenches of db95766 and the present ones, both on the extracted netlist
of the present design. Every value lies within its tolerance. The fast cycles of the ramp
testbench, the pd figures of the collapse and the slow testbench give the same values to the last
printed digit. The largest moves are 1.38 mV in a slow assert of the ramp testbench (bod11_slow at
fs_rh_ch, 50 C, VREF 0.98 V), 0.19 % in the power-down current, 0.005 us in the blanking time and
0.003 % in the supply current.

## Cases testbench

The cases testbench gives the same sizes and levels for the same 20 targets with fewer ngspice
runs and less arithmetic:

- The DC sweep of each level stops two points past the edge that the level is read from, because
  the points after that edge do not enter the level. Up to there the sweep is the same, point by
  point.
- A trim deck that a sizing has already run is not run again.
- The equations share the detector's solution and each trigger's trip level between all models
  that hold the same devices, so a sizing solves the detector once per corner and each trip level
  once per trigger size.

The bisection of the trims itself is unchanged. A search that skipped the steps it could infer from
the widths already simulated needed a third fewer runs on a level that moves one way with the
width, but it moved the hold's pull-down of the default target from 1.45 to 1.53 um, so the
simulated code-11 level does not move one way with that length over the bisection's bracket. A trim run that stopped with `stop when` past its edge was dropped too:
the stop changes ngspice's time steps by rounding, and the assert of a code-10 trim moved by 0.8 mV,
which changed the sizes of 3 of the 20 targets.

`make size` writes the same sizes.json and size-report.md for the default target as before, but
for the sentence that gives its time, and `padtripsizer check tests/cases` writes the same sizes and
the same table for every target (within_60mv = 15) in both trees. A DC sweep of case01 solves 1,730
operating points where it solved 3,604, and the sizing of case07 runs 78 ngspice
decks where it ran 84.
