"""Figures of two `signoff sim` runs of the same benches compared point by point.

    python benches/porbod/equivalence.py BEFORE AFTER [--points POINT ...] [--out FILE]

BEFORE and AFTER are --out folders of `signoff sim signoff/porbod.toml BENCH`, or folders that
hold one such folder for each bench, as `make ci-cost` leaves them. Every figure
that a row reads is compared at every point, in the order the bench printed it."""

import argparse
import re
import sys
from pathlib import Path

# figure kinds and their tolerances: volts, relative, microseconds, volts per volt
LEVEL, CURRENT, DELAY, RATIO = "level", "current", "delay", "ratio"
TOLERANCES = {LEVEL: 0.002, CURRENT: 0.01, DELAY: 0.5, RATIO: 0.001}

FIGURES = {
    "ramp": {**{name: LEVEL for name in ("por_fast", "por_slow", "por_fall", "bod00_fast", "bod00_slow", "bod10_fast",
                                         "bod10_slow", "bod11_fast", "bod11_slow", "step10_fast", "step10_slow",
                                         "step11_fast", "step11_slow")},
             "delay00": DELAY, "delay10": DELAY, "delay11": DELAY},
    "pd": {"ipd": CURRENT, "pd_hold": RATIO, "por_pd": LEVEL, "blanking": DELAY, "collapse": LEVEL},
    "iq": {"iq00": CURRENT, "iq10": CURRENT, "iq11": CURRENT},
    "slow": {"first_release": LEVEL},
}

_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")


class EquivalenceError(RuntimeError):
    pass


def printed(log, names):
    """{name: [values in printed order]} of the named figures in one run log."""
    try:
        text = Path(log).read_text()
    except OSError as error:
        raise EquivalenceError(f"{log}: {error.strerror}") from None
    found = {name: [] for name in names}
    for line in text.splitlines():
        match = _LINE.match(line)
        if match and match.group(1).lower() in found:
            try:
                found[match.group(1).lower()].append(float(match.group(2)))
            except ValueError:
                raise EquivalenceError(f"{log}: {match.group(1)} = {match.group(2)} is not a number") from None
    return found


def bench_folder(folder, bench):
    """The runs of a bench under a --out folder of signoff sim, or of make ci-cost (one per bench)."""
    for where in (Path(folder) / "spec" / bench, Path(folder) / bench / "spec" / bench):
        if where.is_dir():
            return where
    return None


def points(folder, bench):
    where = bench_folder(folder, bench)
    if where is None:
        raise EquivalenceError(f"{folder}: no runs of bench {bench}")
    found = {path.name: path / "run.log" for path in where.iterdir() if path.is_dir()}
    if not found:
        raise EquivalenceError(f"{where}: no run folders")
    return found


def difference(kind, before, after):
    """The difference that the tolerance of kind applies to: relative for a current."""
    if kind == CURRENT:
        return (after - before) / abs(before) if before else (0.0 if after == before else float("inf"))
    return after - before


def compare(before, after, benches):
    """Rows (bench, figure, kind, point, index, before, after, difference) of every compared value,
    and the list of faults: points, figures or values that one side lacks."""
    rows, faults = [], []
    for bench in benches:
        figures = FIGURES[bench]
        old, new = points(before, bench), points(after, bench)
        for point in sorted(set(old) - set(new)):
            faults.append(f"{bench} {point}: only in {before}")
        for point in sorted(set(new) - set(old)):
            faults.append(f"{bench} {point}: only in {after}")
        for point in sorted(set(old) & set(new)):
            values = printed(old[point], figures), printed(new[point], figures)
            count = len(rows)
            for name, kind in figures.items():
                first, second = values[0][name], values[1][name]
                if len(first) != len(second):
                    faults.append(f"{bench} {point}: {name} printed {len(first)} times before and {len(second)} after")
                    continue
                for index, (a, b) in enumerate(zip(first, second)):
                    rows.append((bench, name, kind, point, index, a, b, difference(kind, a, b)))
            if len(rows) == count:
                faults.append(f"{bench} {point}: no figure of the bench printed on either side")
    return rows, faults


