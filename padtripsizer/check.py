import argparse
import json
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from . import circuit, kit, size, spice

ROOT = Path(__file__).resolve().parents[1]
LEVELS = ("release", "bod00", "bod10", "bod11")
LIMIT = 0.060
TOP = 3.6
STEP = 0.004
POINTS = int(round(TOP / STEP)) + 1

# level, code, swept up; the release is the only level met on a rising supply
SWEEPS = {"release": ("00", True), "bod00": ("00", False), "bod10": ("10", False), "bod11": ("11", False)}

# nodes that hold state, pinned by nodeset to the side each one was last seen on
LATCH = ("q", "qb")
TRIGGERS = ("pob", "bob")
STATE_NODES = LATCH + TRIGGERS
PIN_REFRESH = 12
LOGIC_FLOOR = 1.0

# points that a sweep still runs past the first edge that its level is read from, so that the
# edge is kept where the printed values round RST_N onto VDD/2
TAIL = 2


class CheckError(RuntimeError):
    pass


def sweep_block(level):
    code, rising = SWEEPS[level]
    start, step = (0.0, STEP) if rising else (TOP, -STEP)

    # reset state below both trips on the way up, released state above them on the way down
    high = {"q": not rising, "qb": rising, "pob": rising, "bob": rising}

    # a high pin must stay under VDD until its next refresh, or its drain junctions
    # conduct and the release of the pin can throw the latch
    slack = 0.0 if rising else (PIN_REFRESH - 1) * STEP
    pins = []
    for node in STATE_NODES:
        pins += [f"    let pin = rail * const.{node}_high", f"    alterparam pin_{node} = $&pin"]
    tracks = []
    for node in STATE_NODES:
        tracks += [f"    let {node}_now = v(xdut.{node}) gt supply / 2",
                   f"    let moved = moved + abs({node}_now - const.{node}_high)"]
    triggers = [f"      let const.{node}_high = {node}_now" for node in TRIGGERS]
    latch = [f"      let const.{node}_high = {node}_now" for node in LATCH]
    before, after = ("lt", "gt") if rising else ("gt", "lt")
    lines = [f"let {node}_high = {int(high[node])}" for node in STATE_NODES] + [
        "let seen = 0",
        "let last = 0",
        "let past = 0",
        "let k = 0",
        "let refresh = 0",
        "let retried = 0",
        f"while k lt {POINTS}",
        f"  let supply = {start} + k * {step}",
        "  if refresh le 0",
        f"    let rail = supply - {slack}",
        "    if rail lt 0",
        "      let rail = 0",
        "    end",
        *pins,
        f"    alterparam code1 = {code[0]}",
        f"    alterparam code0 = {code[1]}",
        "    reset",
        f"    let refresh = {PIN_REFRESH}",
        "  end",
        "  alter vsup dc = $&supply",
        "  op",
        "  let moved = 0",
        f"  if supply ge {LOGIC_FLOOR}",
        *tracks,
        "  end",
        # when a node leaves its pinned side, the point is solved once more with the
        # triggers pinned where they went and the latch where it was, so that only a
        # latch that its inputs force can change state
        "  if moved gt 0",
        "    let const.refresh = 0",
        "  end",
        "  if moved gt 0 and retried eq 0",
        *triggers,
        "    let const.retried = 1",
        "  else",
        "    if moved gt 0",
        *triggers,
        *latch,
        "    end",
        "    let out = v(rst_n)",
        f"    echo {level} $&supply $&out",
        "    let const.retried = 0",
        "    let const.refresh = refresh - 1",
        "    let const.k = k + 1",
        # the points after the level's edge do not enter it, so the sweep stops TAIL points on
        f"    if supply ge {LOGIC_FLOOR}",
        "      let gap = out - supply / 2",
        "      if gap ne 0",
        f"        if seen gt 0 and last {before} 0 and gap {after} 0 and past eq 0",
        "          let const.past = 1",
        "        end",
        "        let const.seen = 1",
        "        let const.last = gap",
        "      end",
        "    end",
        "    if past gt 0",
        "      let const.past = past + 1",
        "    end",
        f"    if past gt {TAIL}",
        f"      let const.k = {POINTS}",
        "    end",
        "  end",
        "  destroy all",
        "end",
    ]
    return "\n".join(lines)


