"""Datasheet of porbod from the values of a sign-off run."""

import argparse
import csv
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "porbod.toml"
PENDING = ROOT / "signoff" / "pending"
VALUES = ROOT / "build" / "values.csv"
RUN = ROOT / "build" / "values.run"
SPICE = ROOT / "build" / "signoff" / "porbod" / "spec"
DOC = ROOT / "doc"

VALUE_HEADER = ["row", "where", "value", "unit", "netlist"]
TYPICAL = "tt"

# the levels of the behavioural model and the rows that give them at tt, 50 C, VREF 1.0 V
LEVELS = (("release", "por_slow_typ", "V"), ("por_fall", "por_fall_typ", "V"),
          ("bod00", "bod00_slow_typ", "V"), ("bod10", "bod10_slow_typ", "V"),
          ("bod11", "bod11_slow_typ", "V"), ("collapse", "collapse_typ", "V"),
          ("blanking", "blanking_typ", "us"))

PINS = (("VDD", "supply", "3.3 V rail, monitored"),
        ("VSS", "ground", ""),
        ("VREF", "analog input", "1.0 V reference, from a bandgap outside the block"),
        ("CODE1", "input", "brown-out level select, high bit"),
        ("CODE0", "input", "brown-out level select, low bit"),
        ("PD", "input", "power-down, honoured only while RST_N is released"),
        ("RST_N", "output", "reset, active low, full swing of VDD"))

CODES = (("0", "0", "bod00"), ("0", "1", "bod00"), ("1", "0", "bod10"), ("1", "1", "bod11"))
PROCESSES = ("tt", "ff", "ss", "sf", "fs")
PLOTTED = (("por_slow", "POR release"), ("bod00_slow", "code 00"), ("bod10_slow", "code 10"),
           ("bod11_slow", "code 11"))


class DatasheetError(Exception):
    pass


def read_values(path):
    """Rows of a sign-off values table as {row: [(where, value)]}, with each row's unit."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no values table; run make signoff first")
    values, units = {}, {}
    with path.open(newline="") as stream:
        reader = csv.reader(stream)
        header = next(reader, None)
        if header != VALUE_HEADER:
            raise DatasheetError(f"{path}: header {header} is not {','.join(VALUE_HEADER)}")
        for number, line in enumerate(reader, start=2):
            if len(line) != len(VALUE_HEADER):
                raise DatasheetError(f"{path}, line {number}: {len(line)} fields, not {len(VALUE_HEADER)}")
            row, where, value, unit, _ = line
            try:
                number_value = float(value)
            except ValueError:
                raise DatasheetError(f"{path}, line {number}: value {value!r} of {row} is no number") from None
            if not math.isfinite(number_value):
                raise DatasheetError(f"{path}, line {number}: value {value!r} of {row} is not finite")
            if units.setdefault(row, unit) != unit:
                raise DatasheetError(f"{path}, line {number}: {row} in {unit}, earlier in {units[row]}")
            values.setdefault(row, []).append((where, number_value))
    if not values:
        raise DatasheetError(f"{path}: no values")
    return values, units


def revision_text(revision):
    if revision.endswith("-dirty"):
        return f"the work tree on top of revision {revision[:-len('-dirty')]}"
    return f"revision {revision}"


def read_run(path):
    """The revision and command that made the values table, as make signoff wrote them."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no record of the run that made the values; run make signoff")
    fields = {}
    for line in path.read_text().splitlines():
        key, _, value = line.partition("=")
        fields[key.strip()] = value.strip()
    for key in ("revision", "command", "finished"):
        if not fields.get(key):
            raise DatasheetError(f"{path}: no {key}")
    return fields


def read_rows(config=CONFIG):
    """Every [[spec]] row of the configuration and the limits it includes, in their order."""
    rows, seen = [], set()

    def load(path):
        data = tomllib.loads(path.read_text())
        if "include" in data:
            for included in [data["include"]] if isinstance(data["include"], str) else data["include"]:
                load(ROOT / included)
        for row in data.get("spec", []):
            if row["name"] not in seen:
                seen.add(row["name"])
                rows.append(row)

    load(Path(config))
    return rows


def read_pending(path=PENDING):
    out = {}
    for line in Path(path).read_text().splitlines():
        if line.strip():
            key, _, reason = line.partition(" ")
            out[key] = reason.strip()
    return out