def outside(row):
    return abs(row[7]) > TOLERANCES[row[2]] + 1e-12


def show(kind, value):
    if kind == CURRENT:
        return f"{value * 100:+.3f} %"
    if kind == DELAY:
        return f"{value:+.3f} us"
    if kind == RATIO:
        return f"{value:+.5f}"
    return f"{value * 1e3:+.2f} mV"


def report(rows, faults, chosen=(), command=None):
    lines = []
    if command:
        lines += ["# Figures of the shortened benches against the previous ones", "",
                  f"Written by `{command}`. Each figure that a row reads is compared at every point, in the order "
                  f"its bench printed it. The tolerances are {TOLERANCES[LEVEL] * 1e3:g} mV for a level, "
                  f"{TOLERANCES[CURRENT] * 100:g} % for a current, {TOLERANCES[DELAY]:g} us for a delay and "
                  f"{TOLERANCES[RATIO]:g} for the ratio pd_hold.", ""]
    lines += ["| Bench | Figure | Values | Largest change | At | Outside |", "|---|---|---|---|---|---|"]
    keys = []
    for row in rows:
        if row[:2] not in keys:
            keys.append(row[:2])
    for bench, name in keys:
        mine = [row for row in rows if row[:2] == (bench, name)]
        worst = max(mine, key=lambda row: abs(row[7]))
        count = sum(outside(row) for row in mine)
        where = worst[3] if worst[7] else "every value the same"
        lines.append(f"| {bench} | {name} | {len(mine)} | {show(worst[2], worst[7])} | {where} | {count} |")
    if chosen:
        lines += ["", "| Point | Figure | Before | After | Change |", "|---|---|---|---|---|"]
        for row in rows:
            if row[3] in chosen:
                label = row[1] if row[4] == 0 else f"{row[1]} ({row[4] + 1})"
                lines.append(f"| {row[0]} {row[3]} | {label} | {row[5]:.6g} | {row[6]:.6g} | {show(row[2], row[7])} |")
    if faults:
        lines += ["", "Not compared:", ""] + [f"- {fault}" for fault in faults]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare the figures of two signoff sim runs point by point.")
    parser.add_argument("before", help="--out folder of the run of the old decks")
    parser.add_argument("after", help="--out folder of the run of the new decks")
    parser.add_argument("--bench", action="append", choices=sorted(FIGURES), help="bench to compare (default: every bench in both)")
    parser.add_argument("--points", nargs="*", default=(), help="points whose every value is listed")
    parser.add_argument("--out", help="markdown file for the tables (default: standard output)")
    args = parser.parse_args(argv)
    benches = args.bench or [bench for bench in FIGURES if bench_folder(args.before, bench)]
    try:
        if not benches:
            raise EquivalenceError(f"{args.before}: no runs of any of the benches {', '.join(FIGURES)}")
        rows, faults = compare(args.before, args.after, benches)
        missing = [point for point in args.points if point not in {row[3] for row in rows}]
        if missing:
            raise EquivalenceError(f"no compared values at {', '.join(missing)}")
    except EquivalenceError as error:
        print(f"equivalence: {error}", file=sys.stderr)
        return 2
    command = None
    if args.out:
        words = ["python benches/porbod/equivalence.py", args.before, args.after]
        words += [f"--bench {bench}" for bench in args.bench or []]
        words += ["--points", *args.points] if args.points else []
        command = " ".join(words + ["--out", args.out])
    text = report(rows, faults, args.points, command)
    if args.out:
        Path(args.out).write_text(text)
    else:
        print(text, end="")
    broken = sum(outside(row) for row in rows)
    if broken or faults:
        print(f"equivalence: {broken} values outside their tolerance, {len(faults)} not compared", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
