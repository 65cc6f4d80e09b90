"""The porbod topology as a device list, from the sizes that size.py writes."""

from dataclasses import dataclass, field

PORTS = ["VDD", "VSS", "VREF", "CODE1", "CODE0", "PD", "RST_N"]

MODELS = {
    "nmos": "sky130_fd_pr__nfet_g5v0d10v5",
    "pmos": "sky130_fd_pr__pfet_g5v0d10v5",
    "res": "sky130_fd_pr__res_xhigh_po",
    "cap": "sky130_fd_pr__cap_mim_m3_1",
}

RESISTOR_WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)


@dataclass
class Device:
    name: str
    kind: str
    w: float
    l: float
    nets: dict
    well: str = ""
    group: str = ""
    pins: list = field(default_factory=list)
    # a lying gate contacted at its channel end only (the layout's concern)
    gate_end: bool = False

    @property
    def model(self):
        if self.kind == "res":
            return MODELS["res"] + "_" + f"{self.w:.2f}".replace(".", "p")
        return MODELS[self.kind]

    def terminals(self):
        order = {"nmos": "dgsb", "pmos": "dgsb", "res": ("p", "m", "b"), "cap": ("c0", "c1")}[self.kind]
        return [self.nets[key] for key in order]


def _mos(kind, name, d, g, s, w, l, group, b=None, well=""):
    bulk = b or ("VSS" if kind == "nmos" else "VDD")
    return Device(name, kind, w, l, {"d": d, "g": g, "s": s, "b": bulk}, well, group)


def inverter(name, a, y, size, group):
    return [_mos("pmos", f"{name}P", y, a, "VDD", size["wp"], size["lp"], group),
            _mos("nmos", f"{name}N", y, a, "VSS", size["wn"], size["ln"], group)]


def nand2(name, a, b, y, size, group):
    stack = f"{name.lower()}_x"
    return [_mos("pmos", f"{name}PA", y, a, "VDD", size["wp"], size["lp"], group),
            _mos("pmos", f"{name}PB", y, b, "VDD", size["wp"], size["lp"], group),
            _mos("nmos", f"{name}NA", y, a, stack, size["wn"], size["ln"], group),
            _mos("nmos", f"{name}NB", stack, b, "VSS", size["wn"], size["ln"], group)]


def nor2(name, a, b, y, size, group):
    stack = f"{name.lower()}_x"
    return [_mos("pmos", f"{name}PA", stack, a, "VDD", size["wp"], size["lp"], group),
            _mos("pmos", f"{name}PB", y, b, stack, size["wp"], size["lp"], group),
            _mos("nmos", f"{name}NA", y, a, "VSS", size["wn"], size["ln"], group),
            _mos("nmos", f"{name}NB", y, b, "VSS", size["wn"], size["ln"], group)]


def schmitt(prefix, vin, out, size, pullup, hysteresis=None, p6_gate_end=False):
    """Filanovsky and Baltes trigger; pullup lists the PMOS devices from VDD to the p-side node,
    hysteresis, where given, is the net on the gate of N3 in place of the output, and
    p6_gate_end contacts the gates of the P6 stack at their channel end only."""
    n_mid, p_mid = f"{prefix.lower()}_n", f"{prefix.lower()}_p"
    group = {"XP": "por", "XB": "bod"}.get(prefix, prefix.lower())
    devices = [
        _mos("nmos", f"{prefix}N1", n_mid, vin, "VSS", size["w1"], size["l1"], group),
        _mos("nmos", f"{prefix}N2", out, vin, n_mid, size["w2"], size["l2"], group),
        *stack("nmos", f"{prefix}N3", "VDD", hysteresis or out, n_mid, size["w3"], size["l3"], size.get("n3", 1), group),
        _mos("pmos", f"{prefix}P5", out, vin, p_mid, size["w5"], size["l5"], group),
        *stack("pmos", f"{prefix}P6", "VSS", out, p_mid, size["w6"], size["l6"], size.get("n6", 1), group,
               gate_end=p6_gate_end),
    ]
    return devices + pullup(p_mid)


def stack(kind, name, drain, gate, source, w, l, count, group, gate_end=False):
    """count equal devices in series, for a feedback device longer than the kit's longest."""
    nets = [source] + [f"{name.lower()}_{k}" for k in range(1, count)] + [drain]
    names = [name] + [f"{name}{chr(ord('A') + k - 1)}" for k in range(1, count)]
    devices = [_mos(kind, names[k], nets[k + 1], gate, nets[k], w, l, group) for k in range(count)]
    for device in devices:
        device.gate_end = gate_end
    return devices


