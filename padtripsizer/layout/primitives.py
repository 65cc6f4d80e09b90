"""Devices of porbod drawn from the SKY130 rules, in integer nanometres."""

from collections import defaultdict
from dataclasses import dataclass

import klayout.db as db

from . import layers

GRID = 5

# diffusion and poly
SD_END = 290
SD_MID = 280
GATE_TO_LICON = 55
ENDCAP = 130
TAP_SPACE = {"nmos": 370, "pmos": 270}
GATE_HEAD = 595
# contacts at the channel end of a gate_end gate
HEAD_CUTS = 2
PC_FROM_DIFF = {"nmos": 190, "pmos": 235}
# a wall between two NMOS is 0.33 um, so that the HVNTM that Magic grows 0.185 um around
# each one stays 0.7 um from its neighbour's
WALL = {"nmos": 330, "pmos": 290}
IMPLANT = 125
NWELL_OVER_TAP = 330
HVI_OVER_DIFF = 185
HV_WELL_SPACE = 2000

IMPLANTS = {"nmos": layers.NSDM, "pmos": layers.PSDM}

# contacts and metals
CUT = 170
CUT_PITCH = 340
LI_END = 80
MCON_PITCH = 360
M1_OVER_MCON = 60
VIA1 = 150
VIA_PAD = (260, 320)
M2_LINE = 140
STRAP_MIN = 330
MIN_W = 420
# a lying gate whose lower end needs a stub leaves room for an li lane at its left
LANE_GAP = 470
LANE_OFFSET = 215
VIA2 = 200
VIA3 = 200

# precision resistor
RES_HEAD = 2160
RES_SLOT = (190, 2000)
# wider than the 0.35 um spacing rule, as Magic draws them, to meet the contact-count rule
RES_SLOT_SPACE = 520
RES_SPACE = 210
RES_TO_TAP = 480
URPM_OVER_POLY = 200
URPM_MIN = 1270
NPC_OVER_POLY = 95
# the head's li runs on past the poly, and the stub to the channel starts there, so a head
# reaches its net only through its own contacts
HEAD_LI = 200

# mim capacitor
CAPM_OVER_VIA3 = 140
M3_OVER_CAPM = 140
M4_OVER_VIA3 = 65
CAPM_TO_M3 = 1340


def nm(microns):
    return int(round(microns * 1000))


