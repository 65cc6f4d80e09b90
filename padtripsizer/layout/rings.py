"""Guard-ring check: every transistor in its own closed tap ring of the right type, tied to metal."""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from . import layers


class RingError(Exception):
    pass


@dataclass
class Finding:
    kind: str
    where: tuple
    problem: str

    def __str__(self):
        return f"{self.kind} at ({self.where[0]:.3f}, {self.where[1]:.3f}) um: {self.problem}"


def load(path, top=None):
    """{layer: merged Region} of the flattened top cell, and the database unit."""
    path = Path(path)
    if not path.is_file():
        raise RingError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as problem:
        raise RingError(f"{path}: not a readable layout ({str(problem).splitlines()[0]})")
    tops = list(layout.top_cells())
    if not tops:
        raise RingError(f"{path}: holds no cell")
    if top:
        cell = layout.cell(top)
        if cell is None:
            raise RingError(f"{path}: no cell named {top}")
    elif len(tops) == 1:
        cell = tops[0]
    else:
        raise RingError(f"{path}: {len(tops)} top cells; name one with --top")
    wanted = (layers.DIFF, layers.TAP, layers.POLY, layers.NWELL, layers.NSDM, layers.PSDM,
              layers.LICON, layers.LI, layers.MCON, layers.MET1)
    regions = {}
    for layer in wanted:
        index = layout.find_layer(*layer)
        region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
        regions[layer] = region.merged()
    return regions, layout.dbu


def transistors(regions):
    """Diffusion islands that carry a gate: [(island Region, kind or None)]."""
    diff, poly = regions[layers.DIFF], regions[layers.POLY]
    gates = diff & poly
    out = []
    for polygon in diff.each():
        island = db.Region(polygon)
        if island.interacting(gates).is_empty():
            continue
        n_type = (island - regions[layers.NSDM]).is_empty()
        p_type = (island - regions[layers.PSDM]).is_empty()
        in_well = (island - regions[layers.NWELL]).is_empty()
        if n_type and not p_type and (island & regions[layers.NWELL]).is_empty():
            kind = "nmos"
        elif p_type and not n_type and in_well:
            kind = "pmos"
        else:
            kind = None
        out.append((island, kind))
    return out


def holes(regions):
    """Every hole of every tap polygon: [(hole Region, ring Region, whether the ring reaches met1)]."""
    reached = {str(polygon) for polygon in tied(regions).each()}
    out = []
    for polygon in regions[layers.TAP].each():
        ring = db.Region(polygon)
        for index in range(polygon.holes()):
            hole = db.Region(db.Polygon(list(polygon.each_point_hole(index))))
            out.append((hole, ring, str(polygon) in reached))
    return out


def tied(regions):
    """Tap polygons that reach met1 through licon, li and mcon."""
    mcon = regions[layers.MCON].interacting(regions[layers.MET1])
    li = regions[layers.LI].interacting(mcon)
    licon = regions[layers.LICON].interacting(li)
    return regions[layers.TAP].interacting(licon)


def check(regions, dbu):
    """Findings for every transistor that fails; raises RingError when there is nothing to judge."""
    found = transistors(regions)
    if not found:
        raise RingError("no transistor (poly over diff) in the layout")
    rings = holes(regions)
    findings = []
    for island, kind in found:
        centre = island.bbox().center()
        where = (centre.x * dbu, centre.y * dbu)
        name = kind.upper() if kind else "MOS"
        if kind is None:
            findings.append(Finding(name, where, "its implant and well make it neither an NMOS nor a PMOS"))
            continue
        around = [(hole, ring, reached) for hole, ring, reached in rings if (island - hole).is_empty()]
        if not around:
            findings.append(Finding(name, where, "no closed tap ring around it"))
            continue
        hole, ring, reached = min(around, key=lambda found: found[0].area())
        others = [other for other, _ in found if other is not island and not (other & hole).is_empty()]
        if others:
            findings.append(Finding(name, where, f"its ring also holds {len(others)} other transistor(s)"))
        if kind == "nmos":
            right = (ring - regions[layers.PSDM]).is_empty() and (ring & regions[layers.NWELL]).is_empty()
            wanted = "p+ tap outside any n-well"
        else:
            right = (ring - regions[layers.NSDM]).is_empty() and (ring - regions[layers.NWELL]).is_empty()
            wanted = "n+ tap inside an n-well"
        if not right:
            findings.append(Finding(name, where, f"its ring is not {wanted}"))
        if not reached:
            findings.append(Finding(name, where, "its ring has no licon, li and mcon up to met1"))
    return found, findings


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m padtripsizer.layout.rings",
                                     description="Checks that every transistor sits in its own closed, tied tap ring.")
    parser.add_argument("gds", help="layout to check")
    parser.add_argument("--top", help="cell to check (default: the only top cell)")
    args = parser.parse_args(argv)
    try:
        regions, dbu = load(args.gds, args.top)
        found, findings = check(regions, dbu)
    except RingError as problem:
        print(f"rings: FAIL: {problem}", file=sys.stderr)
        return 2
    for finding in findings:
        print(f"rings: FAIL: {finding}")
    if findings:
        print(f"rings: {len(findings)} problem(s) among {len(found)} transistors")
        return 1
    print(f"rings: pass, {len(found)} transistors, each in its own closed and tied tap ring")
    return 0


if __name__ == "__main__":
    sys.exit(main())