def sweep_deck(sizes, target, levels=LEVELS):
    """DC operating points of RST_N every STEP volts of VDD, one sweep per level."""
    corner = target["corner"]

    # ngspice's dc command extrapolates every device from the last two points, and a trip
    # anywhere in the block then knocks the reset latch into its other state; these are
    # single op runs instead, each started from nodesets on the state that the sweep holds
    nodeset = " ".join(f"v(xdut.{node})={{pin_{node}}}" for node in STATE_NODES)
    parameters = " ".join(f"pin_{node}=0" for node in STATE_NODES)
    blocks = "\n".join(sweep_block(level) for level in levels)

    # itl1 is raised because below about 0.6 V of VDD many points otherwise fall back on gmin stepping
    return f"""porbod dc levels at {corner['process']} {corner['temp']} C
{chr(10).join(kit.model_lines(corner['process']))}
.temp {corner['temp']}
{circuit.spice(sizes)}
.param {parameters} code1=0 code0=0
vsup vdd 0 0
vref vref 0 {corner['vref']}
vpd pd 0 0
ecode1 code1 0 vdd 0 {{code1}}
ecode0 code0 0 vdd 0 {{code0}}
xdut vdd 0 vref code1 code0 pd rst_n porbod
.nodeset {nodeset}
.option reltol=1e-4 itl1=500
.control
{blocks}
.endc
.end
"""


def read_sweeps(text, levels=LEVELS):
    """{level: ([VDD], [RST_N])} in sweep order from a sweep log. A sweep stops once it is past the
    edge that its level is read from, so a short one must hold that edge."""
    found = {level: ([], []) for level in levels}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] in found:
            try:
                supply, output = float(words[1]), float(words[2])
            except ValueError:
                continue
            found[words[0]][0].append(supply)
            found[words[0]][1].append(output)
    for level, (supplies, outputs) in found.items():
        whole = len(supplies) == POINTS
        stopped = len(supplies) < POINTS and crossing(supplies, outputs, SWEEPS[level][1], LOGIC_FLOOR) is not None
        if not (whole or stopped):
            raise CheckError(f"sweep {level} printed {len(supplies)} of {POINTS} points")
    return found


def crossing(supplies, outputs, rising, floor=0.0):
    """VDD where the output first crosses VDD/2 in the sweep's order, upwards or downwards; None if it never does.
    Points below floor, and points exactly on VDD/2 such as VDD = 0, are left out."""
    points = [(supply, output - supply / 2) for supply, output in zip(supplies, outputs)
              if supply >= floor and output != supply / 2]
    for (v0, d0), (v1, d1) in zip(points, points[1:]):
        if (d0 < 0 < d1) if rising else (d0 > 0 > d1):
            return v0 + (v1 - v0) * d0 / (d0 - d1)
    return None


def simulate(sizes, target, folder, levels=LEVELS):
    """Levels in volts of VDD from the DC sweeps, None where RST_N never crosses."""
    # a point that ngspice gave up on is missing from the sweep that read_sweeps counts
    spice.run(sweep_deck(sizes, target, levels), folder, name="sweep", gmin_may_fail=True)
    sweeps = read_sweeps((Path(folder) / "sweep.log").read_text(), levels)

    # the release is RST_N going high on the way up, every assert RST_N going low on the way down
    return {level: crossing(*sweeps[level], rising=SWEEPS[level][1], floor=LOGIC_FLOOR) for level in levels}


def worst(errors):
    """The error of largest size, with its sign."""
    return max(errors, key=abs)


def within(errors, limit=LIMIT):
    return all(abs(error) <= limit + 1e-9 for error in errors)