def devices(sizes):
    """Every device of porbod, in schematic order."""
    det, por, bod, logic = sizes["detector"], sizes["por"], sizes["bod"], sizes["logic"]
    out = []

    # level detector
    out.append(_mos("pmos", "MPD", "vr", "pde", "VDD", det["wpd"], det["lpd"], "detector"))
    out.append(Device("R0", "res", det["r_w"], det["r0_l"], {"p": "vr", "m": "vs", "b": "VSS"}, group="detector"))
    out.append(_mos("pmos", "M1", "vh", "VREF", "vs", det["w1"], det["l1"], "detector", b="vs", well="own"))
    out.append(Device("CT", "cap", det["ct_w"], det["ct_l"], {"c0": "vh", "c1": "VSS"}, group="detector"))
    out.append(Device("R1A", "res", det["r_w"], det["r1a_l"], {"p": "vh", "m": "vl", "b": "VSS"}, group="detector"))
    out.append(Device("R1B", "res", det["r_w"], det["r1b_l"], {"p": "vl", "m": "vm", "b": "VSS"}, group="detector"))
    out.append(_mos("nmos", "M2", "vm", "vm", "VSS", det["w2"], det["l2"], "detector"))

    # por trigger on the sensed node, plain pull-up
    sensed = "vm" if por.get("senses") == "vm" else "vh"

    def por_pullup(p_mid):
        return [_mos("pmos", "XPP4", p_mid, sensed, "VDD", por["w4"], por["l4"], "por")]

    out += schmitt("XP", sensed, "pob", por, por_pullup)

    # bod trigger on vl, self-cascode pull-ups switched by the code
    def bod_pullup(p_mid):
        items = []
        for tag, enable in (("A", None), ("B", "selb"), ("C", "CODE1")):
            part = bod[f"composite_{tag.lower()}"]
            top = "VDD"
            if enable:
                top = f"sw{tag.lower()}"
                items.append(_mos("pmos", f"XBS{tag}", top, enable, "VDD", bod["wsw"], bod["lsw"], "bod"))
            mid = f"sc{tag.lower()}"
            items.append(_mos("pmos", f"XB{tag}1", mid, "vl", top, part["w1"], part["l1"], "bod"))
            items.append(_mos("pmos", f"XB{tag}2", p_mid, "vl", mid, part["w2"], part["l2"], "bod"))
        return items

    # while blk masks the trigger its rising hysteresis is off, so that a wake-up from
    # power-down between the two trips of a code comes back on the falling trip (XKFA and
    # XKFB below hold bob healthy meanwhile)
    # the poly of P6's gates beyond their diffusion lies over the well, and couples bob to VDD,
    # which holds back bob's rise while VDD falls; their contacts sit at the channel end only
    out += schmitt("XB", "vl", "bob", bod, bod_pullup, hysteresis="bobh", p6_gate_end=True)
    out += inverter("XBHI", "bob", "bobn", logic["gate"], "bod")
    out += nor2("XBHN", "bobn", "blk", "bobh", logic["gate"], "bod")

    # code decode: selb high (composite B off) for code 11 only
    out += nand2("XCN", "CODE1", "CODE0", "selbn", logic["gate"], "logic")
    out += inverter("XCI", "selbn", "selb", logic["gate"], "logic")

    # reset latch: set while both triggers report a healthy supply, reset on bod unless masked
    # bob drives the pmos next to VDD: it turns healthy first, and on the pmos next to
    # sb it would share the charge of the stack node onto sb while pob is still high
    out += nor2("XSO", "bob", "pob", "sb", logic["gate"], "logic")

    # the set also needs VH up, so that nothing can set the latch while the
    # detector is still off; the weak pull-up keeps that gate's static current low
    gate, weak = logic["gate"], logic["set_pullup"]
    out += [_mos("pmos", "XSNPA", "sn", "sb", "VDD", gate["wp"], gate["lp"], "logic"),
            _mos("pmos", "XSNPB", "sn", "vh", "VDD", weak["w"], weak["l"], "logic"),
            _mos("nmos", "XSNNA", "sn", "sb", "xsn_x", gate["wn"], gate["ln"], "logic"),
            _mos("nmos", "XSNNB", "xsn_x", "vh", "VSS", gate["wn"], gate["ln"], "logic")]
    out += nand2("XRN", "bob", "maskb", "rn", logic["gate"], "logic")
    out += nand2("XLQ", "sn", "qb", "q", logic["gate"], "logic")
    out += nand2("XLB", "rn", "q", "qb", logic["gate"], "logic")
    out += inverter("XOUT", "qb", "RST_N", logic["output"], "logic")

    # power-up hold: while VH is low the latch is held in reset by a path that
    # conducts from the first volt of VDD, whatever the node capacitances; in
    # power-down and its blanking time VH is low by design, so blk switches it
    # off, and the series pmos keeps that from drawing current through XHM
    hold = logic["hold"]
    out += [_mos("pmos", "XHS", "hs", "blk", "VDD", hold["ws"], hold["ls"], "logic"),
            _mos("pmos", "XHP", "hold", "vh", "hs", hold["wp"], hold["lp"], "logic"),
            _mos("nmos", "XHN", "hold", "vh", "VSS", hold["wn"], hold["ln"], "logic"),
            _mos("nmos", "XHM", "hold", "blk", "VSS", hold["wn"], hold["ln"], "logic"),
            _mos("nmos", "XHQ", "q", "hold", "VSS", hold["wq"], hold["lq"], "logic")]

    # collapse in power-down: the detector is off, so cm keeps VDD from the moment PD was
    # honoured. Once VDD falls a PMOS threshold under it, XCP feeds cr, and the NAND pulls the
    # gate of XCP low, which dumps cm onto cr and resets the latch through XCQ. The reset
    # clears pde, so XCS ties cm to VDD again and the NAND lets go. The wells of XCS and XCP
    # sit on cm, so that no junction discharges cm into the falling VDD
    collapse = logic["collapse"]
    out += [_mos("pmos", "XCS", "cm", "pde", "VDD", collapse["ws"], collapse["ls"], "logic", b="cm", well="own"),
            _mos("pmos", "XCP", "cr", "cg", "cm", collapse["wp"], collapse["lp"], "logic", b="cm", well="own"),
            _mos("nmos", "XCC", "VSS", "cm", "VSS", collapse["wc"], collapse["lc"], "logic"),
            _mos("nmos", "XCR", "cr", "cr", "VSS", collapse["wr"], collapse["lr"], "logic"),
            _mos("nmos", "XCQ", "q", "cr", "VSS", collapse["wq"], collapse["lq"], "logic")]
    feedback = {"wp": collapse["wg"], "lp": collapse["lg"], "wn": collapse["wg"], "ln": collapse["lg"]}
    out += nand2("XCG", "cr", "pde", "cg", feedback, "logic")

    # power-down, honoured only while released
    out += nand2("XPN", "PD", "q", "pdeb", logic["gate"], "logic")
    out += inverter("XPI", "pdeb", "pde", logic["gate"], "logic")

    # blanking after power-down: fast charge, then a discharge by a small mirror of
    # M2, so that the blanking time starts only once the detector conducts again. The
    # mirror (8 um long) and XKC (2 by 2 um) end it in some 10 us at 3.3 V, before a
    # supply that falls at 23 V/ms from the moment PD falls reaches the code-00 level
    blank = logic["blank"]
    out.append(_mos("pmos", "XKP", "blk", "pdeb", "VDD", blank["wp"], blank["lp"], "logic"))
    out.append(_mos("nmos", "XKN", "blk", "vm", "VSS", blank["wn"], blank["ln"], "logic"))
    out.append(_mos("nmos", "XKC", "VSS", "blk", "VSS", blank["wc"], blank["lc"], "logic"))

    # in reset there is nothing to mask; without this leakage lifts blk on a slow
    # power-up when hot, and the mask would switch the hold off
    out.append(_mos("nmos", "XKR", "blk", "qb", "VSS", blank["wr"], blank["lr"], "logic"))
    # after PD falls (pdeb high) and while blk is high, bob is held in its healthy state, so
    # the trigger leaves the blanking on its falling trip however slowly it would switch on
    # its own near a trip, and the blanking need only cover the settling of VH. In
    # power-down pdeb is low and the stack draws nothing through the trigger
    out += [_mos("nmos", "XKFA", "bob", "blk", "xkf_x", blank["wf"], blank["lf"], "logic"),
            _mos("nmos", "XKFB", "xkf_x", "pdeb", "VSS", blank["wf"], blank["lf"], "logic")]
    out += inverter("XKI", "blk", "maskb", logic["gate"], "logic")
    return out