def typical(found):
    """The value at tt, 50 C, VREF 1.0 V; the median where the bench prints several there."""
    at = sorted(value for where, value in found if where == TYPICAL)
    if not at:
        return None
    return at[(len(at) - 1) // 2]


def typical_of(name, values):
    """The typical value of a row: its own at tt, else the mean of its own values at tt, 50 C (the
    two ends of VREF, or the mismatch samples), else the mean of its own values at tt under its own
    conditions (ipd runs at 125 C, 3.6 V only). Never the value of another row."""
    found = typical(values.get(name, []))
    if found is None:
        own = values.get(name, [])
        ends = [value for where, value in own if where.startswith(f"{TYPICAL} temp=50 ")]
        ends = ends or [value for where, value in own if where.startswith(f"{TYPICAL} ")]
        found = sum(ends) / len(ends) if ends else None
    return found


def summary(row, found, pending, values=None):
    """Lowest and highest value with their corners, the typical value and the row's state."""
    low = min(found, key=lambda item: item[1])
    high = max(found, key=lambda item: item[1])
    outside = [value for _, value in found
               if value < row.get("min", -math.inf) or value > row.get("max", math.inf)]
    if "min" not in row and "max" not in row:
        state = "measured"
    elif not outside:
        state = "met"
    else:
        state = f"missed, {len(outside)} of {len(found)} outside"
    if any(key.split(":")[-1] == row["name"] and key.startswith("porbod:spec") for key in pending):
        state += ", pending"
    typ = typical_of(row["name"], values) if values is not None else typical(found)
    return {"low": low, "high": high, "typical": typ, "state": state}


def levels(values):
    """The levels table of the behavioural model, from the typical rows."""
    out = []
    for name, source, unit in LEVELS:
        found = values.get(source)
        value = typical(found) if found else None
        if value is None:
            raise DatasheetError(f"the values table has no {source} at {TYPICAL}, which gives {name}")
        out.append((name, value, unit, source))
    return out


def write_levels(table, run, path):
    lines = [f"# porbod levels at tt, 50 C, VREF 1.0 V for views/porbod.v; written by padtripsizer datasheet",
             f"# from the values of {run['command']} on {revision_text(run['revision'])} ({run['finished']})",
             "name,value,unit,row"]
    lines += [f"{name},{value:.4g},{unit},{source}" for name, value, unit, source in table]
    Path(path).write_text("\n".join(lines) + "\n")


def number(value):
    return f"{value:.4g}"


def limit(row, key):
    return f"{row[key]:g}" if key in row else ""


def row_table(rows, values, units, pending):
    lines = ["| Row | Condition | Min | Max | Lowest | Typical | Highest | Unit | State |",
             "|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        found = values.get(row["name"])
        if not found:
            lines.append(f"| {row['name']} | {row.get('about', '')} | {limit(row, 'min')} | {limit(row, 'max')} "
                         f"| | | | {row.get('unit', '')} | not measured |")
            continue
        unit = units[row["name"]]
        result = summary(row, found, pending, values)
        low, high = result["low"], result["high"]
        typ = "" if result["typical"] is None else number(result["typical"])
        lines.append(f"| {row['name']} | {row.get('about', '')} | {limit(row, 'min')} | {limit(row, 'max')} "
                     f"| {number(low[1])} ({low[0]}) | {typ} | {number(high[1])} ({high[0]}) "
                     f"| {unit} | {result['state']} |")
    return lines


def plot_levels(values, path, run, rows=()):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(2, 2, figsize=(7.5, 5.5), sharex=True)
    for axis, (row, title) in zip(axes.flat, PLOTTED):
        found = values.get(row, [])
        for offset, process in enumerate(PROCESSES):
            temps, middle, spans = [], [], [[], []]
            for temp in (-40, 50, 125):
                at = [value for where, value in found
                      if where.split()[0].split("_")[0] == process and f"temp={temp} " in where + " "
                      and "sample" not in where]
                if not at:
                    continue
                centre = (min(at) + max(at)) / 2
                temps.append(temp + 6 * (offset - 2))
                middle.append(centre)
                spans[0].append(centre - min(at))
                spans[1].append(max(at) - centre)
            if temps:
                axis.errorbar(temps, middle, yerr=spans, marker="o", markersize=3, capsize=2, label=process)
        limits = next((item for item in rows if item["name"] == row), None)
        if limits and "min" in limits and "max" in limits:
            axis.axhspan(limits["min"], limits["max"], color="0.9", zorder=0)
        axis.set_title(title, fontsize=9)
        axis.set_xticks((-40, 50, 125))
        axis.tick_params(labelsize=8)
        axis.grid(alpha=0.3)
    for axis in axes[1]:
        axis.set_xlabel("temperature (C)", fontsize=8)
    for axis in axes[:, 0]:
        axis.set_ylabel("VDD (V)", fontsize=8)
    axes[0, 0].legend(fontsize=7, ncol=5, loc="lower left")
    figure.suptitle(f"levels at 2.3 V/ms over process, resistor and capacitor corners and VREF 0.98 to 1.02 V, "
                    f"limits shaded\n"
                    f"{run['command']} on {run['revision']}", fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=70)
    pyplot.close(figure)


def ramp_waveform(folder):
    """VDD and RST_N of the first transient of the ramp testbench at tt, 50 C, VREF 1.0 V on the
    extracted netlist, rerun from the deck that the sign-off run left."""
    source = SPICE / "ramp" / TYPICAL
    deck = source / "run.sp"
    if not deck.is_file():
        raise DatasheetError(f"{deck}: no ramp deck at {TYPICAL}; run make signoff")
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    for name in os.listdir(source):
        if name.endswith(".spice"):
            shutil.copy(source / name, folder / name)
    text = deck.read_text()
    first = re.search(r"^tran .*$", text, re.MULTILINE)
    if first is None:
        raise DatasheetError(f"{deck}: no tran line")
    text = text[:first.end()] + "\nwrdata ramp.txt v(vdd) v(rst_n)\nquit" + text[first.end():]
    (folder / "run.sp").write_text(text)
    environment = dict(os.environ)
    spiceinit = ROOT / "build" / "signoff" / "porbod" / "spice"
    if (spiceinit / ".spiceinit").is_file():
        environment["SPICE_USERINIT_DIR"] = str(spiceinit)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=900)
    written = folder / "ramp.txt"
    if done.returncode != 0 or not written.is_file():
        raise DatasheetError(f"ngspice failed on the ramp deck in {folder}: {done.stderr[-500:]}")
    rows = [line.split() for line in written.read_text().splitlines() if line.strip()]
    try:
        return [(float(row[0]), float(row[1]), float(row[3])) for row in rows]
    except (IndexError, ValueError):
        raise DatasheetError(f"{written}: unreadable waveform") from None


def plot_ramp(points, path, run):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axis = pyplot.subplots(figsize=(7.5, 3.2))
    times = [point[0] * 1e3 for point in points]
    axis.plot(times, [point[1] for point in points], label="VDD", linewidth=1)
    axis.plot(times, [point[2] for point in points], label="RST_N", linewidth=1)
    axis.set_xlabel("time (ms)", fontsize=8)
    axis.set_ylabel("V", fontsize=8)
    axis.tick_params(labelsize=8)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8, loc="lower right")
    axis.set_title(f"ramp testbench at tt, 50 C, VREF 1.0 V, extracted netlist, codes 00, 10 and 11 fast, "
                   f"then slow\n{run['command']} on {run['revision']}", fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=70)
    pyplot.close(figure)


