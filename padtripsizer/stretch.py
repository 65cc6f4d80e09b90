"""Stands in for signoff's spec check on a block whose rows are all stretch rows: every row must have
one value at each corner and each point of its `at` table in the values that signoff run left."""

import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


class StretchError(Exception):
    pass


def rows_and_corners(config):
    """The [[spec]] rows and the corner names of a configuration and the files it includes."""
    rows, corners = [], []

    def load(path):
        try:
            data = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise StretchError(f"{path}: {error}") from None
        included = data.get("include", [])
        for name in [included] if isinstance(included, str) else included:
            load(ROOT / name)
        rows.extend(data.get("spec", []))
        corners.extend(corner["name"] for corner in data.get("corner", []))

    load(Path(config))
    if not rows or not corners:
        raise StretchError(f"{config}: no rows or no corners")
    return rows, corners


def points(row, corners):
    """How many values the row takes: its corners times every combination of its `at` lists."""
    count = len(row.get("corners", corners))
    for values in row.get("at", {}).values():
        count *= len(values) if isinstance(values, list) else 1
    return count * row.get("samples", 1)


def counted(values_path):
    path = Path(values_path)
    if not path.is_file():
        raise StretchError(f"{path}: no values; signoff run left none")
    found = {}
    with path.open(newline="") as stream:
        reader = csv.reader(stream)
        if next(reader, None) != ["row", "where", "value", "unit", "netlist"]:
            raise StretchError(f"{path}: not a values table of signoff")
        for number, line in enumerate(reader, start=2):
            try:
                row, _, value, _, _ = line
                if not math.isfinite(float(value)):
                    raise ValueError
            except ValueError:
                raise StretchError(f"{path}, line {number}: unreadable {line}") from None
            found[row] = found.get(row, 0) + 1
    return found


def check(config, values_path):
    """Lines of the rows that lack values; empty when every stretch row is measured everywhere."""
    rows, corners = rows_and_corners(config)
    found = counted(values_path)
    missing = []
    for row in rows:
        if not row.get("stretch"):
            continue
        expected, got = points(row, corners), found.get(row["name"], 0)
        if got < expected:
            missing.append(f"{row['name']}: {got} of {expected} values")
    return missing


def main(argv=None):
    parser = argparse.ArgumentParser(prog="padtripsizer stretch",
                                     description="Fail unless every stretch row of a configuration has a value "
                                                 "at each of its points in signoff's values table.")
    parser.add_argument("config")
    parser.add_argument("values")
    args = parser.parse_args(argv)
    try:
        missing = check(args.config, args.values)
    except StretchError as error:
        print(f"padtripsizer stretch: {error}", file=sys.stderr)
        return 1
    for line in missing:
        print(f"padtripsizer stretch: {line}", file=sys.stderr)
    if missing:
        return 1
    print(f"padtripsizer stretch: every stretch row of {args.config} has a value at each of its points")
    return 0


if __name__ == "__main__":
    sys.exit(main())
