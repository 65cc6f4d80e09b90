"""Schematics, symbols and SPICE netlists of porbod and ldo, drawn from their device lists."""

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

import jinja2

from padtripsizer.circuit import PORTS, devices

ROOT = Path(__file__).resolve().parents[1]
SIZES = Path("designs/porbod/sizes.json")
SCHEMATIC = Path("xschem/porbod.sch")
SYMBOL = Path("xschem/porbod.sym")
NETLIST = Path("netlist/porbod.spice")
CELL = "porbod"

KIT_PREFIX = "sky130_fd_pr__"
KIT_LIBRARY = "sky130_fd_pr"
XSCHEM_VERSION = "3.4.7"
XSCHEM_FLAGS = ["-n", "-s", "-q", "-x", "-r"]

# multiplier fields each kit symbol expects besides W and L
MULTIPLIERS = {"nmos": ["nf=1", "mult=1"], "pmos": ["nf=1", "mult=1"], "res": ["mult=1"], "cap": ["MF=1"]}

# drawing grid
PORT_PITCH = 40
GROUP_X = 400
DEVICE_X = 560
COLUMN_PITCH = 400
ROW_PITCH = 220
COLUMNS = 6
GROUP_GAP = 160
STUB = 40
RIGHT_STUB = 140

TEMPLATES = jinja2.Environment(
    loader=jinja2.FileSystemLoader(Path(__file__).with_name("templates")),
    undefined=jinja2.StrictUndefined,
    keep_trailing_newline=True,
)


class NetlistError(Exception):
    pass


class _Fields(dict):
    """Sizes section that names the whole path of a missing field."""

    def __init__(self, data, where, source):
        super().__init__({key: _Fields(value, f"{where}{key}.", source) if isinstance(value, dict) else value
                          for key, value in data.items()})
        self.where = where
        self.source = source

    def __missing__(self, key):
        raise NetlistError(f"{self.source}: missing field '{self.where}{key}'")


def load_devices(path):
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise NetlistError(f"sizes file {path} does not exist") from None
    except (OSError, ValueError) as error:
        raise NetlistError(f"sizes file {path} cannot be read: {error}") from None
    if not isinstance(data, dict):
        raise NetlistError(f"sizes file {path} does not hold a JSON object")
    try:
        device_list = devices(_Fields(data, "", path))
    except (TypeError, AttributeError) as error:
        raise NetlistError(f"sizes file {path} is malformed: {error}") from None
    check_devices(device_list, path)
    return device_list


def check_devices(device_list, source):
    names = set()
    for device in device_list:
        if device.name in names:
            raise NetlistError(f"{source}: device {device.name} appears twice")
        names.add(device.name)
        for label, value in (("W", device.w), ("L", device.l)):
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise NetlistError(f"{source}: device {device.name} has {label}={value!r}, not a positive number")


def number(value):
    return f"{value:.6f}".rstrip("0").rstrip(".")


def kit_symbol(model):
    if not model.startswith(KIT_PREFIX):
        raise NetlistError(f"model {model} is not a {KIT_LIBRARY} device")
    return f"{KIT_LIBRARY}/{model[len(KIT_PREFIX):]}.sym"


def pdk_xschem():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise NetlistError("PDK_ROOT is not set")
    path = Path(pdk_root) / "sky130A" / "libs.tech" / "xschem"
    if not path.is_dir():
        raise NetlistError(f"no xschem library for sky130A under {pdk_root}")
    return path


