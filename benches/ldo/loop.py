import cmath
import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import operating  # noqa: E402
from padtripsizer import spice  # noqa: E402

CELL = "ldo"
FEEDBACK = "fb"
REFERENCE = 1.0

# the sweep starts at 1 Hz, which gives gain_dc, and ends far past any crossing of the pass device's gate
START = 1.0
STOP = 10e9
POINTS = 50

MOS = re.compile(r"fet|mos", re.IGNORECASE)


class LoopError(RuntimeError):
    pass


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw)
    return lines


def subcircuit(lines, name=CELL):
    """Index range of the body of subcircuit name, and its ports."""
    start = None
    for number, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name:
            if start is not None:
                raise LoopError(f"the netlist defines subcircuit {name} twice")
            start = number
        elif words[0].lower() == ".ends" and start is not None and number > start:
            header = lines[start].split()[2:]
            ports = []
            for word in header:
                if "=" in word or word.lower() == "params:":
                    break
                ports.append(word.lower())
            return start, number, ports
    if start is None:
        raise LoopError(f"the netlist has no subcircuit {name}")
    raise LoopError(f"subcircuit {name} has no .ends")


def terminals(words):
    """Positions of drain, gate and source among the words of a device line, or None.

    A MOS line or a kit MOS subcircuit gives drain, gate, source; a linear controlled
    source (E or G) gives its output nodes as drain and source and its positive control
    node as the gate, so that ideal stand-ins read like transistors.
    """
    kind = words[0][0].lower()
    if kind == "m" and len(words) >= 6:
        return 1, 2, 3
    if kind == "x":
        nodes = []
        for word in words[1:]:
            if "=" in word or "{" in word or word.lower() == "params:":
                break
            nodes.append(word)
        if len(nodes) == 5 and MOS.search(nodes[-1]):
            return 1, 2, 3
        return None
    if kind in "eg" and len(words) >= 6 and not any(re.search(r"[=(]", word) for word in words[1:5]):
        return 1, 3, 2
    return None


def devices(lines, start, end):
    found = []
    for number in range(start + 1, end):
        words = lines[number].split()
        if not words or words[0][0] in "*.$;":
            continue
        places = terminals(words)
        if places:
            drain, gate, source = (words[place].lower() for place in places)
            found.append({"line": number, "words": words, "gate_at": places[1],
                          "drain": drain, "gate": gate, "source": source})
    return found


def fresh(name, taken):
    candidate = f"{name}_probe"
    while candidate in taken:
        candidate += "_"
    return candidate


def open_loop(text, where):
    """The netlist with a copy of the cell whose loop is cut at one gate net.

    where is "fb" (the gate of the feedback-side input device) or "gate" (the gate of
    the pass device). The copy ldo_open has two more ports: the net that drives the cut,
    then the new net of the gates behind it.
    """
    lines = logical_lines(text)
    start, end, ports = subcircuit(lines)
    if len(ports) != 4:
        raise LoopError(f"subcircuit {CELL} has ports {' '.join(ports)}, not VIN VSS VREF VOUT")
    vin, _, _, vout = ports
    found = devices(lines, start, end)
    taken = set(ports) | {word.lower() for number in range(start + 1, end) for word in lines[number].split()[1:]}

    if where == "fb":
        cut = [device for device in found if device["gate"] == FEEDBACK]
        if not cut:
            raise LoopError(f"no device of subcircuit {CELL} has its gate on net {FEEDBACK}")
        net = FEEDBACK
    else:
        cut = [device for device in found if {device["drain"], device["source"]} == {vin, vout}]
        if not cut:
            raise LoopError(f"subcircuit {CELL} has no pass device between {vin} and {vout}")
        gates = {device["gate"] for device in cut}
        if len(gates) > 1:
            raise LoopError(f"the pass devices of subcircuit {CELL} have gates on {' and '.join(sorted(gates))}")
        net = gates.pop()
    if net in ports:
        raise LoopError(f"net {net} is a port of subcircuit {CELL}, so the probe cannot cut it inside")

    behind = fresh(net, taken)
    for device in cut:
        words = list(device["words"])
        words[device["gate_at"]] = behind
        lines[device["line"]] = " ".join(words)

    header = lines[start].split()
    lines[start] = " ".join([header[0], f"{CELL}_open", *header[2:2 + len(ports)], net, behind, *header[2 + len(ports):]])
    return "\n".join(lines) + "\n", net, behind


