import argparse
from pathlib import Path

import numpy as np

from . import size

SEED = 1
COUNT = 20

# levels are drawn in 10 mV units over the range that the sizer serves
UNIT = 0.01
LEAST_STEP = 0.05

TEMPLATE = """# written by {command}
[corner]
process = "tt"
temp = 50
vref = 1.0
vdd = 3.3

[levels]
por_release = {por_release:.2f}
bod00 = {bod00:.2f}
bod10 = {bod10:.2f}
bod11 = {bod11:.2f}
"""


def draw(rng):
    """One set of levels in volts; a set with neighbours closer than LEAST_STEP is drawn again."""
    while True:
        levels = {name: int(rng.integers(round(low / UNIT), round(high / UNIT) + 1)) * UNIT
                  for name, (low, high) in size.RANGES.items()}
        order = list(levels.values())
        if all(high - low >= LEAST_STEP - 1e-9 for high, low in zip(order, order[1:])):
            return levels


def targets(seed=SEED, count=COUNT):
    """{file name: text} of count targets drawn from one seed."""
    rng = np.random.default_rng(seed)
    command = f"padtripsizer cases --seed {seed} --count {count}"
    width = max(2, len(str(count)))
    return {f"case{number:0{width}d}.toml": TEMPLATE.format(command=command, **draw(rng))
            for number in range(1, count + 1)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="padtripsizer cases",
                                     description="Write targets whose four levels are drawn over the range that the sizer serves.")
    parser.add_argument("--seed", type=int, default=SEED, help=f"seed of the draw (default {SEED})")
    parser.add_argument("--count", type=int, default=COUNT, help=f"number of targets (default {COUNT})")
    parser.add_argument("--out", default="tests/cases", help="folder of the targets (default tests/cases)")
    args = parser.parse_args(argv)
    if args.count < 1:
        parser.error("--count must be 1 or more")

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name, text in targets(args.seed, args.count).items():
        (out / name).write_text(text)
    print(f"padtripsizer cases: {args.count} targets in {out}")
    return 0
