"""Floorplan and routing of porbod from its device list."""

import argparse
import functools
import json
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from .. import circuit
from . import layers
from . import primitives as prim
from .primitives import WALL, TAP_SPACE, GATE_HEAD, NWELL_OVER_TAP, HVI_OVER_DIFF, HV_WELL_SPACE

TOP = "porbod"
RAILS = {"nmos": "VSS", "pmos": "VDD"}
TRACK_PITCH = 400
TRACK_WIDTH = 260
TRACK_END = 250
TRACK_GAP = 200
CHANNEL_EDGE = 330
CHANNEL_MIN = 760
M2_KEEP = 420
RES_GAP = 1000
WELL_GAP = HV_WELL_SPACE + 2 * NWELL_OVER_TAP
TALLEST = 60000
NEAR_CLEAR = 420
MOST_HEIGHTS = 24
NEAR_MARGIN = 170


class LayoutError(Exception):
    pass


# the parts

@dataclass
class Parts:
    mos: list          # prim.Mos of the shared rings, schematic order
    own: list          # prim.Mos that sit in a well of their own
    resistors: list    # prim.Serpentine
    caps: list         # prim.Mim


def parts(sizes):
    mos, own, resistors, caps = [], [], [], []
    for device in circuit.devices(sizes):
        if device.kind in ("nmos", "pmos"):
            body = device.nets["b"]
            w, l = prim.nm(device.w), prim.nm(device.l)
            if w < 420 or l < 500:
                raise LayoutError(f"{device.name}: W {device.w} um and L {device.l} um are below the 5 V devices' minimum")
            if device.well == "own":
                if device.kind != "pmos":
                    raise LayoutError(f"{device.name}: only a PMOS can have a well of its own")
                own.append(prim.Mos(device.name, device.kind, w, l, device.nets, body, False, gate_end=device.gate_end))
            elif body != RAILS[device.kind]:
                raise LayoutError(f"{device.name}: body on {body}, but the shared rings are on {RAILS[device.kind]}")
            else:
                mos.append(prim.Mos(device.name, device.kind, w, l, device.nets, body, True, gate_end=device.gate_end))
        elif device.kind == "res":
            if round(device.w, 2) not in circuit.RESISTOR_WIDTHS:
                raise LayoutError(f"{device.name}: width {device.w} um is not a kit width this layout draws")
            if device.nets["b"] != "VSS":
                raise LayoutError(f"{device.name}: the substrate under a resistor is VSS, not {device.nets['b']}")
            resistors.append(prim.Serpentine(device.name, prim.nm(device.w), prim.nm(device.l), device.nets))
        elif device.kind == "cap":
            caps.append(prim.Mim(device.name, prim.nm(device.w), prim.nm(device.l), device.nets))
    if len(caps) > 1:
        raise LayoutError("the floorplan holds one MiM capacitor")
    return Parts(mos, own, resistors, caps)


# the floorplan

ROWS = ("p0", "n0", "n1", "p1")
BAND = {"p0": 0, "n0": 0, "n1": 1, "p1": 1}
KIND = {"p0": "pmos", "n0": "nmos", "n1": "nmos", "p1": "pmos"}
# rows below their channel are drawn upside down, so that every device faces its channel
FLIP = {"p0": False, "n0": True, "n1": False, "p1": True}


@dataclass
class Pin:
    x: int
    net: str
    kind: str              # li (from an NMOS row), m2 (from a PMOS row), cross, stack
    start: object = None   # what the stub starts from, resolved once heights are known


