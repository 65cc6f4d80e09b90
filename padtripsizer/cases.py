import argparse
from pathlib import Path

import numpy as np

SEED = 1
COUNT = 20

# windows of the drawn levels, in 10 mV units, and the least step between neighbours
WINDOWS = {"por_release": (265, 285), "bod00": (230, 250), "bod10": (205, 225), "bod11": (180, 200)}
LEAST_STEP = 10
DETECTOR_UA = (35, 60)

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

[budget]
detector_ua = {detector_ua:.1f}
headroom = 0.1
supply_ua = 15.0

[timing]
ct_w = 22.0
ct_l = 22.0
ramp_v_per_ms = 2.3
"""


def draw(rng):
    """One set of levels in volts; a set with neighbours closer than LEAST_STEP is drawn again."""
    while True:
        steps = {name: int(rng.integers(low, high + 1)) for name, (low, high) in WINDOWS.items()}
        order = list(steps.values())
        if all(high - low >= LEAST_STEP for high, low in zip(order, order[1:])):
            levels = {name: step / 100 for name, step in steps.items()}
            levels["detector_ua"] = int(rng.integers(DETECTOR_UA[0], DETECTOR_UA[1] + 1)) / 10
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
                                     description="Write targets with levels drawn inside the specification's windows.")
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
