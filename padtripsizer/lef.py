"""LEF abstract of porbod, taken from the layout that block.py draws."""

import argparse
import json
import os
import sys
from pathlib import Path

import klayout.db as db

from .circuit import PORTS
from .layout import block, layers

SIZES = Path("designs/porbod/sizes.json")
LEF = Path("views/porbod.lef")

# the kit's LEF name of each conductor, from the bottom up
METALS = {"li": "li1", "met1": "met1", "met2": "met2", "met3": "met3", "met4": "met4"}
DRAWING = {"li": layers.LI, "met1": layers.MET1, "met2": layers.MET2, "met3": layers.MET3, "met4": layers.MET4}

DIRECTIONS = {
    "VDD": ("INOUT", "POWER"),
    "VSS": ("INOUT", "GROUND"),
    "VREF": ("INPUT", "ANALOG"),
    "CODE1": ("INPUT", "SIGNAL"),
    "CODE0": ("INPUT", "SIGNAL"),
    "PD": ("INPUT", "SIGNAL"),
    "RST_N": ("OUTPUT", "SIGNAL"),
}


class LefError(Exception):
    pass


def read_sizes(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise LefError(f"{path}: no such sizes file") from None
    except OSError as problem:
        raise LefError(f"{path}: cannot be read ({problem.strerror})") from None
    try:
        sizes = json.loads(text)
    except json.JSONDecodeError as problem:
        raise LefError(f"{path}: not JSON ({problem.msg} at line {problem.lineno})") from None
    if not isinstance(sizes, dict):
        raise LefError(f"{path}: holds no sizes, only a JSON {type(sizes).__name__}")
    return sizes


def layout_of(sizes, source):
    """The layout of sizes; every fault of the sizes is a LefError that names source."""
    try:
        layout, cell, _ = block.drawn(sizes)
    except KeyError as missing:
        raise LefError(f"{source}: lacks the size {missing}") from None
    except (TypeError, AttributeError) as problem:
        raise LefError(f"{source}: a section or size has the wrong type ({problem})") from None
    except (ValueError, block.LayoutError) as problem:
        raise LefError(f"{source}: cannot be drawn ({problem})") from None
    return layout, cell


def labels(layout, cell):
    """{port: [(conductor, point)]} of every label on a conductor."""
    found = {}
    for conductor, layer in layers.LABEL.items():
        index = layout.find_layer(*layer)
        if index is None:
            continue
        shapes = cell.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_text():
                point = shapes.trans() * shape.text.trans.disp
                found.setdefault(shape.text.string, []).append((conductor, point))
            shapes.next()
    return found


def metal(layout, cell, conductor):
    index = layout.find_layer(*DRAWING[conductor])
    return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index)).merged()


def pieces(region):
    """Rectangles, or polygons where a shape is not Manhattan, in a fixed order."""
    out = []
    for polygon in region.decompose_convex_to_region(db.Polygon.PO_any).each():
        if polygon.is_box():
            box = polygon.bbox()
            out.append(("RECT", (box.left, box.bottom, box.right, box.top)))
        else:
            out.append(("POLYGON", tuple(value for point in polygon.each_point_hull() for value in (point.x, point.y))))
    return sorted(out, key=lambda piece: (piece[1][1], piece[1][0], piece[1][2:], piece[0]))


def shapes_of_ports(layout, cell):
    """{port: {conductor: Region}}: the whole shape of metal under each label of a port."""
    texts = labels(layout, cell)
    conductors = {conductor: metal(layout, cell, conductor) for conductor in METALS}
    out, owner = {}, {}
    for port in PORTS:
        if port not in texts:
            raise LefError(f"{block.TOP}: the port {port} has no label on {', '.join(METALS.values())}")
        out[port] = {}
        for conductor, point in texts[port]:
            under = [polygon for polygon in conductors[conductor].each() if polygon.inside(point)]
            if not under:
                raise LefError(f"{block.TOP}: the label {port} at ({point.x / 1000:.3f}, {point.y / 1000:.3f}) um lies on no {METALS[conductor]}")
            for polygon in under:
                key = (conductor, str(polygon))
                if owner.setdefault(key, port) != port:
                    raise LefError(f"{block.TOP}: {owner[key]} and {port} are labelled on one {METALS[conductor]} shape")
                out[port].setdefault(conductor, db.Region()).insert(polygon)
    return out, conductors


def number(value):
    return f"{value / 1000:.3f}"


def geometry(conductor, region, indent):
    lines = [f"{indent}LAYER {METALS[conductor]} ;"]
    for kind, values in pieces(region):
        lines.append(f"{indent}  {kind} {' '.join(number(value) for value in values)} ;")
    return lines


def abstract(layout, cell, source):
    """LEF text of the drawn cell; source is the sizes file named in its first line."""
    box = cell.bbox()
    if box.empty():
        raise LefError(f"{block.TOP}: the drawn cell is empty")
    ports, conductors = shapes_of_ports(layout, cell)
    lines = [
        f"# generated by padtripsizer views from {source}",
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {block.TOP}",
        "  CLASS BLOCK ;",
        f"  FOREIGN {block.TOP} ;",
        f"  ORIGIN {number(-box.left)} {number(-box.bottom)} ;",
        f"  SIZE {number(box.width())} BY {number(box.height())} ;",
    ]

    # pins
    taken = {conductor: db.Region() for conductor in METALS}
    for port in PORTS:
        direction, use = DIRECTIONS[port]
        lines += [f"  PIN {port}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT"]
        for conductor in METALS:
            if conductor in ports[port]:
                lines += geometry(conductor, ports[port][conductor], "      ")
                taken[conductor] += ports[port][conductor]
        lines += ["    END", f"  END {port}"]

    # obstructions
    lines.append("  OBS")
    for conductor in METALS:
        rest = conductors[conductor] - taken[conductor]
        if not rest.is_empty():
            lines += geometry(conductor, rest, "    ")
    lines += ["  END", f"END {block.TOP}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def shown(path):
    """path as the project names it: from the working folder where it lies below it."""
    path = Path(path)
    try:
        return path.resolve().relative_to(Path.cwd().resolve()).as_posix()
    except ValueError:
        return path.as_posix()


def lef_text(sizes, source=SIZES):
    layout, cell = layout_of(sizes, source)
    return abstract(layout, cell, Path(source).as_posix())


def write(sizes_path, out_path):
    """Writes the LEF of the sizes at sizes_path to out_path; returns its text."""
    source = shown(sizes_path)
    text = lef_text(read_sizes(sizes_path), source)

    # a new file takes the old one's place only once it is whole
    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    partial = out_path.with_name(f".{out_path.name}.partial")
    try:
        partial.write_text(text)
        os.replace(partial, out_path)
    except BaseException:
        partial.unlink(missing_ok=True)
        raise
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m padtripsizer.lef", description="Writes the LEF abstract of porbod.")
    parser.add_argument("sizes", nargs="?", default=str(SIZES), help="sizes to draw (default: %(default)s)")
    parser.add_argument("lef", nargs="?", default=str(LEF), help="LEF to write (default: %(default)s)")
    args = parser.parse_args(argv)
    try:
        text = write(args.sizes, args.lef)
    except (OSError, LefError) as problem:
        print(f"lef: {problem}", file=sys.stderr)
        return 1
    obstructions = sum(1 for line in text.split("  OBS\n", 1)[1].splitlines() if line.lstrip().startswith(("RECT", "POLYGON")))
    print(f"{args.lef}: {len(PORTS)} pins, {obstructions} obstructions")
    return 0


if __name__ == "__main__":
    sys.exit(main())