@dataclass
class Row:
    name: str
    hole: int
    devices: list = field(default_factory=list)
    xs: list = field(default_factory=list)        # left edge of each hole
    own: list = field(default_factory=list)       # (Mos, ladder left edge)
    start: int = 0                                # left outer edge of the shared ladder
    first: int = 0                                # left edge of the first hole
    end: int = 0                                  # right outer edge

    @property
    def kind(self):
        return KIND[self.name]

    @property
    def band(self):
        return BAND[self.name]

    @property
    def wall(self):
        return WALL[self.kind]

    def junctions(self):
        """Centres of the walls beside the holes of the shared ladder."""
        if not self.devices:
            return []
        out = [self.first - self.wall // 2]
        for device, x in zip(self.devices, self.xs):
            out.append(x + device.width + self.wall // 2)
        return out


@dataclass
class Choice:
    holes: dict          # row -> hole height
    members: dict        # row -> [index into parts.mos]
    owners: dict         # row -> [index into parts.own]
    block: str           # "", "n0", "n1" or "both"


@dataclass
class Plan:
    parts: Parts
    choice: Choice
    rows: dict
    block: tuple = (0, 0)                          # (left, width) of the resistor hole
    res_side: dict = field(default_factory=dict)   # resistor name -> band of the channel its heads face
    res_x: dict = field(default_factory=dict)      # resistor name -> left of its poly
    pins: dict = field(default_factory=dict)       # band -> [Pin]
    crossings: dict = field(default_factory=dict)  # net -> x
    tracks: dict = field(default_factory=dict)     # band -> {net: (index, left, right)}
    heights: dict = field(default_factory=dict)    # band -> channel height
    island: tuple = None                           # (band, x) of the top plate's via column
    tab_x: int = 0
    y: dict = field(default_factory=dict)


def own_width(device):
    return 2 * WALL["pmos"] + device.width + WELL_GAP


def block_width(parts, height):
    """Width of a resistor hole of height, or None if a resistor can't be folded into it."""
    if not parts.resistors:
        return 0
    room = height - 2 * prim.RES_TO_TAP
    total = 2 * prim.RES_TO_TAP - RES_GAP
    for resistor in parts.resistors:
        if not resistor.fit(room):
            return None
        total += resistor.width + RES_GAP
    return total


def block_height(choice):
    wn = WALL["nmos"]
    if choice.block == "both":
        return choice.holes["n0"] + wn + choice.holes["n1"]
    return choice.holes[choice.block] if choice.block else 0


def hole_heights(parts, kind):
    """Hole heights worth trying: those at which some transistor just fits in some shape."""
    devices = [device for device in parts.mos + parts.own if device.kind == kind]
    if not devices:
        return []
    space = TAP_SPACE[kind]
    found = set()
    for device in devices:
        for count in range(1, min(6, max(1, device.w // prim.MIN_W)) + 1):
            found.add(space + GATE_HEAD + prim.up(-(-device.w // count)))
        found.add(device.l + 2 * prim.SD_END + 2 * space)
    least = max(device_needs(device) for device in devices)
    if kind == "nmos":
        # heights at which the resistors fold into fewer legs, in one row or across both
        for resistor in parts.resistors:
            for legs in (2, 4, 6, 8, 12, 16, 24):
                leg = resistor.leg_for(legs)
                if leg >= 3 * resistor.w:
                    block = leg + prim.RES_HEAD + 2 * prim.RES_TO_TAP
                    found.add(block)
                    found.add(max(least, prim.up(-(-(block - WALL["nmos"]) // 2))))
    found = sorted(height for height in found if least <= height <= TALLEST) or [least]
    # heights within a few percent of each other hold about the same; the tallest of each group stands for it
    slack = 0.03
    while True:
        groups = []
        for height in found:
            if groups and height <= groups[-1][0] * (1 + slack) + 100:
                groups[-1].append(height)
            else:
                groups.append([height])
        if len(groups) <= MOST_HEIGHTS:
            return [group[-1] for group in groups]
        slack *= 1.5


def device_needs(device):
    """The least hole height that takes the device in some shape."""
    upright = device.space + GATE_HEAD + prim.up(-(-device.w // max(1, device.w // prim.MIN_W)))
    return min(upright, device.l + 2 * prim.SD_END + 2 * device.space)


def split(items, fixed):
    """Share items [(key, width in row 0, width in row 1)] between two rows; None if one fits neither.

    Each item starts in the row where it is narrower; then single moves and pair swaps run while they
    shorten the longer row.
    """
    sums = list(fixed)
    where, widths = {}, {}
    for key, first, second in items:
        if first is None and second is None:
            return None
        widths[key] = (first, second)
        row = 0 if second is None or (first is not None and first <= second) else 1
        where[key] = row
        sums[row] += widths[key][row]

    keys = list(where)
    improved = True
    while improved:
        improved = False
        for key in keys:
            row = where[key]
            if widths[key][1 - row] is None:
                continue
            trial = list(sums)
            trial[row] -= widths[key][row]
            trial[1 - row] += widths[key][1 - row]
            if (max(trial), min(trial)) < (max(sums), min(sums)):
                sums, where[key], improved = trial, 1 - row, True
        if improved:
            continue
        # swaps: one item out of the longer row for one from the shorter row
        long_row = 0 if sums[0] >= sums[1] else 1
        best = (max(sums), min(sums))
        found = None
        out = [key for key in keys if where[key] == long_row and widths[key][1 - long_row] is not None]
        back = [key for key in keys if where[key] != long_row and widths[key][long_row] is not None]
        for key in out:
            leave = widths[key][long_row]
            arrive = widths[key][1 - long_row]
            for partner in back:
                first = sums[long_row] - leave + widths[partner][long_row]
                second = sums[1 - long_row] + arrive - widths[partner][1 - long_row]
                score = (max(first, second), min(first, second))
                if score < best:
                    best, found = score, (key, partner, first, second)
        if found:
            key, partner, first, second = found
            where[key], where[partner] = 1 - long_row, long_row
            sums[long_row], sums[1 - long_row] = first, second
            improved = True
    return sums, where


def side_options(parts, kind):
    """Every (width, height, holes, rows of each device, owners, block) worth trying for one kind."""
    wall = WALL[kind]
    names = ("n0", "n1") if kind == "nmos" else ("p0", "p1")
    heights = hole_heights(parts, kind)
    indices = [index for index, device in enumerate(parts.mos) if device.kind == kind]
    owners = list(range(len(parts.own))) if kind == "pmos" else []
    out = []
    cache = {}

    def width_of(device, height, extra=0):
        key = (id(device), height)
        if key not in cache:
            cache[key] = device.fit(height)
        found = cache[key]
        return None if found is None else found + wall + extra

    for first in heights:
        for second in heights:
            if second < first:
                continue
            holes = dict(zip(names, (first, second)))
            blocks = ["n0", "n1", "both"] if kind == "nmos" and parts.resistors else [""]
            for block in blocks:
                fixed = [wall, wall]
                if block:
                    choice = Choice(holes, {}, {}, block)
                    width = block_width(parts, block_height(choice))
                    if width is None:
                        continue
                    for row, name in enumerate(names):
                        if block in (name, "both"):
                            fixed[row] += width + wall
                items = [(("mos", index), width_of(parts.mos[index], first), width_of(parts.mos[index], second)) for index in indices]
                # a well of its own takes its ring and the gap to the next well besides the hole
                extra = WALL["pmos"] + WELL_GAP
                for index in owners:
                    device = parts.own[index]
                    items.append((("own", index), width_of(device, first, extra), width_of(device, second, extra)))
                found = split(items, fixed)
                if found is None:
                    continue
                sums, where = found
                members = {name: [index for index in indices if where[("mos", index)] == row] for row, name in enumerate(names)}
                owned = {name: [index for index in owners if where[("own", index)] == row] for row, name in enumerate(names)}
                height = first + second + (3 * wall if kind == "nmos" else 4 * wall)
                out.append((max(sums), height, holes, members, owned, block))
    return pareto(out)


def pareto(options):
    options.sort(key=lambda option: (option[0], option[1]))
    out, best_height = [], None
    for option in options:
        if best_height is None or option[1] < best_height:
            out.append(option)
            best_height = option[1]
    return out


def order(parts, rounds=24):
    """A rank for each transistor that keeps those sharing signals close, starting from the schematic's order.

    Each round moves every transistor halfway to the mean place of its nets (supplies aside) and ranks again.
    """
    count = len(parts.mos)
    place = list(range(count))
    nets = {}
    for index, device in enumerate(parts.mos):
        for net in set(device.nets.values()) - {"VDD", "VSS"}:
            nets.setdefault(net, []).append(index)
    for _ in range(rounds):
        middle = {net: sum(place[index] for index in members) / len(members) for net, members in nets.items()}
        wanted = []
        for index, device in enumerate(parts.mos):
            here = [middle[net] for net in set(device.nets.values()) - {"VDD", "VSS"}]
            pull = sum(here) / len(here) if here else place[index]
            wanted.append((place[index] + pull) / 2)
        for rank, index in enumerate(sorted(range(count), key=lambda index: (wanted[index], index))):
            place[index] = rank
    return place


def arrange(parts, choice):
    """x placement of every device and the pins that leave each row towards its channel."""
    wn, wp = WALL["nmos"], WALL["pmos"]
    rows = {name: Row(name, choice.holes[name]) for name in ROWS}
    plan = Plan(parts, choice, rows)
    block = block_width(parts, block_height(choice)) if choice.block else 0
    if block is None:
        raise LayoutError("a resistor does not fit its hole")
    plan.block = (wn, block)
    rank = order(parts)
    for name, row in rows.items():
        row.devices = [parts.mos[index] for index in sorted(choice.members.get(name, []), key=lambda index: rank[index])]
        for device in row.devices:
            if device.fit(row.hole) is None:
                raise LayoutError(f"{device.name} does not fit a hole of {row.hole} nm")
        x = 0
        for index in choice.owners.get(name, []):
            device = parts.own[index]
            if device.fit(row.hole) is None:
                raise LayoutError(f"{device.name} does not fit a hole of {row.hole} nm")
            row.own.append((device, x))
            x += own_width(device)
        row.start = x
        x += row.wall
        if row.kind == "nmos" and choice.block in (name, "both"):
            x += block + wn
        row.first = x
        for device in row.devices:
            row.xs.append(x)
            x += device.width + row.wall
        row.end = x
    pins = {0: [], 1: []}
    for name, row in rows.items():
        conductor = "li" if row.kind == "nmos" else "m2"
        for device, left in zip(row.devices, row.xs):
            for pin in device.plan(row.hole):
                pins[row.band].append(Pin(left + pin.x, pin.net, conductor, ("row", name)))
        for device, left in row.own:
            for pin in device.plan(row.hole):
                pins[row.band].append(Pin(left + wp + pin.x, pin.net, conductor, ("row", name)))

    # resistor heads face the channel where their nets have more pins
    x = wn + prim.RES_TO_TAP
    for resistor in parts.resistors:
        if choice.block == "both":
            nets = {resistor.nets["p"], resistor.nets["m"]}
            counts = [sum(pin.net in nets for pin in pins[band]) for band in (0, 1)]
            band = 0 if counts[0] > counts[1] else 1
        else:
            band = BAND[choice.block]
        plan.res_side[resistor.name] = band
        plan.res_x[resistor.name] = x
        for head, net in zip((0, resistor.legs - 1), (resistor.nets["p"], resistor.nets["m"])):
            pins[band].append(Pin(x + head * resistor.pitch + resistor.w // 2, net, "li", ("head", resistor.name)))
        x += resistor.width + RES_GAP
    plan.pins = pins
    return plan


def m2_columns(pins):
    return [pin.x for pin in pins if pin.kind in ("m2", "cross", "stack")]


def free_x(target, low, high, taken, keep=M2_KEEP):
    """The x nearest target within [low, high] that keeps keep from every x in taken."""
    blocked = sorted((x - keep, x + keep) for x in taken)
    gaps, cursor = [], low
    for start, stop in blocked:
        if start > cursor:
            gaps.append((cursor, min(start, high)))
        cursor = max(cursor, stop)
        if cursor >= high:
            break
    if cursor < high:
        gaps.append((cursor, high))
    best = None
    for start, stop in gaps:
        if stop - start < 10:
            continue
        x = min(max(target, start + 5), stop - 5)
        x = prim.down(x)
        if best is None or abs(x - target) < abs(best - target):
            best = x
    if best is None:
        raise LayoutError("no free column for a vertical wire")
    return best


def place_ring(plan, net, row):
    """A pin of the ring on net at the junction of row nearest the net's other pins in that channel."""
    here = plan.pins[row.band]
    width = max(other.end for other in plan.rows.values())
    values = sorted(pin.x for pin in here if pin.net == net)
    target = values[len(values) // 2] if values else width // 2
    taken = m2_columns(here) if row.kind == "pmos" else []
    junctions = row.junctions()
    choices = [x for x in junctions if all(abs(x - other) >= M2_KEEP for other in taken)] or junctions
    x = min(choices, key=lambda spot: abs(spot - target))
    here.append(Pin(x, net, "li" if row.kind == "nmos" else "m2", ("ring", row.name)))


def connect(plan):
    """Ring pins, the top plate's column and the wires between the two channels."""
    pins, rows = plan.pins, plan.rows
    width = max(row.end for row in rows.values())

    # supplies reach a channel through a ring, or else from the other channel
    names = {("nmos", 0): "n0", ("nmos", 1): "n1", ("pmos", 0): "p0", ("pmos", 1): "p1"}
    for net, kind in (("VSS", "nmos"), ("VDD", "pmos")):
        wanted = {band for band in (0, 1) if any(pin.net == net for pin in pins[band])}
        if kind == "pmos":
            wanted |= {band for band in (0, 1) if rows[names[kind, band]].devices}
        places = set()
        for band in sorted(wanted):
            if rows[names[kind, band]].junctions():
                places.add(band)
            elif rows[names[kind, 1 - band]].junctions():
                places.add(1 - band)
            else:
                raise LayoutError(f"no ring can bring {net} to a channel")
        for band in sorted(places):
            place_ring(plan, net, rows[names[kind, band]])

    # the top plate comes down in the channel that holds more of its net
    if plan.parts.caps:
        cap = plan.parts.caps[0]
        top_net = cap.nets["c0"]
        counts = [sum(pin.net == top_net for pin in pins[band]) for band in (0, 1)]
        band = 0 if counts[0] >= counts[1] else 1
        capm_right = prim.M3_OVER_CAPM + cap.w
        plan.tab_x = capm_right + prim.M3_OVER_CAPM + 250
        low = capm_right + prim.CAPM_TO_M3 + 260
        x = free_x(low, low, max(width, low) + 4000, m2_columns(pins[band]))
        pins[band].append(Pin(x, top_net, "stack", ("island",)))
        plan.island = (band, x)

    # nets in both channels cross the NMOS rows on met2
    shared = sorted({pin.net for pin in pins[0]} & {pin.net for pin in pins[1]})
    for net in shared:
        spans = [[pin.x for pin in pins[band] if pin.net == net] for band in (0, 1)]
        low = max(min(spans[0]), min(spans[1]))
        high = min(max(spans[0]), max(spans[1]))
        target = (low + high) // 2
        taken = m2_columns(pins[0]) + m2_columns(pins[1])
        if plan.parts.caps:
            taken.append(plan.tab_x)
        # past the rows' end there is always room, at the cost of width
        x = free_x(target, WALL["nmos"], width + len(shared) * 2 * M2_KEEP + M2_KEEP, taken, keep=M2_KEEP)
        plan.crossings[net] = x
        for band in (0, 1):
            pins[band].append(Pin(x, net, "cross", ("cross",)))
    return plan


def route(plan):
    """One met1 track per net in each channel, packed by left edge."""
    for band in (0, 1):
        spans = {}
        for pin in plan.pins[band]:
            low, high = spans.get(pin.net, (pin.x, pin.x))
            spans[pin.net] = (min(low, pin.x), max(high, pin.x))
        order = sorted(spans.items(), key=lambda item: (item[1][0], item[0]))
        ends, tracks = [], {}
        for net, (low, high) in order:
            left, right = low - TRACK_END, high + TRACK_END
            for index, end in enumerate(ends):
                if end + TRACK_GAP <= left:
                    ends[index] = right
                    break
            else:
                index = len(ends)
                ends.append(right)
            tracks[net] = (index, left, right)
        plan.tracks[band] = tracks
        count = len(ends)
        plan.heights[band] = max(CHANNEL_MIN, 2 * CHANNEL_EDGE + (count - 1) * TRACK_PITCH) if count else CHANNEL_MIN
    return plan


def stack(plan):
    """y of every wall, hole and channel, from the bottom VDD rail up."""
    wn, wp = WALL["nmos"], WALL["pmos"]
    holes = plan.choice.holes
    y = {}
    y["p0_wall"] = 0
    y["p0_hole"] = wp
    y["ch0"] = 2 * wp + holes["p0"]
    y["n_bottom"] = y["ch0"] + plan.heights[0]
    y["n0_hole"] = y["n_bottom"] + wn
    y["n_mid"] = y["n0_hole"] + holes["n0"]
    y["n1_hole"] = y["n_mid"] + wn
    y["n_top"] = y["n1_hole"] + holes["n1"] + wn
    y["ch1"] = y["n_top"]
    y["p1_bottom"] = y["ch1"] + plan.heights[1]
    y["p1_hole"] = y["p1_bottom"] + wp
    y["top"] = y["p1_hole"] + holes["p1"] + wp
    plan.y = y
    return plan


def hole_y(plan, name):
    return plan.y[f"{name}_hole"]


def track_y(plan, band, net):
    index = plan.tracks[band][net][0]
    return plan.y[f"ch{band}"] + CHANNEL_EDGE + index * TRACK_PITCH


def resistor_spots(plan):
    """(resistor, x, y of its lower left, flip) for every resistor, and the box of all their poly."""
    holes = plan.choice.holes
    spots, poly = [], db.Box()
    for resistor in plan.parts.resistors:
        x = plan.res_x[resistor.name]
        if plan.res_side[resistor.name] == 1:
            top = hole_y(plan, "n1") + holes["n1"] - prim.RES_TO_TAP
            spots.append((resistor, x, top - resistor.leg - prim.RES_HEAD, False))
            poly += db.Box(x, top - resistor.leg - prim.RES_HEAD, x + resistor.width, top)
        else:
            bottom = hole_y(plan, "n0") + prim.RES_TO_TAP
            spots.append((resistor, x, bottom - prim.HEAD_LI, True))
            poly += db.Box(x, bottom, x + resistor.width, bottom + resistor.leg + prim.RES_HEAD)
    return spots, poly


def cap_place(plan):
    """Lower left of the capm: at the left edge, over the resistors where the rows allow."""
    cap = plan.parts.caps[0]
    _, poly = resistor_spots(plan)
    middle = poly.center().y if not poly.empty() else plan.y["n_mid"] + WALL["nmos"] // 2
    bottom = middle - cap.l // 2
    bottom = max(min(bottom, plan.y["top"] - cap.l - prim.M3_OVER_CAPM), prim.M3_OVER_CAPM)
    return prim.M3_OVER_CAPM, prim.down(bottom)


def bounds(plan):
    """The bounding box that the drawing will have."""
    y = plan.y
    box = db.Box()
    for row in plan.rows.values():
        if not (row.devices or row.own):
            continue
        over = NWELL_OVER_TAP if row.kind == "pmos" else HVI_OVER_DIFF
        low = y["p0_wall"] if row.name == "p0" else y["n_bottom"] if row.kind == "nmos" else y["p1_bottom"]
        high = y["ch0"] if row.name == "p0" else y["n_top"] if row.kind == "nmos" else y["top"]
        box += db.Box(row.start - over if not row.own else -NWELL_OVER_TAP, low - over, row.end + over, high + over)
    if plan.block[1]:
        box += db.Box(-HVI_OVER_DIFF, y["n_bottom"] - HVI_OVER_DIFF, plan.block[0] + plan.block[1] + WALL["nmos"], y["n_top"] + HVI_OVER_DIFF)
    for band in (0, 1):
        for net, (index, left, right) in plan.tracks[band].items():
            box += db.Box(left, y[f"ch{band}"], right, y[f"ch{band}"] + 1)
    if plan.parts.caps:
        cap = plan.parts.caps[0]
        cx, cy = cap_place(plan)
        box += db.Box(cx - prim.M3_OVER_CAPM, cy - prim.M3_OVER_CAPM, cx + cap.w + prim.M3_OVER_CAPM, cy + cap.l + prim.M3_OVER_CAPM)
        box += db.Box(plan.tab_x - 250, cy, plan.tab_x + 250, cy + 1)
        band, x = plan.island
        box += db.Box(x - 250, cy, x + 250, cy + 1)
    return box


def make_plan(parts, choice):
    return stack(route(connect(arrange(parts, choice))))


def choose(parts, keep=16):
    """Search hole heights and the rows of every device; returns the plan of least area."""
    n_side = side_options(parts, "nmos")
    p_side = side_options(parts, "pmos")
    if not n_side or not p_side:
        raise LayoutError("no hole heights take every transistor")
    channel_guess = 2 * CHANNEL_EDGE + 9 * TRACK_PITCH
    estimates = []
    for n_option in n_side:
        for p_option in p_side:
            width = max(n_option[0], p_option[0]) + 2 * NWELL_OVER_TAP
            height = n_option[1] + p_option[1] + 2 * channel_guess + 2 * NWELL_OVER_TAP
            if parts.caps:
                cap = parts.caps[0]
                width = max(width, cap.w + 2 * prim.CAPM_TO_M3 + 1000)
                height = max(height, cap.l + 2 * prim.M3_OVER_CAPM)
            estimates.append((width * height, len(estimates), n_option, p_option))
    estimates.sort()
    best = None
    for _, _, n_option, p_option in estimates[:keep]:
        choice = Choice({**n_option[2], **p_option[2]}, {**n_option[3], **p_option[3]}, {**p_option[4]}, n_option[5])
        try:
            plan = make_plan(parts, choice)
        except LayoutError:
            continue
        found = bounds(plan).area()
        if best is None or found < best[0]:
            best = (found, choice)
    if best is None:
        raise LayoutError("no floorplan could be routed")
    return make_plan(parts, best[1])


# drawing

def walls(plan, name):
    """(far wall, near wall) of a row as y ranges; the near wall faces its channel."""
    y = plan.y
    wn, wp = WALL["nmos"], WALL["pmos"]
    if name == "n0":
        return (y["n_mid"], y["n_mid"] + wn), (y["n_bottom"], y["n_bottom"] + wn)
    if name == "n1":
        return (y["n_mid"], y["n_mid"] + wn), (y["n_top"] - wn, y["n_top"])
    if name == "p0":
        return (y["p0_wall"], y["p0_wall"] + wp), (y["ch0"] - wp, y["ch0"])
    return (y["top"] - wp, y["top"]), (y["p1_bottom"], y["p1_bottom"] + wp)


def draw(plan):
    canvas = prim.Canvas()
    y = plan.y
    wn, wp = WALL["nmos"], WALL["pmos"]
    rows, parts, holes_of = plan.rows, plan.parts, plan.choice.holes

    def devices(row):
        for device, x in zip(row.devices, row.xs):
            hole = db.Box(x, hole_y(plan, row.name), x + device.width, hole_y(plan, row.name) + row.hole)
            device.draw(prim.Frame(canvas, x, hole.bottom, row.hole, FLIP[row.name]), row.hole, far_wall=row.wall, near_wall=row.wall)
            yield hole

    # NMOS rows in one p+ ladder around the middle VSS rail
    holes, outline, end = [], db.Region(), 0
    block = plan.choice.block
    for name in ("n0", "n1"):
        row = rows[name]
        if not row.devices and block not in (name, "both"):
            continue
        far, near = walls(plan, name)
        outline.insert(db.Box(0, min(far + near), row.end, max(far + near)))
        holes += list(devices(row))
        end = max(end, row.end)
    if plan.block[1]:
        left, width = plan.block
        low = hole_y(plan, "n0") if block in ("n0", "both") else hole_y(plan, "n1")
        high = hole_y(plan, "n1") + holes_of["n1"] if block in ("n1", "both") else hole_y(plan, "n0") + holes_of["n0"]
        holes.append(db.Box(left, low, left + width, high))
    # the rail runs on past the ladder where the capacitor's tab comes down beyond it
    rail_end = max(end, plan.tab_x + prim.VIA_PAD[1]) if parts.caps else end
    mid = db.Box(0, y["n_mid"], rail_end, y["n_mid"] + wn)
    start = plan.block[0] + plan.block[1] if block == "both" else 0
    prim.draw_ladder(canvas, prim.Ladder("nmos", holes), outline, [db.Box(start, mid.bottom, end, mid.top)], [mid])
    canvas.label("met1", "VSS", mid.left + 2 * wn, mid.center().y, half=100)

    # resistors in the hole left of the NMOS rows
    if parts.resistors:
        spots, poly = resistor_spots(plan)
        for resistor, x, bottom, flip in spots:
            resistor.draw(canvas, x, bottom, flip)
        prim.resistor_markers(canvas, poly)

    # PMOS rows, each in an n+ ladder on VDD, and the wells of their own
    labelled_vdd = False
    for name in ("p0", "p1"):
        row = rows[name]
        far, near = walls(plan, name)
        low, high = min(far + near), max(far + near)
        if row.devices:
            holes = list(devices(row))
            rail = db.Box(row.start, far[0], row.end, far[1])
            prim.draw_ladder(canvas, prim.Ladder("pmos", holes), db.Region(db.Box(row.start, low, row.end, high)), [rail], [rail])
            if not labelled_vdd:
                canvas.label("met1", "VDD", rail.left + 2 * wp, rail.center().y, half=100)
                labelled_vdd = True
        for device, left in row.own:
            hole = db.Box(left + wp, hole_y(plan, name), left + wp + device.width, hole_y(plan, name) + row.hole)
            device.draw(prim.Frame(canvas, hole.left, hole.bottom, row.hole, FLIP[name]), row.hole, far_wall=wp, near_wall=wp)
            own_outline = db.Box(left, low, left + 2 * wp + device.width, high)
            wall = db.Box(own_outline.left, far[0], own_outline.right, far[1])
            prim.draw_ladder(canvas, prim.Ladder("pmos", [hole]), db.Region(own_outline), [wall], [wall])

    # channels
    labelled = set()
    for band in (0, 1):
        draw_channel(canvas, plan, band, labelled)
    wall_contacts(canvas, plan)

    # crossings between the channels
    for net, x in plan.crossings.items():
        y0, y1 = track_y(plan, 0, net), track_y(plan, 1, net)
        canvas.box(layers.MET2, x - prim.M2_LINE // 2, y0, x + prim.M2_LINE // 2, y1)
        prim.via1(canvas, x, y0)
        prim.via1(canvas, x, y1)

    if parts.caps:
        draw_cap(canvas, plan)

    # thick oxide over every device
    marked = (canvas.regions[layers.DIFF] + canvas.regions[layers.TAP]).sized(HVI_OVER_DIFF) + canvas.regions[layers.NWELL]
    box = marked.bbox()
    canvas.box(layers.HVI, box.left, box.bottom, box.right, box.top)
    return canvas


def draw_channel(canvas, plan, band, labelled):
    y = plan.y
    holes = plan.choice.holes
    if band == 0:
        n_edge, p_edge = y["n0_hole"], y["p0_hole"] + holes["p0"]
    else:
        n_edge, p_edge = y["n1_hole"] + holes["n1"], y["p1_hole"]
    for net, (index, left, right) in plan.tracks[band].items():
        ty = track_y(plan, band, net)
        canvas.box(layers.MET1, left, ty - TRACK_WIDTH // 2, right, ty + TRACK_WIDTH // 2)
        if net in circuit.PORTS and net not in ("VDD", "VSS") and net not in labelled:
            canvas.label("met1", net, prim.down((left + right) // 2), ty, half=100)
            labelled.add(net)
    # met2 pads of one net that nearly touch on a track are joined
    tops = {}
    for pin in plan.pins[band]:
        if pin.kind != "li":
            tops.setdefault(pin.net, []).append(pin.x)
    for net, xs in tops.items():
        xs.sort()
        ty = track_y(plan, band, net)
        for left, right in zip(xs, xs[1:]):
            if right - left < prim.VIA_PAD[0] + M2_KEEP:
                canvas.box(layers.MET2, left, ty - prim.VIA_PAD[1] // 2, right, ty + prim.VIA_PAD[1] // 2)
    for pin in plan.pins[band]:
        ty = track_y(plan, band, pin.net)
        kind = pin.start[0]
        if pin.kind == "li":
            if kind == "row":
                start = n_edge
            elif kind == "head":
                start = head_end(plan, pin.start[1], band)
            else:
                start = ring_pin(canvas, plan, pin.x, "nmos", band)
            canvas.box(layers.LI, pin.x - prim.CUT // 2, start, pin.x + prim.CUT // 2, ty + (prim.CUT // 2 if ty > start else -prim.CUT // 2))
            prim.mcon(canvas, pin.x, ty)
        elif pin.kind == "m2":
            start = p_edge if kind == "row" else ring_pin(canvas, plan, pin.x, "pmos", band)
            canvas.box(layers.MET2, pin.x - prim.M2_LINE // 2, start, pin.x + prim.M2_LINE // 2, ty)
            prim.via1(canvas, pin.x, ty)
        elif pin.kind == "stack":
            prim.via_column(canvas, pin.x, ty, 4)


def head_end(plan, name, band):
    """y where the li of a resistor's heads ends, towards its channel."""
    y, hole_n = plan.y, plan.choice.holes["n1"]
    if band == 1:
        return y["n1_hole"] + hole_n - prim.RES_TO_TAP + prim.HEAD_LI
    return y["n0_hole"] + prim.RES_TO_TAP - prim.HEAD_LI


def ring_pin(canvas, plan, x, kind, band):
    """Contacts down a wall between holes, from the far wall to the channel's wall; returns where the stub starts."""
    y, wall = plan.y, WALL[kind]
    if kind == "nmos":
        far = y["n_mid"] + wall // 2
        near = y["n_bottom"] + wall // 2 if band == 0 else y["n_top"] - wall // 2
    else:
        far = y["p0_wall"] + wall // 2 if band == 0 else y["top"] - wall // 2
        near = y["ch0"] - wall // 2 if band == 0 else y["p1_bottom"] + wall // 2
    canvas.box(layers.LI, x - prim.CUT // 2, min(far, near) - prim.CUT // 2, x + prim.CUT // 2, max(far, near) + prim.CUT // 2)
    if kind == "pmos":
        prim.via_stack(prim.Frame(canvas, 0, 0, 0, False), x, near)
    return near


def wall_contacts(canvas, plan):
    """Contacts down every wall between holes and along every channel-side wall, for latch-up reach.

    Stubs of NMOS rows cross their channel-side wall on li, so contacts there keep clear of them.
    """
    for name, row in plan.rows.items():
        far, near = walls(plan, name)
        hole = (hole_y(plan, name), hole_y(plan, name) + row.hole)
        crossing = [pin.x for pin in plan.pins[row.band] if pin.kind == "li" and pin.start[0] in ("row", "head")] if row.kind == "nmos" else []
        ladders = []
        if row.devices or (row.kind == "nmos" and plan.choice.block in (name, "both")):
            columns = row.junctions()
            if row.kind == "nmos" and plan.choice.block in (name, "both"):
                columns = [row.wall // 2, plan.block[0] + plan.block[1] + row.wall // 2] + columns
            ladders.append((row.start, row.end, sorted(set(columns))))
        for device, left in row.own:
            right = left + 2 * row.wall + device.width
            ladders.append((left, right, [left + row.wall // 2, right - row.wall // 2]))
        for left, right, columns in ladders:
            for x in columns:
                places = prim.cuts(hole[0], hole[1], prim.CUT, prim.CUT_PITCH, margin=120)
                for cy in places:
                    canvas.box(layers.LICON, x - prim.CUT // 2, cy, x + prim.CUT // 2, cy + prim.CUT)
                ends = sorted(((far[0] + far[1]) // 2, (near[0] + near[1]) // 2))
                canvas.box(layers.LI, x - prim.CUT // 2, ends[0] - prim.CUT // 2, x + prim.CUT // 2, ends[1] + prim.CUT // 2)
            centre = (near[0] + near[1]) // 2
            # columns, ring pins and ties of lying gates already put li in this wall
            present = canvas.regions[layers.LI] & db.Region(db.Box(left, near[0], right, near[1]))
            run = []
            for x in prim.cuts(left, right, prim.CUT, prim.CUT_PITCH, margin=NEAR_MARGIN) + [None]:
                clear = x is not None and all(abs(x + prim.CUT // 2 - other) >= NEAR_CLEAR for other in crossing)
                if clear:
                    reach = prim.CUT + prim.LI_END - 1
                    spot = db.Box(x, centre - prim.CUT // 2, x + prim.CUT, centre + prim.CUT // 2).enlarged(reach, reach)
                    clear = present.interacting(db.Region(spot)).is_empty()
                if clear:
                    canvas.box(layers.LICON, x, centre - prim.CUT // 2, x + prim.CUT, centre + prim.CUT // 2)
                    if run and x - run[-1] > prim.CUT_PITCH:
                        canvas.box(layers.LI, run[0] - prim.LI_END, centre - prim.CUT // 2, run[-1] + prim.CUT + prim.LI_END, centre + prim.CUT // 2)
                        run = []
                    run.append(x)
                elif run:
                    canvas.box(layers.LI, run[0] - prim.LI_END, centre - prim.CUT // 2, run[-1] + prim.CUT + prim.LI_END, centre + prim.CUT // 2)
                    run = []


def draw_cap(canvas, plan):
    cap = plan.parts.caps[0]
    cx, cy = cap_place(plan)
    capm, plate, top = cap.draw(canvas, cx, cy)

    # bottom plate: a tab beside it, running up or down to the middle VSS rail where that lies outside it
    rail_y = plan.y["n_mid"] + WALL["nmos"] // 2
    tab_y = min(max(rail_y, plate.bottom + 250), plate.top - 250)
    canvas.box(layers.MET3, plate.right - 10, tab_y - 250, plan.tab_x + 250, tab_y + 250)
    canvas.box(layers.MET3, plan.tab_x - 250, min(tab_y, rail_y) - 250, plan.tab_x + 250, max(tab_y, rail_y) + 250)
    prim.via_column(canvas, plan.tab_x, rail_y, 3)

    # top plate: met4 out to a met3 island over its track
    band, x = plan.island
    ty = track_y(plan, band, cap.nets["c0"])
    hold = min(max(ty, top.bottom + 250), top.top - 250)
    canvas.box(layers.MET4, top.right - 10, hold - 250, x + 250, hold + 250)
    canvas.box(layers.MET4, x - 250, min(hold, ty) - 250, x + 250, max(hold, ty) + 250)


def drawn(sizes):
    """porbod drawn for sizes in a layout of its own: (layout, top cell, plan)."""
    plan = choose(parts(sizes))
    canvas = draw(plan)
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(TOP)
    canvas.write(layout, cell)
    return layout, cell, plan


def build(sizes, path):
    """Draws porbod for sizes into the GDS at path; returns the plan."""
    layout, _, plan = drawn(sizes)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return plan


def area(sizes):
    """Bounding-box area in um2 that build would draw for sizes."""
    return _area(json.dumps(sizes, sort_keys=True))


@functools.lru_cache(maxsize=256)
def _area(key):
    return bounds(choose(parts(json.loads(key)))).area() / 1e6


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m padtripsizer.layout.block", description="Draws porbod from its sizes.")
    parser.add_argument("sizes", nargs="?", default="designs/porbod/sizes.json", help="sizes to draw (default: %(default)s)")
    parser.add_argument("gds", nargs="?", default="build/gds/porbod.gds", help="GDS to write (default: %(default)s)")
    args = parser.parse_args(argv)
    try:
        sizes = json.loads(Path(args.sizes).read_text())
        plan = build(sizes, args.gds)
    except KeyError as missing:
        print(f"block: {args.sizes} lacks the size {missing}", file=sys.stderr)
        return 1
    except (OSError, ValueError, LayoutError) as problem:
        print(f"block: {problem}", file=sys.stderr)
        return 1
    box = bounds(plan)
    print(f"{TOP}: {box.width() / 1000:.3f} x {box.height() / 1000:.3f} um, {box.area() / 1e6:.1f} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