def symbol_pins(path):
    """Pin names and centres of an xschem symbol, in the order xschem netlists them."""
    pins = []
    for match in re.finditer(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{[^}]*?name=(\w+)", Path(path).read_text(), re.MULTILINE):
        x1, y1, x2, y2 = (float(value) for value in match.groups()[:4])
        pins.append((match.group(5), (x1 + x2) / 2, (y1 + y2) / 2))
    if not pins:
        raise NetlistError(f"symbol {path} has no pins")
    return pins


def kit_pins(model):
    path = pdk_xschem() / kit_symbol(model)
    if not path.is_file():
        raise NetlistError(f"no xschem symbol {path.name} in the PDK for model {model}")
    return [(name.lower(), x, y) for name, x, y in symbol_pins(path)]


def port_sides(device_list, ports=PORTS):
    """Place each port on a side of the symbol from what it connects to."""
    sides = {}
    for port in ports:
        terminals = [(device.kind, key) for device in device_list for key, net in device.nets.items() if net == port]
        if not terminals:
            raise NetlistError(f"port {port} connects to no device")
        if ("pmos", "b") in terminals:
            sides[port] = "top"
        elif ("nmos", "b") in terminals:
            sides[port] = "bottom"
        elif all(kind in ("nmos", "pmos") and key == "g" for kind, key in terminals):
            sides[port] = "left"
        else:
            sides[port] = "right"
    return sides


DIRECTIONS = {"top": "inout", "bottom": "inout", "left": "in", "right": "out"}
PORT_SYMBOLS = {"inout": "iopin.sym", "in": "ipin.sym", "out": "opin.sym"}


def render_schematic(device_list, command, cell=CELL, ports=PORTS):
    texts = [{"body": f"{cell} schematic", "x": 0, "y": -200, "size": 0.8},
             {"body": f"generated by {command}", "x": 0, "y": -140, "size": 0.3}]
    wires, instances = [], []

    # ports
    sides = port_sides(device_list, ports)
    for index, port in enumerate(ports, start=1):
        instances.append({"symbol": PORT_SYMBOLS[DIRECTIONS[sides[port]]], "x": 0, "y": index * PORT_PITCH, "flip": 0,
                          "attributes": [f"name=p{index}", f"lab={port}", f"sim_pinnumber={index}"]})

    # devices, one band of rows per group
    groups = {}
    for device in device_list:
        groups.setdefault(device.group or "ungrouped", []).append(device)
    top = 0
    label_index = 0
    for group, members in groups.items():
        texts.append({"body": group, "x": GROUP_X, "y": top, "size": 0.6})
        for position, device in enumerate(members):
            row, column = divmod(position, COLUMNS)
            x = DEVICE_X + column * COLUMN_PITCH
            y = top + 140 + row * ROW_PITCH
            attributes = [f"name={device.name}"]
            if device.kind != "res":
                attributes.append(f"W={number(device.w)}")
            multipliers = MULTIPLIERS[device.kind]
            if getattr(device, "mult", 1) != 1:
                multipliers = [f"mult={device.mult}" if item == "mult=1" else item for item in multipliers]
            attributes += [f"L={number(device.l)}", *multipliers,
                           f"model={device.model[len(KIT_PREFIX):]}", "spiceprefix=X"]
            instances.append({"symbol": kit_symbol(device.model), "x": x, "y": y, "flip": 0, "attributes": attributes})
            for pin, pin_x, pin_y in kit_pins(device.model):
                if pin not in device.nets:
                    raise NetlistError(f"device {device.name} has no net for pin {pin} of {device.model}")
                # right-hand pins reach past the size annotations that kit symbols print there
                if abs(pin_x) >= abs(pin_y):
                    reach = RIGHT_STUB if pin_x > 0 else STUB
                    end_x, end_y = pin_x + math.copysign(reach, pin_x), pin_y
                else:
                    end_x, end_y = pin_x, pin_y + math.copysign(STUB, pin_y)
                net = device.nets[pin]
                wires.append({"x1": number(x + pin_x), "y1": number(y + pin_y),
                              "x2": number(x + end_x), "y2": number(y + end_y), "net": net})
                label_index += 1
                instances.append({"symbol": "lab_pin.sym", "x": number(x + end_x), "y": number(y + end_y),
                                  "flip": 0 if end_x < pin_x else 1,
                                  "attributes": [f"name=l{label_index}", "sig_type=std_logic", f"lab={net}"]})
        top += math.ceil(len(members) / COLUMNS) * ROW_PITCH + GROUP_GAP

    return TEMPLATES.get_template("porbod.sch.j2").render(
        version=XSCHEM_VERSION, texts=texts, wires=wires, instances=instances)


def render_symbol(device_list, command, order=PORTS):
    sides = port_sides(device_list, order)
    placed = {side: [port for port in order if sides[port] == side] for side in ("top", "bottom", "left", "right")}
    width = 20 * max(4, len(placed["top"]) + 1, len(placed["bottom"]) + 1)
    height = 20 * max(2, len(placed["left"]), len(placed["right"]))
    pins = []
    for side, ports in placed.items():
        for index, port in enumerate(ports):
            offset = 40 * index - 20 * (len(ports) - 1)
            if side in ("top", "bottom"):
                sign = -1 if side == "top" else 1
                pin = {"x": offset, "y": sign * (height + 20), "edge_x": offset, "edge_y": sign * height,
                       "text_x": offset + 4, "text_y": -height + 4 if sign < 0 else height - 16, "text_flip": 0}
            else:
                sign = -1 if side == "left" else 1
                pin = {"x": sign * (width + 20), "y": offset, "edge_x": sign * width, "edge_y": offset,
                       "text_x": sign * (width - 5), "text_y": offset - 6, "text_flip": 0 if sign < 0 else 1}
            pins.append({"name": port, "direction": DIRECTIONS[side], **pin})
    pins.sort(key=lambda pin: order.index(pin["name"]))
    return TEMPLATES.get_template("porbod.sym.j2").render(
        version=XSCHEM_VERSION, width=width, height=height, pins=pins, command=command)


def run_xschem(schematic, netlist, subckt=True):
    """Netlist a schematic with xschem and the PDK's xschemrc; return what xschem printed."""
    executable = shutil.which("xschem")
    if executable is None:
        raise NetlistError("xschem is not on PATH")
    rcfile = pdk_xschem() / "xschemrc"
    if not rcfile.is_file():
        raise NetlistError(f"no xschemrc at {rcfile}")

    # xschem can exit 1 without a netlist when HOME has no .xschem folder
    (Path.home() / ".xschem").mkdir(exist_ok=True)

    settings = f"set undo_type memory; set top_is_subckt {int(subckt)}; set bespice_listen_port {{}}"
    netlist = Path(netlist)
    netlist.unlink(missing_ok=True)
    command = [executable, *XSCHEM_FLAGS, "--rcfile", str(rcfile), "--tcl", settings,
               "-o", str(netlist.parent.resolve()), "-N", netlist.name, str(Path(schematic).resolve())]
    # run beside the schematic so that xschem finds the project's own symbols there
    try:
        result = subprocess.run(command, capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=120,
                                cwd=Path(schematic).resolve().parent)
    except subprocess.TimeoutExpired:
        raise NetlistError(f"xschem took over 120 s on {schematic}") from None
    printed = result.stdout + result.stderr
    if result.returncode != 0:
        raise NetlistError(f"xschem exited {result.returncode} on {schematic}:\n{printed}")
    if not netlist.is_file() or not netlist.stat().st_size:
        raise NetlistError(f"xschem wrote no netlist for {schematic}:\n{printed}")
    text = netlist.read_text()
    if "Symbol not found" in printed or "IS MISSING" in text:
        raise NetlistError(f"xschem could not resolve every symbol of {schematic}:\n{printed}")
    return printed


@dataclass
class Instance:
    name: str
    nets: list
    model: str
    parameters: dict


@dataclass
class Subcircuit:
    name: str
    ports: list
    instances: dict


TOKEN = re.compile(r"[^\s=]+='[^']*'|[^\s=]+=\"[^\"]*\"|\S+")


def read_netlist(text):
    """Subcircuits of a SPICE netlist, keyed by name, with top-level instances under ''."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation line with nothing to continue: {raw}")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    top = Subcircuit("", [], {})
    subcircuits, current = {}, None
    for line in lines:
        tokens = TOKEN.findall(line)
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"nested .subckt {tokens[1]} inside {current.name}")
            current = Subcircuit(tokens[1], [token for token in tokens[2:] if "=" not in token], {})
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(".ends without .subckt")
            subcircuits[current.name] = current
            current = None
        elif keyword.startswith("x"):
            positional = [token for token in tokens if "=" not in token]
            parameters = dict(token.split("=", 1) for token in tokens if "=" in token)
            if len(positional) < 3:
                raise NetlistError(f"instance line without nets and model: {line}")
            (current or top).instances[tokens[0]] = Instance(tokens[0], positional[1:-1], positional[-1], parameters)
        elif keyword.startswith("."):
            continue
        else:
            raise NetlistError(f"unexpected line in netlist: {line}")
    if current is not None:
        raise NetlistError(f"subcircuit {current.name} has no .ends")
    if top.instances:
        subcircuits[""] = top
    return subcircuits


def check_netlist(text, device_list, name=CELL, ports=PORTS):
    subcircuits = read_netlist(text)
    if name not in subcircuits:
        raise NetlistError(f"netlist has no .subckt {name}")
    cell = subcircuits[name]
    if cell.ports != ports:
        raise NetlistError(f".subckt {name} has ports {' '.join(cell.ports)}, expected {' '.join(ports)}")
    expected = {"X" + device.name for device in device_list}
    if set(cell.instances) != expected:
        raise NetlistError(f"netlist instances differ from the device list: missing "
                           f"{sorted(expected - set(cell.instances))}, extra {sorted(set(cell.instances) - expected)}")
    return cell


def relative(path):
    path = Path(path).resolve()
    try:
        return path.relative_to(ROOT).as_posix()
    except ValueError:
        return str(path)


def build(device_list, root, command, cell=CELL, ports=PORTS):
    """Write the schematic, symbol and netlist of a device list under root."""
    root = Path(root)
    paths = {"schematic": SCHEMATIC, "symbol": SYMBOL, "netlist": NETLIST}
    if cell != CELL:
        paths = {"schematic": Path(f"xschem/{cell}.sch"), "symbol": Path(f"xschem/{cell}.sym"),
                 "netlist": Path(f"netlist/{cell}.spice")}
    schematic, symbol, netlist = (root / paths[key] for key in ("schematic", "symbol", "netlist"))
    check_devices(device_list, "device list")
    schematic.parent.mkdir(parents=True, exist_ok=True)
    netlist.parent.mkdir(parents=True, exist_ok=True)
    symbol.write_text(render_symbol(device_list, command, ports))
    schematic.write_text(render_schematic(device_list, command, cell, ports))

    with tempfile.TemporaryDirectory() as scratch:
        raw = Path(scratch) / netlist.name
        printed = run_xschem(schematic, raw)
        text = raw.read_text()

    # xschem records the absolute schematic path, which differs on every machine
    text = re.sub(r"^\*\* sch_path: .*$", f"** sch_path: {paths['schematic'].as_posix()}", text, flags=re.MULTILINE)
    xschem_command = " ".join(["xschem", *XSCHEM_FLAGS, "--rcfile", "$PDK_ROOT/sky130A/libs.tech/xschem/xschemrc",
                               paths["schematic"].as_posix()])
    text = f"* generated by {command} ({xschem_command})\n" + text
    check_netlist(text, device_list, cell, ports)
    netlist.write_text(text)
    return printed


LDO_SIZES = Path("designs/ldo/sizes.json")


def load_ldo(path):
    from padtripsizer import ldo
    try:
        data = json.loads(Path(path).read_text())
        device_list = ldo.devices(data)
    except FileNotFoundError:
        raise NetlistError(f"sizes file {path} does not exist") from None
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise NetlistError(f"sizes file {path} cannot be read: {error}") from None
    check_devices(device_list, path)
    return device_list


def is_ldo(path):
    try:
        return json.loads(Path(path).read_text()).get("block") == "ldo"
    except (OSError, ValueError, AttributeError):
        return False


def build_one(sizes):
    command = f"python -m padtripsizer.netlist {relative(sizes)}"
    if is_ldo(sizes):
        from padtripsizer import ldo
        printed = build(load_ldo(sizes), ROOT, command, ldo.CELL, ldo.PORTS)
        return printed, [Path(f"xschem/{ldo.CELL}.sch"), Path(f"xschem/{ldo.CELL}.sym"), Path(f"netlist/{ldo.CELL}.spice")]
    return build(load_devices(sizes), ROOT, command), [SCHEMATIC, SYMBOL, NETLIST]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m padtripsizer.netlist", description=__doc__)
    parser.add_argument("sizes", nargs="?", help=f"sizes file (default: {SIZES} and then {LDO_SIZES})")
    arguments = parser.parse_args(argv)
    files = [arguments.sizes] if arguments.sizes else [str(ROOT / SIZES), str(ROOT / LDO_SIZES)]
    for sizes in files:
        try:
            printed, written = build_one(sizes)
        except NetlistError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        sys.stdout.write(printed)
        for path in written:
            print(f"wrote {path.as_posix()}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
