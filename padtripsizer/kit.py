import os
import re
from pathlib import Path

KIT = "sky130A"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVE_CORNERS = ("typ", "low", "high")

NMOS = "sky130_fd_pr__nfet_g5v0d10v5"
PMOS = "sky130_fd_pr__pfet_g5v0d10v5"
CAPACITOR = "sky130_fd_pr__cap_mim_m3_1"
RESISTOR = "sky130_fd_pr__res_xhigh_po"
RESISTOR_WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)

LIBRARY = "libs.tech/combined/sky130.lib.spice"
XSCHEMRC = "libs.tech/xschem/xschemrc"

_PARAMETER_FILE = {"typ": "nom", "low": "low", "high": "high"}
_RESCAP_FILE = {"typ": "typical", "low": "low", "high": "high"}


class KitError(RuntimeError):
    pass


def resistor(width):
    for listed in RESISTOR_WIDTHS:
        if abs(width - listed) < 1e-6:
            return f"{RESISTOR}_{listed:.2f}".replace(".", "p")
    raise KitError(f"no {RESISTOR} model for width {width} um, the kit has {RESISTOR_WIDTHS}")


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set; it must name the folder that holds sky130A")
    if not Path(root).is_dir():
        raise KitError(f"PDK_ROOT={root} is not a folder")
    return Path(root)


def path(relative, kit=KIT):
    folder = pdk_root() / kit
    if not folder.is_dir():
        raise KitError(f"kit {kit} is not installed under {folder.parent}")
    full = folder / relative
    if not full.exists():
        raise KitError(f"{full} is missing from kit {kit}")
    return full


def library(kit=KIT):
    return path(LIBRARY, kit)


def xschemrc(kit=KIT):
    return path(XSCHEMRC, kit)


def section(name, kit=KIT):
    lines = library(kit).read_text().splitlines()
    start = end = None
    for number, line in enumerate(lines):
        words = line.split()
        if words[:2] == [".lib", name]:
            start = number
        elif start is not None and words[:2] == [".endl", name]:
            end = number
            break
    if start is None or end is None:
        raise KitError(f"section {name} not found in {library(kit)}")
    return lines[start + 1:end]


def model_lines(process, res="typ", cap="typ", mismatch=False, kit=KIT):
    if process not in PROCESSES:
        raise KitError(f"unknown process {process!r}, expected one of {', '.join(PROCESSES)}")
    for label, corner in (("res", res), ("cap", cap)):
        if corner not in PASSIVE_CORNERS:
            raise KitError(f"unknown {label} corner {corner!r}, expected one of {', '.join(PASSIVE_CORNERS)}")

    name = process + ("_mm" if mismatch else "")
    base = library(kit).parent

    # the kit only pairs passive corners with typical transistors, so take the
    # process section and swap in the passive parameter files
    swaps = {
        "continuous/parameters_res_nom.spice": f"continuous/parameters_res_{_PARAMETER_FILE[res]}.spice",
        "continuous/parameters_cap_nom.spice": f"continuous/parameters_cap_{_PARAMETER_FILE[cap]}.spice",
    }

    # the discrete rescap tables exist only as typical or as a low/high pair; a
    # mixed pair keeps the typical table, which only the legacy models read
    rescap = f"res_{_RESCAP_FILE[res]}__cap_{_RESCAP_FILE[cap]}"
    if (base / "rescap" / f"{rescap}.spice").exists():
        for suffix in (".spice", "__lin.spice"):
            swaps[f"rescap/res_typical__cap_typical{suffix}"] = f"rescap/{rescap}{suffix}"

    lines = []
    for line in section(name, kit):
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        match = re.fullmatch(r"\.include\s+\"?([^\"\s]+)\"?", text, flags=re.IGNORECASE)
        if match:
            relative = swaps.get(match.group(1), match.group(1))
            full = base / relative
            if not full.exists():
                raise KitError(f"{full} is missing from kit {kit}")
            lines.append(f'.include "{full}"')
        else:
            lines.append(text)
    return lines
