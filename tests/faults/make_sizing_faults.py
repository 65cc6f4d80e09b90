"""Writes the two planted sizing faults as patches against the committed designs/porbod/sizes.json.

Run from the project root after every change of the sizes: python tests/faults/make_sizing_faults.py
"""

import difflib
import json
from pathlib import Path

SIZES = Path("designs/porbod/sizes.json")
LABEL = "designs/porbod/sizes.json"

FAULTS = {
    "r1_doubled": (
        "R1 (both of its parts, R1A and R1B) is drawn at twice its sized length. The POR trigger\n"
        "senses VH, and VH = VGS2 + I*R1, so VH rises faster with VDD and the POR release falls\n"
        "below its 2.55 V minimum.\n",
        lambda sizes: sizes["detector"].update(r1a_l=round(2 * sizes["detector"]["r1a_l"], 2),
                                               r1b_l=round(2 * sizes["detector"]["r1b_l"], 2)),
    ),
    "code11_pullup_halved": (
        "Both devices of the base self-cascode composite of the BOD trigger are drawn at half their\n"
        "sized width, which weakens the code-11 pull-up and lowers the code-11 assert level.\n",
        lambda sizes: sizes["bod"]["composite_a"].update(
            w1=round(sizes["bod"]["composite_a"]["w1"] / 2, 2), w2=round(sizes["bod"]["composite_a"]["w2"] / 2, 2)),
    ),
}


def patch(name, text):
    what, mutate = FAULTS[name]
    sizes = json.loads(text)
    mutate(sizes)
    changed = json.dumps(sizes, indent=1) + "\n"
    diff = difflib.unified_diff(text.splitlines(True), changed.splitlines(True), f"a/{LABEL}", f"b/{LABEL}")
    header = ("This is a deliberate test bug, planted by the sign-off faults check.\n" + what +
              "Written by tests/faults/make_sizing_faults.py.\n\n")
    return header + "".join(diff)


def main():
    text = SIZES.read_text()
    for name in FAULTS:
        Path(f"tests/faults/{name}.patch").write_text(patch(name, text))


if __name__ == "__main__":
    main()