def judge(predicted, simulated):
    """Errors in volts by level, and the reason the case misses, or None."""
    errors = {}
    for level in LEVELS:
        if predicted.get(level) is not None and simulated.get(level) is not None:
            errors[level] = predicted[level] - simulated[level]
    no_equation = [level for level in LEVELS if predicted.get(level) is None]
    no_crossing = [level for level in LEVELS if simulated.get(level) is None]
    if no_equation:
        return errors, f"the equations give no {', '.join(no_equation)}"
    if no_crossing:
        return errors, f"RST_N never crosses VDD/2 for {', '.join(no_crossing)}"
    if not within(errors.values()):
        level = max(errors, key=lambda name: abs(errors[name]))
        return errors, f"{level} off by {errors[level] * 1e3:+.0f} mV"
    return errors, None


def check_case(path, target, folder):
    """One row of the table: status ok, miss or error, with levels, errors and reason."""
    folder = Path(folder)
    row = {"case": path.stem, "path": str(path), "predicted": {}, "simulated": {}, "errors": {}, "reason": None}
    try:
        sizes, _, predicted, _ = size.size(target, folder / "size")
    except (kit.KitError, spice.SimulationError) as error:
        return dict(row, status="error", reason=f"sizing: {error}")
    except Exception as error:
        return dict(row, status="miss", reason=f"sizing failed ({type(error).__name__}: {error})")
    row["predicted"] = {level: predicted.get(level) for level in LEVELS}
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sizes.json").write_text(json.dumps(dict(sizes, generated=f"padtripsizer check, {path.stem}"), indent=1) + "\n")
    try:
        row["simulated"] = simulate(sizes, target, folder / "sweep")
    except (kit.KitError, spice.SimulationError, CheckError) as error:
        return dict(row, status="error", reason=f"sweep: {error}")
    row["errors"], row["reason"] = judge(row["predicted"], row["simulated"])
    return dict(row, status="miss" if row["reason"] else "ok")


def targets_in(paths):
    """(path, target or None, error) for every target named or held in a named folder."""
    found = []
    for name in paths:
        path = Path(name)
        if path.is_dir():
            files = sorted(path.glob("*.toml"))
            if not files:
                raise CheckError(f"{path}: no *.toml targets in this folder")
        elif path.is_file():
            files = [path]
        else:
            raise CheckError(f"{path}: no such target or folder")
        for file in files:
            try:
                found.append((file, size.read_target(file), None))
            except size.SizeError as error:
                found.append((file, None, str(error)))
    return found


def show(value):
    return "none" if value is None else f"{value:.3f}"


def show_error(value):
    return "" if value is None else f"{value * 1e3:+.0f}"


def table(rows):
    head = ["Case"]
    for level in LEVELS:
        head += [f"{level} eq (V)", f"{level} DC (V)", "error (mV)"]
    head.append("Within 60 mV")
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for row in rows:
        cells = [row["case"]]
        for level in LEVELS:
            cells += [show(row["predicted"].get(level)), show(row["simulated"].get(level)),
                      show_error(row["errors"].get(level))]
        cells.append({"ok": "yes", "miss": "no", "error": "error"}[row["status"]])
        lines.append("| " + " | ".join(cells) + " |")
    return lines


def failures(rows):
    lines = ["| Case | Worst error (mV) | Reason |", "|---|---|---|"]
    for row in rows:
        if row["status"] != "ok":
            errors = list(row["errors"].values())
            shown = show_error(worst(errors)) if errors else ""
            reason = row["reason"] if row["status"] == "miss" else f"error: {row['reason']}"
            lines.append(f"| {row['case']} | {shown} | {' '.join(reason.split())} |")
    return lines


def revision():
    try:
        done = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    except OSError:
        return "unknown"
    return done.stdout.strip() or "unknown"