def deck(netlist, header, where, net, behind, vdd, iload, cload, start=""):
    return f"""* ldo loop testbench, Tian probe between net {net} and the gates behind it ({where})
.include "{header}"
{netlist}
vsupply vin 0 {vdd}
vref vref 0 {REFERENCE}
xdut vin 0 vref vout driver behind {CELL}_open
iload vout 0 {iload}
cload vout 0 {cload}

* Tian probe: a 0 V source and a 0 A source at DC, so the loop stays closed for the
* bias and the operating point is that of the uncut cell; the two AC runs, one by
* voltage and one by current injection, give the return ratio with the loading of
* both sides of the cut
vsense node driver 0
vinject behind node dc 0 ac 1
iinject 0 node dc 0 ac 0

* the DC solver alone has settled this loop with VOUT above VIN or not at all, so
* every node starts from the end of the ramp, and the script checks VOUT and fb
{start}

.control
set noaskquit
set wr_singlescale
op
let vout_op = v(vout)
let vin_op = v(vin)
let fb_op = v({"driver" if where == "fb" else "xdut." + operating.FEEDBACK.split(".")[-1]})
print vout_op vin_op fb_op

ac dec {POINTS} {START} {STOP}
let voltage_ratio = -v(driver) / v(behind)
alter @vinject[acmag] = 0
alter @iinject[acmag] = 1
ac dec {POINTS} {START} {STOP}
* the current ratio i(vsense) / -i(vinject) is written out in the formula, since
* -i(vinject) is exactly 0 where the gate side is an ideal control input
let forward = ac1.voltage_ratio
let back = i(vsense)
let through = -i(vinject)
let loop = (forward * back - through) / (forward * through + back + 2 * through)
let loop_real = real(loop)
let loop_imaginary = imag(loop)
wrdata loop_{where}.txt loop_real loop_imaginary
.endc

.end
"""


def read_loop(path):
    points = []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        try:
            frequency, real, imaginary = (float(word) for word in words[:3])
        except ValueError:
            continue
        points.append((frequency, complex(real, imaginary)))
    if len(points) < 2:
        raise LoopError(f"{path} holds no loop gain")
    return points


def margins(points):
    """Gain in dB at the first point, and (frequency, phase margin) at every unity crossing."""
    gains = [20 * math.log10(abs(value)) for _, value in points]
    phases = [math.degrees(cmath.phase(value)) for _, value in points]

    # unwrap from the first point; a loop that starts near 180 degrees feeds back positively
    unwrapped = [phases[0]]
    for phase in phases[1:]:
        step = phase - unwrapped[-1]
        unwrapped.append(unwrapped[-1] + step - 360 * round(step / 360))
    if abs(unwrapped[0]) > 90:
        raise LoopError(f"the loop gain starts at {unwrapped[0]:.0f} degrees, so the loop feeds back positively")

    crossings = []
    for k in range(len(points) - 1):
        low, high = gains[k], gains[k + 1]
        if low == 0 or low * high < 0:
            share = low / (low - high) if low != high else 0.0
            frequency = math.exp(math.log(points[k][0]) + share * math.log(points[k + 1][0] / points[k][0]))
            phase = unwrapped[k] + share * (unwrapped[k + 1] - unwrapped[k])
            crossings.append((frequency, 180 + phase))
    return gains[0], crossings


def probe(netlist_text, header, where, folder, settings, seed, nodes):
    netlist, net, behind = open_loop(netlist_text, where)
    inside = f"xdut.{net}"
    start = operating.nodeset(nodes, {inside: ["driver", "node", "behind"]})
    text = deck(netlist, header, where, net, behind, settings["vdd"], settings["iload"], settings["cload"], start)
    values = spice.run(text, folder, expect=["vout_op", "vin_op", "fb_op"], name=f"loop_{where}", seed=seed,
                       gmin_may_fail=True)
    operating.check(values["vin_op"], values["vout_op"], values["fb_op"], f"probe at {where}")
    gain, crossings = margins(read_loop(Path(folder) / f"loop_{where}.txt"))
    if not crossings:
        raise LoopError(f"probe at {where}: the loop gain has no unity-gain crossing from {START:g} Hz to "
                        f"{STOP:g} Hz (gain {gain:.1f} dB at {START:g} Hz)")
    return gain, min(crossings, key=lambda crossing: crossing[1])


def environment():
    names = ["NETLIST", "HEADER", "DIR", "VDD", "ILOAD", "CLOAD"]
    missing = [f"SIGNOFF_{name}" for name in names if not os.environ.get(f"SIGNOFF_{name}")]
    if missing:
        raise LoopError(f"{', '.join(missing)} not set")
    return {name.lower(): os.environ[f"SIGNOFF_{name}"] for name in names}


def main():
    try:
        settings = environment()
        seed = int(os.environ.get("SIGNOFF_SEED") or 1)
        netlist = Path(settings["netlist"])
        if not netlist.is_file():
            raise LoopError(f"netlist {netlist} is missing")
        text = netlist.read_text(errors="replace")
        header = str(Path(settings["header"]).resolve())
        folder = Path(settings["dir"])

        for where in ("fb", "gate"):
            open_loop(text, where)

        nodes = operating.settle(header, netlist.resolve(), folder, settings["vdd"], settings["iload"],
                                 settings["cload"], seed)
        results = {where: probe(text, header, where, folder, settings, seed, nodes) for where in ("fb", "gate")}
    except (LoopError, operating.OperatingError, spice.SimulationError) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1

    for where, (gain, (frequency, margin)) in results.items():
        print(f"gain_dc_{where} = {gain:.4f}")
        print(f"unity_{where}_mhz = {frequency / 1e6:.6g}")
        print(f"phase_margin_{where} = {margin:.4f}")
    print(f"gain_dc = {results['fb'][0]:.4f}")
    print(f"phase_margin = {min(margin for _, (_, margin) in results.values()):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
