"""Square-law fits of the kit's 5 V devices from ngspice operating points."""

import math
import tempfile

from . import kit, spice

DEVICES = {"nmos": kit.NMOS, "pmos": kit.PMOS}


class FitError(RuntimeError):
    pass


def square_law(kind, w, l, process="tt", temp=50, vgs=(0.9, 1.2), folder=None):
    """K' in A/V^2 and Vth in V (a magnitude for both kinds) from two diode-connected points."""
    if kind not in DEVICES:
        raise FitError(f"unknown device kind {kind!r}")
    sign = 1 if kind == "nmos" else -1
    steps = "\n".join(f"alter vg dc = {sign * value:g}\nop\nlet id_{n} = abs(i(vg))\nprint id_{n}"
                      for n, value in enumerate(vgs))
    deck = f"""square-law points of {DEVICES[kind]}
{chr(10).join(kit.model_lines(process))}
.temp {temp}
vg g 0 0
xm g g 0 0 {DEVICES[kind]} W={w:g} L={l:g} nf=1
.control
{steps}
.endc
.end
"""
    names = [f"id_{n}" for n in range(len(vgs))]
    with tempfile.TemporaryDirectory() as scratch:
        found = spice.run(deck, folder or scratch, expect=names, name=f"fit_{kind}")
    roots = [math.sqrt(found[name]) for name in names]

    # sqrt(Id) = sqrt(K' W / 2L) (Vgs - Vth) through the two points
    slope = (roots[1] - roots[0]) / (vgs[1] - vgs[0])
    if slope <= 0:
        raise FitError(f"{kind} W={w} L={l}: current does not grow with Vgs")
    vth = vgs[0] - roots[0] / slope
    k_prime = 2.0 * slope ** 2 * l / w
    return k_prime, vth
