"""Hand-over views of porbod: the LEF abstract and the behavioural Verilog model."""

import argparse
import sys
from pathlib import Path

from padtripsizer import lef, model

SIZES = "designs/porbod/sizes.json"
LEVELS = "doc/porbod-levels.csv"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="padtripsizer views",
                                     description="Write porbod.lef from the layout of the sizes and porbod.v "
                                                 "from the levels table.")
    parser.add_argument("--sizes", default=SIZES)
    parser.add_argument("--levels", default=LEVELS)
    parser.add_argument("--out", default="views")
    args = parser.parse_args(argv)
    out = Path(args.out)

    # both inputs are read before anything is written
    try:
        levels = model.read_levels(args.levels)
        text = lef.lef_text(lef.read_sizes(args.sizes), lef.shown(args.sizes))
    except (lef.LefError, model.ModelError) as error:
        print(f"padtripsizer views: {error}", file=sys.stderr)
        return 1

    out.mkdir(parents=True, exist_ok=True)
    (out / "porbod.lef").write_text(text)
    (out / "porbod.v").write_text(model.verilog_text(levels, model.project_path(args.levels)))
    print(f"padtripsizer views: {out / 'porbod.lef'} and {out / 'porbod.v'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