def document(rows, values, units, pending, table, run):
    binding = [row for row in rows if not row.get("stretch")]
    stretch = [row for row in rows if row.get("stretch")]
    made = f"{run['command']} on {revision_text(run['revision'])}, finished {run['finished']}"
    typical_of = {name: value for name, value, _, _ in table}
    lines = ["# porbod: power-on reset with selectable brown-out detection", "",
             "porbod holds RST_N low from power-up until VDD passes the POR release level, and asserts it "
             "again when VDD falls under the brown-out level that CODE1 and CODE0 select. A release after a "
             "brown-out waits for the POR release level, except where the brown-out stays above the POR "
             "trigger's falling trip: the release then follows the BOD trigger's rising trip, which in the "
             "ramp testbench's shallow dip at -40 C, VREF 0.98 V (fs and ss) lies up to 0.12 V lower. "
             "It is drawn with the 5 V devices of "
             "SKY130 and compares a level detector on VDD with an external 1.0 V reference.", "",
             f"Every figure below comes from `{run['command']}` on the extracted netlist of "
             f"{revision_text(run['revision'])} ({run['finished']}), and was written by `padtripsizer datasheet`. "
             "Typical values are at tt, 50 C, VREF 1.0 V.", "",
             "## Pins", "", "| Pin | Type | Function |", "|---|---|---|"]
    lines += [f"| {name} | {kind} | {function} |" for name, kind, function in PINS]
    lines += ["", "## Operating conditions", "",
              "| Condition | Range |", "|---|---|",
              "| VDD | 0 to 3.6 V, ramps of 2.3 and 23 V/ms in the testbenches |",
              "| Temperature | -40 to 125 C |",
              "| VREF | 0.98 to 1.02 V from the start of the VDD ramp |",
              "| CODE1, CODE0, PD | CMOS levels of VDD, changed only while VDD is healthy |",
              "| RST_N load | 1 pF |", "",
              "A VREF that comes up after VDD has started to rise can release RST_N below the POR level, "
              "because with the gate of M1 low the detector reads a healthy supply.", "",
              "## Levels", "",
              "| CODE1 | CODE0 | Brown-out assert, typical (V) |", "|---|---|---|"]
    lines += [f"| {one} | {zero} | {typical_of[level]:.3f} |" for one, zero, level in CODES]
    lines += ["",
              f"The POR release is {typical_of['release']:.3f} V and the POR trigger's falling trip "
              f"{typical_of['por_fall']:.3f} V, typical. A brown-out asserts RST_N within the delay rows "
              "below, except at fs, -40 C, VREF 0.98 V, where codes 10 and 11 assert only once VDD rises "
              "again after a fast fall, and the release waits for the POR level.", "",
              "## Power-down", "",
              "PD takes effect only while RST_N is released, so an undefined PD during power-up cannot stop "
              "the first release. While PD is high the detector is off, RST_N holds high and brown-outs are "
              "not detected. A supply collapse during power-down still resets the block: typically at "
              f"{typical_of['collapse']:.2f} V on a fall from 3.3 V. When PD falls, the brown-out output stays "
              f"masked for the blanking time ({typical_of['blanking']:.1f} us typical at VDD 3.3 V), after which "
              "a supply that fell during power-down asserts RST_N at once. The blanking is longer at a lower "
              "VDD, because the mirror that ends it carries the detector's current, and with VDD held under "
              "the turn-on of M1 it may not end at all, so that no reset comes (1.8 V at ss, -40 C, VREF "
              "1.02 V; tests/misses.md). The power-down currents below are averaged over the 100 us that end "
              "1 us before PD falls, 99 to 199 us after PD rose, before the current has settled.", "",
              "## Binding rows", "",
              "Lowest and highest are over every corner, temperature, VREF end and mismatch sample that "
              "the row runs at, with the place of each. The typical value is the row's own at tt, 50 C, VREF "
              "1.0 V, or the mean of its values at tt, 50 C (both VREF ends, or every mismatch sample), under the "
              "row's own conditions; a row that runs at 125 C only (ipd) gives the mean of its values at tt "
              "there.", ""]
    lines += row_table(binding, values, units, pending)
    lines += ["", "## Stretch and typical rows", ""]
    lines += row_table(stretch, values, units, pending)
    open_rows = [(key, reason) for key, reason in pending.items()
                 if key.startswith(("porbod:", "handover:", "next:"))]
    lines += ["", "## Open items", "",
              "These items of the specification or of the hand-over are not met or not built yet, as "
              "signoff/pending gives them.", "",
              "| Item | State |", "|---|---|"]
    lines += [f"| {key} | {reason.replace('|', '/')} |" for key, reason in open_rows]
    lines += ["", "## Plots", "",
              f"![levels over temperature and process](porbod-levels.png)", "",
              f"Levels at 2.3 V/ms over process and temperature ({made}).", "",
              f"![ramp at tt](porbod-ramp.png)", "",
              f"The ramp testbench at tt, 50 C, VREF 1.0 V on the extracted netlist ({made}, its ramp deck "
              "at tt rerun by `padtripsizer datasheet` to write the waveform).", ""]
    return "\n".join(lines)


def write(values_path, run_path, out, waveform_folder):
    values, units = read_values(values_path)
    run = read_run(run_path)
    rows = read_rows()
    pending = read_pending()
    table = levels(values)
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    points = ramp_waveform(waveform_folder)
    write_levels(table, run, out / "porbod-levels.csv")
    plot_levels(values, out / "porbod-levels.png", run, rows)
    plot_ramp(points, out / "porbod-ramp.png", run)
    (out / "porbod-datasheet.md").write_text(document(rows, values, units, pending, table, run))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="padtripsizer datasheet",
                                     description="Write doc/porbod-datasheet.md, its plots and "
                                                 "doc/porbod-levels.csv from the values that make signoff keeps.")
    parser.add_argument("--values", default=str(VALUES))
    parser.add_argument("--run", default=str(RUN))
    parser.add_argument("--out", default=str(DOC))
    parser.add_argument("--work", default=str(ROOT / "build" / "datasheet"))
    args = parser.parse_args(argv)
    try:
        write(args.values, args.run, args.out, args.work)
    except DatasheetError as error:
        print(f"padtripsizer datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
