# padtripsizer

porbod is a power-on reset with selectable brown-out detection for the SKY130 3.3 V rail, which holds RST_N low until VDD has risen through the POR level and asserts it again when VDD falls through the brown-out level set by CODE1 and CODE0. padtripsizer sizes the block from its design equations, checks the sized circuit in ngspice, draws the layout with klayout.db and hands the result to sign-off.

## Requirements

The project runs on a Debian 13 machine with ngspice 45, xschem, Magic, Netgen, KLayout, Icarus Verilog and Python 3.11 as `python3`, and with the sky130A kit in `$PDK_ROOT`. Sign-off needs the `signoff` command. A run is signed off only when its last line is `SIGNOFF PASS`. `SIGNOFF OPEN` means that every failing item is listed in signoff/pending.

## Usage

On a fresh machine, `make` sets up the virtual environment and then sizes designs/porbod/target.toml and builds every view and the GDS.

```
make
make test
```

`make signoff` runs `signoff run signoff/porbod.toml` on what `make` has built and keeps a copy of its figures in build/values.csv. signoff/pending lists every row, cell and fault of the specification that is not met or not built yet, with its reason and best figure. CI (.ci/run) runs the tests, the build and the whole sign-off, prints that list and prints the schematic table at the typical corner, which gates CI once no spec row is pending. `make schematic-table` runs the schematic table over every corner and sample, and `make crossings` runs the iq testbench at crossings of the specification's ranges and writes doc/crossings.md. CI must fit 60 minutes on a machine of two cores, so its cost is counted in core-seconds: `make ci-cost` runs each of its items alone under `time` and counts the ngspice runs of each testbench, and doc/ci-time.md gives the figures.

## Sizing

`padtripsizer size designs/porbod/target.toml` (`make size`) sizes porbod for the levels of its target. A target gives the sizing corner (`[corner]`: process, temp, vref, vdd) and the four levels (`[levels]`), and may lower the static current budget (`[budget] supply_ua`, 15 uA by default, the specification's limit). The sizer serves the levels below, with at least 50 mV between neighbours. Each range lies inside the specification's window less 50 mV at each end, and is narrowed further to what the circuit reaches at tt, 50 C by the equations. Code 11 cannot fall under the trip of the base composite at its least size (1.925 V), code 10 under that of composite B at its least width (2.12 V at 6 um), and code 00 cannot rise over 2.45 V before the static current at 3.6 V, ff, 125 C passes 15 uA.

| Level | Range (V) |
|---|---|
| por_release | 2.60 to 2.90 |
| bod00 | 2.25 to 2.45 |
| bod10 | 2.10 to 2.30 |
| bod11 | 1.90 to 2.05 |

A target outside these ranges ends with an error that names the level and its range. Every size is the sizer's choice, the detector current (4.2 uA) and CT (22 by 22 um) included, and each level is sized into its own window, its target plus or minus 200 mV, which is the specification's window at the default target.

The detector follows equations 1.1 and 1.2 of the thesis. The trigger trips come from equations 1.3 to 1.5, taken over weak and strong inversion with the device fits in fits/porbod.json. optuna picks the length of the switched composites that gives the least drawn area, using the cost model of the layout, and scipy solves the widths for the target levels. ngspice then trims the POR input pair, the switched composites and the hold's pull-down on 2.3 V/ms ramps at the target's corner, by bisection from the equations' sizes. A length whose trimmed sizes draw over the specification's 3900 um2 gives way to the next. The sizer then predicts every level as the fast ramp will measure it, the DC level at 60 corners moved by the lag of VH at both MiM corners, corrected by the difference between ngspice and the equations at the target's corner, and trims once more so that each level's spread sits in the middle of its window (the aim). A brown-out aim moves no more than 30 mV from its target, because the equations miss the cold trips of the BOD trigger, while the POR release goes where its spread puts it. `--jobs` (every core by default) spreads the equations over processes and runs the ngspice trims of several bisection steps at once, with the same result as on one core. Sizing the default target took 128 s on 8 cores (`make size` of attempt 10, the time that size-report.md gives), against the one minute aimed at; two switched lengths and two aims are trimmed there, because the first length draws over 3900 um2 and the centred aims break the supply current. The cases testbench sized and swept the 20 targets of tests/cases in 644 s on 8 cores, alone (`make ci-cost`, doc/ci-time.md). The report, designs/porbod/size-report.md, gives the target, the aim and the levels by the equations and by ngspice, the predicted and drawn area, the predicted levels over every corner, and for each level its worst measured margin with its corner, G.a, the shift per volt of the threshold of M2, of every NMOS and of every PMOS, and the temperature slope. The supply current at 3.6 V is a constraint too: the equations give it over every corner and code, and it must stay within the budget. A target whose constraints cannot be met ends with an error that names the binding constraint.

`padtripsizer fit` (`make fit`) rewrites fits/porbod.json from ngspice sweeps of the kit's devices. `padtripsizer cases` writes the 20 targets of the accuracy study to tests/cases, and `padtripsizer check tests/cases` (`make check`) sizes each of them and compares the predicted levels with DC sweeps in ngspice. The cases testbench of the sign-off runs that check for the row sizing_accuracy.

## The regulator

`padtripsizer size designs/ldo/target.toml` (`make size-ldo`, part of `make`) sizes ldo, a capless regulator from 3.3 V to 1.8 V for 0.1 to 10 mA into 100 pF, and writes designs/ldo/sizes.json and designs/ldo/size-report.md with each predicted figure beside the one simulated at tt. The pass device is a pfet_g5v0d10v5 sized for 10 mA at 3.0 V in with the slow PMOS, driven directly by an error amplifier with a native NMOS input pair, and the Miller capacitor feeds the cascode node of the amplifier's output branch (current-buffer compensation). `make netlist` writes its schematic, symbol and netlist (xschem/ldo.sch, xschem/ldo.sym, netlist/ldo.spice). Its testbenches in benches/ldo give VOUT and iq (dc), the load step (step), the supply rejection (psrr) and the loop gain and phase margin from Tian probes at the divider tap and at the pass gate (loop.py, the lower margin of the two). `make signoff-ldo` runs `signoff run signoff/ldo.toml` on the schematic, because the layout belongs to the next release. Every row of the regulator is a stretch row.

## Hand-over

`padtripsizer views` (`make views`) writes views/porbod.lef, the abstract of the drawn block with its pins on their labelled met1 and the rest of its metal as obstructions, and views/porbod.v, a behavioural model for Icarus Verilog and other simulators with VDD as a real input. The model takes its levels, the blanking time and the collapse level from doc/porbod-levels.csv. `make` writes the same two views into build/views, and sign-off checks that they equal the committed ones.

`padtripsizer datasheet` (`make datasheet`) writes doc/porbod-datasheet.md, its two plots and doc/porbod-levels.csv from the values and the run record that `make signoff` leaves in build/values.csv and build/values.run, and reruns the ramp testbench at tt to plot its waveform. Run it after `make signoff` and commit the four files with the sign-off run they name; then `make views` carries the new levels into the model.

## Folders

| Folder | Contents |
|---|---|
| padtripsizer/ | the Python package and its command |
| designs/ | targets and sizes |
| fits/ | fitted device data |
| xschem/ | schematics and symbols |
| netlist/ | netlists written from the schematics |
| views/ | LEF and Verilog views |
| benches/ | ngspice testbenches |
| signoff/ | sign-off configurations, limits and the pending list |
| tests/ | pytest tests, with cases/ (generated targets), fixtures/ (files from elsewhere) and faults/ (planted faults) |
| doc/ | datasheets and the design review |
