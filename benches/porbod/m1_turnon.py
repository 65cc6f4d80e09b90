import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]

# import the package from this tree even when the venv holds another tree's editable install
sys.path.insert(0, str(ROOT))

from padtripsizer import kit, spice
from padtripsizer.spice import SimulationError

SIZES = ROOT / "designs" / "porbod" / "sizes.json"
VREF = 1.02
VSD = 1.0
CURRENTS = (20e-9, 50e-9, 200e-9, 1e-6, 5e-6)
SWEEPS = {
    "m1_sf_m40": ("sf", -40, [(w, l) for l in (0.5, 1.0) for w in (20.0, 40.0, 80.0)]),
    "m1_tt_50": ("tt", 50, [(20.0, 0.5), (20.0, 1.0)]),
    "m1_fs_125": ("fs", 125, [(20.0, 0.5), (20.0, 1.0)]),
}
RESISTOR_RUN = ("r0_sf_m40", "sf", -40)


def tag(w, l, current):
    return f"w{w:g}_l{l:g}_i{current * 1e9:g}n".replace(".", "p")


def device(name, drain, w, l):
    area, perimeter, squares = w * 0.29, 2 * (w + 0.29), 0.29 / w
    return (f"X{name} {drain} g vs vs {kit.PMOS} W={w:g} L={l:g} nf=1 "
            f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g} nrd={squares:g} nrs={squares:g}")


def sweep_deck(process, temperature, sizes):
    lines = [f"m1 turn-on, {process} {temperature} C, vsd {VSD:g} V", ""]
    lines += kit.model_lines(process)
    lines += ["", f".temp {temperature}", "", "vsrc vs 0 3", "vsg vs g 0"]
    measures = []
    for index, (w, l) in enumerate(sizes):
        lines.append(device(f"M{index}", f"d{index}", w, l))
        lines.append(f"vd{index} d{index} 0 {3 - VSD:g}")
        for current in CURRENTS:
            measures.append(f"meas dc {tag(w, l, current)} when i(vd{index})={current:g}")
    lines += ["", ".control", "dc vsg 0 2.0 0.0005"] + measures
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def resistor_deck(process, temperature, length, width):
    lines = [f"r0 resistance, {process} {temperature} C, res_xhigh_po {width:g} by {length:g}", ""]
    lines += kit.model_lines(process)
    lines += ["", f".temp {temperature}", "", "vp p 0 2.2", "vm m 0 2.15",
              f"xr0 p m 0 {kit.resistor(width)} L={length:g}", "",
              ".control", "op", "let r0_50mv = (v(p) - v(m)) / i(vm)", "print r0_50mv",
              "dc vm 2.19 1.9 -0.01", "let r0 = (v(p) - v(m)) / i(vm)", "print v(m) r0", ".endc", ".end", ""]
    return "\n".join(lines)


def resistor_size(text):
    detector = json.loads(text)["detector"]
    return figure(detector, "r0_l"), figure(detector, "r_w")


def figure(values, name):
    if name not in values:
        raise SimulationError(f"{name} is missing")
    return spice.number(name, str(values[name]))


def vsg_rows(values, sizes):
    return [(w, l, [figure(values, tag(w, l, current)) for current in CURRENTS]) for w, l in sizes]


def turn_on(vsg, current, r0, vref=VREF):
    return vref + vsg + current * r0


def turn_on_rows(rows, r0, vref=VREF):
    return [(w, l, [turn_on(vsg, current, r0, vref) for vsg, current in zip(values, CURRENTS)])
            for w, l, values in rows]


def current_label(current):
    return f"{current * 1e9:g} nA" if current < 1e-6 else f"{current * 1e6:g} uA"


def table(title, first, rows):
    header = [first, "L (um)"] + [current_label(current) for current in CURRENTS]
    body = [[label, f"{l:g}"] + [f"{value:.3f}" for value in values] for label, l, values in rows]
    widths = [max(len(line[column]) for line in [header] + body) for column in range(len(header))]
    lines = [title]
    for line in [header] + body:
        lines.append("  ".join(cell.rjust(width) for cell, width in zip(line, widths)))
    return "\n".join(lines)


def main(arguments):
    if len(arguments) != 1:
        print("usage: m1_turnon.py OUTDIR", file=sys.stderr)
        return 2
    folder = Path(arguments[0])

    try:
        length, width = resistor_size(SIZES.read_text())

        # vsg sweeps
        rows = {}
        for name, (process, temperature, sizes) in SWEEPS.items():
            deck = sweep_deck(process, temperature, sizes)
            expect = [tag(w, l, current) for w, l in sizes for current in CURRENTS]
            values = spice.run(deck, folder / name, expect=expect, name=name)
            rows[name] = vsg_rows(values, sizes)

        # r0 at 50 mV
        name, process, temperature = RESISTOR_RUN
        deck = resistor_deck(process, temperature, length, width)
        r0 = figure(spice.run(deck, folder / name, expect=["r0_50mv"], name=name), "r0_50mv")
    except (OSError, KeyError, ValueError, kit.KitError, SimulationError) as error:
        print(f"m1_turnon: {error}", file=sys.stderr)
        return 1

    # tables
    sf = [(f"{w:g}", l, values) for w, l, values in rows["m1_sf_m40"]]
    corners = [(f"{process}, {temperature} C", l, values)
               for name, (process, temperature, _) in SWEEPS.items() if name != "m1_sf_m40"
               for _, l, values in rows[name]]
    turn = [(f"{w:g}", l, values) for w, l, values in turn_on_rows(rows["m1_sf_m40"], r0)]
    print(table(f"VSG (V) of M1 at sf, -40 C, VSD {VSD:g} V", "W (um)", sf))
    print()
    print(table(f"VSG (V) of M1 at W 20 um in the other corners, VSD {VSD:g} V", "corner", corners))
    print()
    print(f"R0 {r0:.0f} ohm (res_xhigh_po {width:g} by {length:g} um, sf, -40 C, 50 mV)")
    print(table(f"turn-on VDD (V) at sf, -40 C, VREF {VREF:g} V, R0 {r0 / 1e3:.1f} kohm", "W (um)", turn))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