def report(rows, command, seconds, written_at="unknown"):
    count = sum(row["status"] == "ok" for row in rows)
    text = ["# Sizing accuracy", "",
            f"Written by `{command}` at revision {written_at} in {seconds:.0f} s. Each level is given by the "
            f"equations (eq) and by the DC sweep of the sized schematic at the target's corner (DC), in volts of "
            f"VDD. A case counts when all four errors lie within {LIMIT * 1e3:.0f} mV.", "", *table(rows), ""]
    if count < len(rows):
        text += ["## Misses", "", *failures(rows), ""]
    text.append(f"within_60mv = {count}")
    return "\n".join(text) + "\n"


def misses(rows, command, written_at="unknown"):
    count = sum(row["status"] != "ok" for row in rows)
    text = ["# Misses of the sizing accuracy check", "",
            f"Written by `{command}` at revision {written_at}. Of {len(rows)} targets, {count} do not have all "
            f"four levels of the equations within {LIMIT * 1e3:.0f} mV of the DC sweep. The worst error is the "
            f"equations' level minus the swept one."]
    if count:
        text += ["", *failures(rows)]
    return "\n".join(text) + "\n"


def read_cell(netlist):
    """The ports of porbod in a netlist, which must match those that the sizer draws."""
    try:
        lines = Path(netlist).read_text().splitlines()
    except OSError as error:
        raise CheckError(f"{netlist}: {error.strerror}") from None
    for line in lines:
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == "porbod":
            ports = [word.upper() for word in words[2:] if "=" not in word]
            if ports != circuit.PORTS:
                raise CheckError(f"{netlist}: porbod has ports {' '.join(ports)}, the sizer draws {' '.join(circuit.PORTS)}")
            return ports
    raise CheckError(f"{netlist}: no .subckt porbod")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="padtripsizer check",
                                     description="Size each target and judge the equations' levels against DC sweeps.")
    parser.add_argument("paths", nargs="+", metavar="PATH", help="a target TOML or a folder of them")
    parser.add_argument("--jobs", type=int, help="cases at once (default: every case)")
    parser.add_argument("--out", default="build/check", help="folder of the runs and check.md (default build/check)")
    parser.add_argument("--cell", metavar="NETLIST", help="netlist whose porbod must have the sizer's ports")
    args = parser.parse_args(argv)
    if args.jobs is not None and args.jobs < 1:
        parser.error("--jobs must be 1 or more")

    started = time.monotonic()
    try:
        if args.cell:
            read_cell(args.cell)
        cases = targets_in(args.paths)
    except CheckError as error:
        print(f"padtripsizer check: {error}", file=sys.stderr)
        return 2

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    rows = []
    for path, _, error in cases:
        if error:
            print(f"padtripsizer check: {path.stem}: {error}", file=sys.stderr)
    # every case at once: each sizing runs on one core, and with one case a core the last
    # round of cases would leave most cores idle
    with ProcessPoolExecutor(max_workers=args.jobs or max(1, len(cases))) as pool:
        jobs = {}
        for path, target, error in cases:
            if target is None:
                rows.append({"case": path.stem, "status": "error", "reason": error,
                             "predicted": {}, "simulated": {}, "errors": {}})
            else:
                jobs[path] = pool.submit(check_case, path, target, out / path.stem)
        for path, job in jobs.items():
            rows.append(job.result())
    rows.sort(key=lambda row: row["case"])
    for row in rows:
        if row["status"] == "error" and row.get("path"):
            print(f"padtripsizer check: {row['case']}: {row['reason']}", file=sys.stderr)

    # the run and netlist folders are left out of the command, because the tables are committed
    # and those folders are machine paths in a sign-off run
    command = "padtripsizer check " + " ".join(args.paths)
    written_at = revision()
    text = report(rows, command, time.monotonic() - started, written_at)
    (out / "check.md").write_text(text)
    (out / "misses.md").write_text(misses(rows, command, written_at))
    print(text, end="")
    unreadable = any(error for _, _, error in cases)
    if unreadable or all(row["status"] == "error" for row in rows):
        return 1
    return 0