def up(value):
    return -(-value // GRID) * GRID


def down(value):
    return value // GRID * GRID


def centred(low, high, size):
    start = down((low + high - size) // 2)
    return start, start + size


def cuts(low, high, size, pitch, margin=0):
    """Positions of as many cuts as fit between low and high, centred."""
    room = high - low - 2 * margin
    if room < size:
        return []
    count = (room - size) // pitch + 1
    start = down(low + margin + (room - size - (count - 1) * pitch) // 2)
    return [start + index * pitch for index in range(count)]


class Canvas:
    """Shapes of one flat cell, merged per layer when written."""

    def __init__(self):
        self.regions = defaultdict(db.Region)
        self.texts = []

    def box(self, layer, x1, y1, x2, y2):
        if x2 < x1:
            x1, x2 = x2, x1
        if y2 < y1:
            y1, y2 = y2, y1
        self.regions[layer].insert(db.Box(x1, y1, x2, y2))

    def add(self, layer, region):
        self.regions[layer] += region

    def label(self, conductor, text, x, y, half=100):
        self.texts.append((conductor, text, x, y))
        self.box(layers.PIN[conductor], x - half, y - half, x + half, y + half)

    def bbox(self):
        box = db.Box()
        for region in self.regions.values():
            box += region.bbox()
        return box

    def write(self, layout, cell):
        for layer, region in self.regions.items():
            cell.shapes(layout.layer(*layer)).insert(region.merged())
        for conductor, text, x, y in self.texts:
            cell.shapes(layout.layer(*layers.LABEL[conductor])).insert(db.Text(text, db.Trans(x, y)))


class Frame:
    """Maps a device's own coordinates into the cell; flip turns it upside down inside its hole."""

    def __init__(self, canvas, x, y, height, flip):
        self.canvas, self.x, self.y, self.height, self.flip = canvas, x, y, height, flip

    def point(self, x, y):
        return self.x + x, (self.y + self.height - y) if self.flip else (self.y + y)

    def box(self, layer, x1, y1, x2, y2):
        gx1, gy1 = self.point(x1, y1)
        gx2, gy2 = self.point(x2, y2)
        self.canvas.box(layer, gx1, gy1, gx2, gy2)


def region(boxes):
    out = db.Region()
    for box in boxes:
        out.insert(box)
    return out


# contact stacks

def via_stack(frame, x, y, top="met2"):
    """mcon, met1 pad, via1 and a met2 pad centred on (x, y), over li that is already drawn."""
    half_w, half_h = VIA_PAD[0] // 2, VIA_PAD[1] // 2
    frame.box(layers.MCON, x - CUT // 2, y - CUT // 2, x + CUT // 2, y + CUT // 2)
    frame.box(layers.MET1, x - half_w, y - half_h, x + half_w, y + half_h)
    if top == "met1":
        return
    frame.box(layers.VIA1, x - VIA1 // 2, y - VIA1 // 2, x + VIA1 // 2, y + VIA1 // 2)
    frame.box(layers.MET2, x - half_w, y - half_h, x + half_w, y + half_h)


def via1(canvas, x, y):
    half_w, half_h = VIA_PAD[0] // 2, VIA_PAD[1] // 2
    canvas.box(layers.VIA1, x - VIA1 // 2, y - VIA1 // 2, x + VIA1 // 2, y + VIA1 // 2)
    canvas.box(layers.MET1, x - half_h, y - half_w, x + half_h, y + half_w)
    canvas.box(layers.MET2, x - half_w, y - half_h, x + half_w, y + half_h)


def mcon(canvas, x, y):
    """li to a horizontal met1 track."""
    canvas.box(layers.MCON, x - CUT // 2, y - CUT // 2, x + CUT // 2, y + CUT // 2)
    canvas.box(layers.MET1, x - CUT // 2 - M1_OVER_MCON, y - VIA_PAD[0] // 2, x + CUT // 2 + M1_OVER_MCON, y + VIA_PAD[0] // 2)


def via_column(canvas, x, y, levels):
    """via1 up to via3 at one point; levels names the top metal (2, 3 or 4)."""
    via1(canvas, x, y)
    if levels >= 3:
        canvas.box(layers.VIA2, x - VIA2 // 2, y - VIA2 // 2, x + VIA2 // 2, y + VIA2 // 2)
        canvas.box(layers.MET2, x - 145, y - 185, x + 145, y + 185)
        canvas.box(layers.MET3, x - 250, y - 250, x + 250, y + 250)
    if levels >= 4:
        canvas.box(layers.VIA3, x - VIA3 // 2, y - VIA3 // 2, x + VIA3 // 2, y + VIA3 // 2)
        canvas.box(layers.MET4, x - 250, y - 250, x + 250, y + 250)


# transistors

@dataclass
class Pin:
    x: int
    net: str
    conductor: str


@dataclass
class Mos:
    """One transistor in its own hole of a tap ring, channel side at the top of the hole.

    Upright: gates stand across the row, W runs up the hole, fingers side by side.
    Lying: one gate lies along the row, L runs up the hole, the gate contact at the right.
    """

    name: str
    kind: str
    w: int
    l: int
    nets: dict
    ring_net: str
    ring_is_rail: bool
    fingers: int = 1
    upright: bool = True
    gate_end: bool = False     # contacts only at the gate's channel end, as an upright gate always has them

    @property
    def space(self):
        return TAP_SPACE[self.kind]

    def needs_pin(self, terminal):
        return not (self.nets[terminal] == self.ring_net and self.ring_is_rail)

    def ends(self):
        """(bottom, top) terminals of a lying gate: a pure tie goes to the far wall."""
        if self.needs_pin("s") and not self.needs_pin("d"):
            return "d", "s"
        if self.nets["d"] == self.ring_net and self.nets["s"] != self.ring_net:
            return "d", "s"
        return "s", "d"

    @property
    def lane(self):
        return not self.upright and self.lower_pin()

    def lower_pin(self):
        """True if the lower end of a lying gate needs a stub, which then runs up a lane at its left."""
        return self.needs_pin(self.ends()[0])

    def options(self, height):
        """Every (width, upright, fingers) that fits a hole of height."""
        out = []
        most = height - self.space - GATE_HEAD
        if most >= MIN_W:
            count = max(1, -(-self.w // most))
            while count <= max(1, self.w // MIN_W):
                finger = up(-(-self.w // count))
                if finger <= most:
                    out.append((2 * self.space + 2 * SD_END + count * self.l + (count - 1) * SD_MID, True, count))
                    break
                count += 1
        if self.l + 2 * SD_END + 2 * self.space <= height:
            left = LANE_GAP if self.lower_pin() else self.space
            out.append((left + self.w + GATE_HEAD, False, 1))
        return out

    def fit(self, height):
        """Takes the narrowest shape for a hole of height; its width, or None if none fits."""
        options = self.options(height)
        if not options:
            return None
        width, self.upright, self.fingers = min(options, key=lambda option: (option[0], not option[1]))
        return width

    @property
    def finger_w(self):
        return up(-(-self.w // self.fingers))

    @property
    def diff_length(self):
        return 2 * SD_END + self.fingers * self.l + (self.fingers - 1) * SD_MID

    @property
    def width(self):
        if self.upright:
            return 2 * self.space + self.diff_length
        return (LANE_GAP if self.lane else self.space) + self.w + GATE_HEAD

    @property
    def min_height(self):
        if self.upright:
            return self.space + self.finger_w + GATE_HEAD
        return 2 * self.space + self.diff_length

    def columns(self):
        """(x of the diffusion contacts' left edge, net) from left to right."""
        x0 = self.space
        out = [x0 + SD_END - GATE_TO_LICON - CUT]
        for index in range(self.fingers):
            gate_right = x0 + SD_END + index * (self.l + SD_MID) + self.l
            out.append(gate_right + (GATE_TO_LICON if index == self.fingers - 1 else (SD_MID - CUT) // 2))
        return [(x, self.nets["s"] if index % 2 == 0 else self.nets["d"]) for index, x in enumerate(out)]

    def gates(self):
        x0 = self.space + SD_END
        return [x0 + index * (self.l + SD_MID) for index in range(self.fingers)]

    def plan(self, height):
        return self.draw(None, height)

    def draw(self, frame, height, far_wall=0, near_wall=0):
        """Draws into frame (None only lists the pins); far_wall and near_wall are the widths of the walls below and above."""
        shapes = Shapes(frame)
        pins = self._upright(shapes, height, far_wall) if self.upright else self._lying(shapes, height, far_wall, near_wall)
        pins.sort(key=lambda pin: pin.x)
        return pins

    def _upright(self, shapes, height, far_wall):
        kind, space = self.kind, self.space
        diff_top = height - GATE_HEAD
        diff_bottom = diff_top - self.finger_w
        x0, x1 = space, space + self.diff_length
        conductor = "li" if kind == "nmos" else "met2"
        pins = []
        shapes.box(layers.DIFF, x0, diff_bottom, x1, diff_top)
        shapes.box(IMPLANTS[kind], x0 - space // 2, diff_bottom - space // 2, x1 + space // 2, height - IMPLANT)

        # gates, each with its own contact
        licon_bottom = diff_top + PC_FROM_DIFF[kind]
        licon_top = licon_bottom + CUT
        for gate in self.gates():
            shapes.box(layers.POLY, gate, diff_bottom - ENDCAP, gate + self.l, licon_top + 50)
            places = cuts(gate + 115, gate + self.l - 115, CUT, CUT_PITCH)
            for x in places:
                shapes.box(layers.LICON, x, licon_bottom, x + CUT, licon_top)
            left, right = places[0], places[-1] + CUT
            shapes.box(layers.LI, left, licon_bottom - LI_END, right, licon_top + LI_END)
            shapes.box(layers.NPC, min(left - 100, gate), licon_bottom - 100, max(right + 100, gate + self.l), licon_top + 100)
            middle = down((left + right) // 2)
            pad_y = (licon_bottom + licon_top) // 2
            if kind == "nmos":
                shapes.box(layers.LI, middle - CUT // 2, licon_bottom, middle + CUT // 2, height)
                shapes.stack(middle, pad_y, "met1")
            else:
                shapes.stack(middle, pad_y, "met2")
                shapes.box(layers.MET2, middle - M2_LINE // 2, pad_y, middle + M2_LINE // 2, height)
            pins.append(Pin(middle, self.nets["g"], conductor))

        # source and drain straps
        rows = cuts(diff_bottom, diff_top, CUT, CUT_PITCH, margin=60)
        mcons = cuts(diff_bottom, diff_top, CUT, MCON_PITCH, margin=60)
        for x, net in self.columns():
            for y in rows:
                shapes.box(layers.LICON, x, y, x + CUT, y + CUT)
            li_low, li_high = min(rows[0] - LI_END, mcons[0]), max(rows[-1] + CUT + LI_END, mcons[-1] + CUT)
            tie = net == self.ring_net
            stub = not (tie and self.ring_is_rail)
            middle = x + CUT // 2
            if tie:
                li_low = -far_wall // 2
            if stub and kind == "nmos":
                li_high = height
            shapes.box(layers.LI, x, li_low, x + CUT, li_high)
            strap_low = mcons[0] - M1_OVER_MCON
            strap_high = max(mcons[-1] + CUT + M1_OVER_MCON, strap_low + STRAP_MIN)
            for y in mcons:
                shapes.box(layers.MCON, x, y, x + CUT, y + CUT)
            shapes.box(layers.MET1, middle - VIA_PAD[0] // 2, strap_low, middle + VIA_PAD[0] // 2, strap_high)
            if stub and kind == "pmos":
                via_y = strap_high - VIA_PAD[1] // 2
                shapes.via(middle, via_y)
                shapes.box(layers.MET2, middle - M2_LINE // 2, via_y, middle + M2_LINE // 2, height)
            if stub:
                pins.append(Pin(middle, net, conductor))
        return pins

    def _lying(self, shapes, height, far_wall, near_wall):
        kind, space = self.kind, self.space
        conductor = "li" if kind == "nmos" else "met2"
        bottom, top = self.ends()
        x0 = LANE_GAP if self.lane else space
        x1 = x0 + self.w
        y1 = height - space
        y0 = y1 - self.diff_length
        gate_bottom, gate_top = y0 + SD_END, y0 + SD_END + self.l
        pins = []
        shapes.box(layers.DIFF, x0, y0, x1, y1)
        shapes.box(IMPLANTS[kind], x0 - space // 2, y0 - space // 2, self.width - IMPLANT, y1 + space // 2)

        # the gate and its contacts at the right, along the gate or, for gate_end, in a head at its
        # channel end, where the rest of the gate keeps only the endcap past the diffusion
        gx = x1 + PC_FROM_DIFF[kind]
        places = cuts(gate_bottom + LI_END, gate_top - LI_END, CUT, CUT_PITCH)
        if self.gate_end:
            places = places[-HEAD_CUTS:]
            shapes.box(layers.POLY, x0 - ENDCAP, gate_bottom, x1 + ENDCAP, gate_top)
            shapes.box(layers.POLY, x1, places[0] - LI_END, gx + CUT + 50, gate_top)
        else:
            shapes.box(layers.POLY, x0 - ENDCAP, gate_bottom, gx + CUT + 50, gate_top)
        for y in places:
            shapes.box(layers.LICON, gx, y, gx + CUT, y + CUT)
        low, high = places[0] - LI_END, places[-1] + CUT + LI_END
        shapes.box(layers.NPC, gx - 100, places[0] - 100, gx + CUT + 100, places[-1] + CUT + 100)
        middle, pad_y = gx + CUT // 2, places[-1] + CUT // 2
        if kind == "nmos":
            shapes.box(layers.LI, gx, low, gx + CUT, height)
            shapes.stack(middle, pad_y, "met1")
        else:
            shapes.box(layers.LI, gx, low, gx + CUT, high)
            shapes.stack(middle, pad_y, "met2")
            shapes.box(layers.MET2, middle - M2_LINE // 2, pad_y, middle + M2_LINE // 2, height)
        pins.append(Pin(middle, self.nets["g"], conductor))

        # source and drain rows
        xs = cuts(x0, x1, CUT, CUT_PITCH, margin=60)
        ms = cuts(x0, x1, CUT, MCON_PITCH, margin=60)
        for terminal, row_y in ((bottom, gate_bottom - GATE_TO_LICON - CUT), (top, gate_top + GATE_TO_LICON)):
            net = self.nets[terminal]
            for x in xs:
                shapes.box(layers.LICON, x, row_y, x + CUT, row_y + CUT)
            pad = [min(xs[0], ms[0]), row_y - LI_END, max(xs[-1], ms[-1]) + CUT, row_y + CUT + LI_END]
            # stubs leave from the middle mcon, so that the via stack sits on it
            centre = ms[len(ms) // 2] + CUT // 2
            strap = [ms[0] - M1_OVER_MCON, row_y + CUT // 2 - VIA_PAD[0] // 2, 0, row_y + CUT // 2 + VIA_PAD[0] // 2]
            strap[2] = max(ms[-1] + CUT + M1_OVER_MCON, strap[0] + STRAP_MIN)
            tie = net == self.ring_net
            for x in ms:
                if not (terminal == top and self.needs_pin(top) and kind == "pmos" and x + CUT // 2 == centre):
                    shapes.box(layers.MCON, x, row_y, x + CUT, row_y + CUT)
            pin = self.needs_pin(terminal)
            if terminal == bottom:
                if tie:
                    shapes.box(layers.LI, centre - CUT // 2, -far_wall // 2, centre + CUT // 2, pad[3])
                if pin:
                    lane = x0 - LANE_OFFSET
                    pad[0] = lane - CUT // 2
                    if kind == "nmos":
                        shapes.box(layers.LI, lane - CUT // 2, pad[1], lane + CUT // 2, height)
                    else:
                        strap[0] = lane - VIA_PAD[0] // 2
                        shapes.stack(lane, row_y + CUT // 2, "met2")
                        shapes.box(layers.MET2, lane - M2_LINE // 2, row_y + CUT // 2, lane + M2_LINE // 2, height)
                    pins.append(Pin(lane, net, conductor))
            else:
                if tie:
                    # the near wall takes this tie, so nothing has to pass the gate
                    wall_y = height + near_wall // 2
                    shapes.box(layers.LI, centre - CUT // 2, pad[1], centre + CUT // 2, wall_y + CUT // 2 + LI_END)
                    shapes.box(layers.LICON, centre - CUT // 2, wall_y - CUT // 2, centre + CUT // 2, wall_y + CUT // 2)
                if pin:
                    if kind == "nmos":
                        shapes.box(layers.LI, centre - CUT // 2, pad[1], centre + CUT // 2, height)
                    else:
                        shapes.stack(centre, row_y + CUT // 2, "met2")
                        shapes.box(layers.MET2, centre - M2_LINE // 2, row_y + CUT // 2, centre + M2_LINE // 2, height)
                    pins.append(Pin(centre, net, conductor))
            shapes.box(layers.LI, *pad)
            shapes.box(layers.MET1, *strap)
        return pins


class Shapes:
    """Draws through a frame, or only measures when there is none."""

    def __init__(self, frame):
        self.frame = frame

    def box(self, layer, *corners):
        if self.frame is not None:
            self.frame.box(layer, *corners)

    def stack(self, x, y, top):
        if self.frame is not None:
            via_stack(self.frame, x, y, top)

    def via(self, x, y):
        self.box(layers.VIA1, x - VIA1 // 2, y - VIA1 // 2, x + VIA1 // 2, y + VIA1 // 2)
        self.box(layers.MET2, x - VIA_PAD[0] // 2, y - VIA_PAD[1] // 2, x + VIA_PAD[0] // 2, y + VIA_PAD[1] // 2)


# tap rings

@dataclass
class Ladder:
    """A tap region with one hole per device; walls between neighbours are shared."""

    kind: str
    holes: list            # db.Box of every hole


def draw_ladder(canvas, ladder, outline, contact_walls, rails):
    """Tap over outline minus the holes, its implant, contacts along contact_walls and met1 over rails."""
    holes = region(ladder.holes)
    tap = outline - holes
    canvas.add(layers.TAP, tap)
    implant = layers.PSDM if ladder.kind == "nmos" else layers.NSDM
    canvas.add(implant, tap.sized(IMPLANT) - holes.sized(-IMPLANT))
    for wall in contact_walls:
        y1, y2 = centred(wall.bottom, wall.top, CUT)
        # the li strip starts inside the li of the wall at each end
        places = cuts(wall.left, wall.right, CUT, CUT_PITCH, margin=170)
        mcons = cuts(wall.left, wall.right, CUT, MCON_PITCH, margin=170)
        for x in places:
            canvas.box(layers.LICON, x, y1, x + CUT, y2)
        for x in mcons:
            canvas.box(layers.MCON, x, y1, x + CUT, y2)
        column = WALL[ladder.kind] // 2 - CUT // 2
        canvas.box(layers.LI, wall.left + column, y1, wall.right - column, y2)
    for rail in rails:
        canvas.box(layers.MET1, rail.left + 90, rail.bottom, rail.right - 90, rail.top)
    if ladder.kind == "pmos":
        canvas.add(layers.NWELL, outline.sized(NWELL_OVER_TAP))


# precision resistor

@dataclass
class Serpentine:
    """A res_xhigh_po folded into upright legs; both heads at the top."""

    name: str
    w: int
    l: int
    nets: dict
    legs: int = 2
    leg: int = 0          # drawn length of each upright leg, heads apart

    @property
    def pitch(self):
        return self.w + RES_SPACE

    @property
    def width(self):
        return self.legs * self.w + (self.legs - 1) * RES_SPACE

    @property
    def height(self):
        return self.leg + RES_HEAD + HEAD_LI

    def fit(self, room):
        """Fold into the fewest even number of legs whose poly, heads included, fits in room."""
        legs = 2
        while True:
            leg = self.leg_for(legs)
            if leg < 3 * self.w:
                return False
            if leg + RES_HEAD <= room:
                self.legs, self.leg = legs, leg
                return True
            legs += 2

    def leg_for(self, legs):
        """Length of each leg, measured over its full height, for a body of l as Magic extracts it."""
        # Magic counts each leg whole, each bend as the gap less one width, and 80 nm into either head.
        bends = (legs - 1) * (RES_SPACE - self.w)
        return up(-(-(self.l - 2 * LI_END - bends) // legs))

    def slots(self, left):
        slot_w = RES_SLOT[0]
        return cuts(left, left + self.w, slot_w, slot_w + RES_SLOT_SPACE, margin=LI_END)

    def draw(self, canvas, x, y, flip):
        """x, y: lower left of the poly, heads included."""
        frame = Frame(canvas, x, y, self.height, flip)
        w, body_top = self.w, self.leg
        for index in range(self.legs):
            left = index * self.pitch
            frame.box(layers.POLY, left, 0, left + w, body_top)
        for index in range(self.legs - 1):
            left = index * self.pitch
            y1 = 0 if index % 2 == 0 else body_top - w
            frame.box(layers.POLY, left, y1, left + self.pitch + w, y1 + w)
        frame.box(layers.POLY_RES, 0, 0, self.width, body_top + LI_END)
        for index, net in ((0, self.nets["p"]), (self.legs - 1, self.nets["m"])):
            left = index * self.pitch
            frame.box(layers.POLY, left, body_top, left + w, body_top + RES_HEAD)
            for slot in self.slots(left):
                frame.box(layers.LICON, slot, body_top + LI_END, slot + RES_SLOT[0], body_top + LI_END + RES_SLOT[1])
            frame.box(layers.LI, left, body_top, left + w, body_top + RES_HEAD + HEAD_LI)


def resistor_markers(canvas, box):
    """urpm and npc over a group of resistors whose poly spans box."""
    urpm = box.enlarged(URPM_OVER_POLY, URPM_OVER_POLY)
    grow_x = max(0, (URPM_MIN - urpm.width() + 1) // 2)
    grow_y = max(0, (URPM_MIN - urpm.height() + 1) // 2)
    canvas.box(layers.URPM, urpm.left - grow_x, urpm.bottom - grow_y, urpm.right + grow_x, urpm.top + grow_y)
    canvas.box(layers.NPC, box.left - NPC_OVER_POLY, box.bottom - NPC_OVER_POLY, box.right + NPC_OVER_POLY, box.top + NPC_OVER_POLY)


# mim capacitor

@dataclass
class Mim:
    name: str
    w: int
    l: int
    nets: dict

    def draw(self, canvas, x, y):
        """capm with its lower left at (x, y); returns the met3 bottom plate's box."""
        capm = db.Box(x, y, x + self.w, y + self.l)
        canvas.box(layers.CAPM, capm.left, capm.bottom, capm.right, capm.top)
        plate = capm.enlarged(M3_OVER_CAPM, M3_OVER_CAPM)
        canvas.box(layers.MET3, plate.left, plate.bottom, plate.right, plate.top)
        inner = capm.enlarged(-CAPM_OVER_VIA3, -CAPM_OVER_VIA3)
        for vx in cuts(inner.left, inner.right, VIA3, 2 * VIA3):
            for vy in cuts(inner.bottom, inner.top, VIA3, 2 * VIA3):
                canvas.box(layers.VIA3, vx, vy, vx + VIA3, vy + VIA3)
        top = inner.enlarged(M4_OVER_VIA3, M4_OVER_VIA3)
        canvas.box(layers.MET4, top.left, top.bottom, top.right, top.top)
        return capm, plate, top