FRONT_PORTS = ["VDD", "VSS", "VREF", "CODE1", "CODE0", "pob", "bob"]


def front(sizes, m2_shift=0.0):
    """The detector, both triggers and the code decode of porbod as the subcircuit porbod_front, with
    the trigger outputs as ports, the detector on and the mask off. A source of m2_shift volts between
    the drain and the gate of M2 raises its threshold by that much."""
    tied = {"pde": "VSS", "blk": "VSS"}
    kept = [device for device in devices(sizes)
            if device.group in ("detector", "por", "bod") or device.name.startswith(("XCN", "XCI"))]
    for device in kept:
        device.nets = {key: tied.get(net, net) for key, net in device.nets.items()}
        if device.name == "M2":
            device.nets["g"] = "vm_gate"
    body = spice_lines(kept)
    return "\n".join([".subckt porbod_front " + " ".join(FRONT_PORTS), *body,
                      f"VSHIFT vm vm_gate {m2_shift:g}", ".ends porbod_front"]) + "\n"


def spice(sizes):
    """The porbod subcircuit written straight from the device list, for the sizer's own runs."""
    lines = [".subckt porbod " + " ".join(PORTS), *spice_lines(devices(sizes)), ".ends porbod"]
    return "\n".join(lines) + "\n"


def spice_lines(items):
    lines = []
    for device in items:
        nets = " ".join(device.terminals())
        if device.kind == "res":
            lines.append(f"X{device.name} {nets} {device.model} L={device.l:g}")
        elif device.kind == "cap":
            lines.append(f"X{device.name} {nets} {device.model} W={device.w:g} L={device.l:g}")
        else:
            # the diffusion geometry of the kit's xschem symbol at nf=1, so that these runs match the schematic
            area, perimeter, squares = device.w * 0.29, 2 * (device.w + 0.29), 0.29 / device.w
            lines.append(f"X{device.name} {nets} {device.model} W={device.w:g} L={device.l:g} nf=1 "
                         f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g} nrd={squares:g} nrs={squares:g}")
    return lines
