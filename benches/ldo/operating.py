import math
import re
from pathlib import Path

from padtripsizer import spice

REFERENCE = 1.0
WINDOW = 0.05
FEEDBACK = "xdut.fb"
NODES = "nodes.txt"

LINE = re.compile(r"^\s*\.ic\s+v\(\s*([^()\s]+)\s*\)\s*=\s*(\S+)\s*$", re.IGNORECASE)


class OperatingError(RuntimeError):
    pass


def ramp_deck(header, netlist, vdd, iload, cload):
    return f"""* ldo operating point, reached in time as the dc bench does
.include "{header}"
.include "{netlist}"
vsupply vin 0 pwl(0 0 50u {vdd})
vref vref 0 {REFERENCE}
xdut vin 0 vref vout ldo
iload vout 0 pwl(0 0 60u 0 80u {iload})
cload vout 0 {cload}

.control
set noaskquit
tran 0.1u 200u
wrnodev {NODES}
.endc

.end
"""


def read_nodes(path):
    path = Path(path)
    if not path.is_file():
        raise OperatingError(f"the ramp wrote no node voltages ({path} is missing)")
    nodes = {}
    for line in path.read_text(errors="replace").splitlines():
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        match = LINE.match(line)
        if not match:
            raise OperatingError(f"{path}: cannot read the line {line.strip()!r}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise OperatingError(f"{path}: {match.group(1)} = {match.group(2)} is not a number") from None
        if not math.isfinite(value):
            raise OperatingError(f"{path}: {match.group(1)} = {match.group(2)} is not finite")
        nodes[match.group(1).lower()] = value
    missing = [name for name in ("vin", "vout", FEEDBACK) if name not in nodes]
    if missing:
        raise OperatingError(f"{path} holds no voltage of {', '.join(missing)}")
    return nodes


def check(vin, vout, fb, where):
    """Raise unless VOUT lies inside 0 to VIN and fb within WINDOW of the reference."""
    if not 0 < vout < vin:
        raise OperatingError(f"{where}: VOUT = {vout:.4g} V lies outside 0 to VIN = {vin:.4g} V, "
                             "a false operating point")
    if abs(fb - REFERENCE) > WINDOW:
        raise OperatingError(f"{where}: fb = {fb:.4g} V lies more than {WINDOW * 1e3:.0f} mV from "
                             f"VREF = {REFERENCE:g} V, so the loop does not regulate")


def settle(header, netlist, folder, vdd, iload, cload, seed=1):
    """Node voltages at the end of a ramp of the supply and the load, checked."""
    folder = Path(folder)
    target = folder / NODES
    if target.exists():
        target.unlink()
    spice.run(ramp_deck(header, netlist, vdd, iload, cload), folder, name="ramp", seed=seed)
    nodes = read_nodes(target)
    check(nodes["vin"], nodes["vout"], nodes[FEEDBACK], "ramp")
    return nodes


def nodeset(nodes, rename=None):
    """.nodeset lines for every node; rename maps a node to the nodes that take its voltage."""
    rename = rename or {}
    lines = []
    for name, value in nodes.items():
        for target in rename.get(name, [name]):
            lines.append(f".nodeset v({target})={value:.9g}")
    return "\n".join(lines)