FRONT_STEP = 0.002
FRONT_FIGURES = ("por_rise", "trip00", "trip10", "trip11")


def front_deck(sizes, process, temp, vref, res="typ", m2_shift=0.0):
    """DC sweeps of the detector and the triggers alone: the POR trigger's output falling on a rising
    VDD, and the BOD trigger's output rising on a falling VDD for each code."""
    blocks = [f"dc vsup 1.0 {TOP} {FRONT_STEP}", "let half = v(vdd) / 2",
              "meas dc por_rise when v(pob)=half fall=1", "destroy all"]
    for code in ("00", "10", "11"):
        blocks += [f"alterparam code1 = {code[0]}", f"alterparam code0 = {code[1]}", "reset",
                   f"dc vsup {TOP} 1.0 -{FRONT_STEP}", "let half = v(vdd) / 2",
                   f"meas dc trip{code} when v(bob)=half rise=1", "destroy all"]
    return f"""porbod detector and triggers at {process} {temp} C, VREF {vref} V
{chr(10).join(kit.model_lines(process, res, res))}
.temp {temp}
{circuit.front(sizes, m2_shift)}
.param code1=0 code0=0
vsup vdd 0 {TOP}
vref vref 0 {vref}
ecode1 code1 0 vdd 0 {{code1}}
ecode0 code0 0 vdd 0 {{code0}}
xdut vdd 0 vref code1 code0 pob bob porbod_front
.option reltol=1e-4 itl1=500
.control
{chr(10).join(blocks)}
.endc
.end
"""


def front_levels(sizes, folder, process, temp, vref, res="typ", m2_shift=0.0):
    """POR rising trip and BOD falling trips in volts of VDD from front_deck; None where a trigger
    never switches inside the sweep."""
    found = spice.run(front_deck(sizes, process, temp, vref, res, m2_shift), folder, name="front",
                      may_fail=FRONT_FIGURES, gmin_may_fail=True)
    return {name: found.get(name) for name in FRONT_FIGURES}


def lag_deck(sizes, process, temp, vref, level, rate, res="typ", cap="typ"):
    """VH on a falling VDD ramp where VDD passes level, and VH at DC just above and below level."""
    top, bottom = TOP, 1.0
    start = 10e-6
    end = start + (top - bottom) / rate
    return f"""porbod VH lag at {process} {temp} C, {rate / 1e3:g} V/ms
{chr(10).join(kit.model_lines(process, res, cap))}
.temp {temp}
{circuit.front(sizes)}
vsup vdd 0 dc {level} pwl(0 {top} {start:.6g} {top} {end:.6g} {bottom})
vref vref 0 {vref}
vcode1 code1 0 0
vcode0 code0 0 0
xdut vdd 0 vref code1 code0 pob bob porbod_front
.option reltol=1e-5
.control
tran 0.05u {end:.6g} 0 0.05u
meas tran t_level when v(vdd)={level} fall=1
meas tran vh_ramp find v(xdut.vh) at=t_level
destroy all
dc vsup {level - 0.01} {level + 0.01} 0.02
let vh_low = v(xdut.vh)[0]
let vh_high = v(xdut.vh)[1]
print vh_low vh_high
.endc
.end
"""


def vh_lag(sizes, folder, process, temp, vref, level, rate, res="typ", cap="typ"):
    """Lag of VH on a falling ramp in volts of VDD: how far VDD has fallen past level by the time
    VH reaches its DC value at level."""
    found = spice.run(lag_deck(sizes, process, temp, vref, level, rate, res, cap), folder, name="lag",
                      expect=("vh_ramp", "vh_low", "vh_high"))
    slope = (found["vh_high"] - found["vh_low"]) / 0.02
    if slope <= 0:
        raise CheckError(f"VH does not rise with VDD at {level} V ({slope:.3g} V/V)")
    return (found["vh_ramp"] - (found["vh_low"] + found["vh_high"]) / 2) / slope
