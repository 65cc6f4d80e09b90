import math
import os
import re
import shutil
import subprocess
from pathlib import Path

STEPS = 2_000_000
WALL_CLOCK = 1800.0

_FIGURE = re.compile(r"^\s*([A-Za-z_][\w.:#\[\]()]*)\s*=\s*(\S+)")
_ERRORS = [
    re.compile(pattern, re.IGNORECASE)
    for pattern in (
        r"^\s*error\b",
        r"\berror:",
        r"\bfatal\b",
        r"timestep too small",
        r"simulation(s|\(s\))? aborted",
        r"unable to open",
        r"could not find",
        r"\bfailed!?\s*$",
        r"simulation interrupted",
    )
]


class SimulationError(RuntimeError):
    pass


def spiceinit(seed):
    return "\n".join([
        "set num_threads=1",
        "set ngbehavior=hsa",
        "set ng_nomodcheck",
        f"set rndseed={seed}",
        "",
    ])


def limit_steps(deck, steps):
    """Put a step-count stop at the head of the deck's control block, if it has one."""
    lines = deck.splitlines()
    for number, line in enumerate(lines):
        if line.strip().lower() == ".control":
            lines.insert(number + 1, f"stop after {int(steps)}")
            return "\n".join(lines) + "\n"
    return deck


_FAILED_MEASURE = re.compile(r"error: measure\s+(\S+)|^\s*\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!?\s*$", re.IGNORECASE)


# ngspice moves on to true gmin and source stepping after this warning, and an op that
# none of them solves prints an error of its own
_GMIN_NOTE = re.compile(r"^\s*warning: dynamic gmin stepping failed\s*$", re.IGNORECASE)


def errors(text, may_fail=(), gmin_may_fail=False):
    """Error lines of a log; a failed measure is one too, unless may_fail names it, and so is a failed
    dynamic gmin stepping, unless gmin_may_fail is set."""
    allowed = {name.lower() for name in may_fail}
    found = []
    for line in text.splitlines():
        failed = _FAILED_MEASURE.search(line)
        if failed and (failed.group(1) or failed.group(2)).lower() in allowed:
            continue
        if gmin_may_fail and _GMIN_NOTE.match(line):
            continue
        if any(pattern.search(line) for pattern in _ERRORS):
            found.append(line.strip())
    return found


def figures(text):
    found = {}
    for line in text.splitlines():
        match = _FIGURE.match(line)
        if match:
            found[match.group(1).lower()] = match.group(2)
    return found


def number(name, text):
    try:
        value = float(text)
    except ValueError:
        raise SimulationError(f"{name} = {text} is not a number") from None
    if not math.isfinite(value):
        raise SimulationError(f"{name} = {text} is not finite")
    return value


def run(deck, folder, expect=(), name="bench", steps=STEPS, timeout=WALL_CLOCK, seed=1, may_fail=(),
        gmin_may_fail=False):
    """Run a deck in its own folder and return its printed figures, keyed in lower case as ngspice prints them."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise SimulationError("ngspice is not on PATH")

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit(seed))
    if steps:
        deck = limit_steps(deck, steps)
    deck_file = folder / f"{name}.spice"
    deck_file.write_text(deck)
    log = folder / f"{name}.log"

    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder.resolve()), OMP_NUM_THREADS="1")
    try:
        result = subprocess.run([ngspice, "-b", deck_file.name], cwd=folder, env=environment,
                                stdin=subprocess.DEVNULL, capture_output=True, text=True,
                                errors="replace", timeout=timeout)
    except subprocess.TimeoutExpired as expired:
        parts = [part.decode(errors="replace") if isinstance(part, bytes) else part
                 for part in (expired.stdout, expired.stderr) if part]
        log.write_text("".join(parts))
        raise SimulationError(f"{deck_file}: ngspice ran past {timeout} s") from None

    output = result.stdout + result.stderr
    log.write_text(output)

    if re.search(r"condition met: stop\s+after", output):
        raise SimulationError(f"{deck_file}: ngspice ran past {steps} steps (see {log})")
    problems = errors(output, may_fail, gmin_may_fail)
    if problems:
        shown = "\n  ".join(problems[:10])
        raise SimulationError(f"{deck_file}: ngspice reported\n  {shown}\n(see {log})")
    if result.returncode != 0:
        raise SimulationError(f"{deck_file}: ngspice exited with {result.returncode} (see {log})")

    raw = figures(output)
    values = {}
    for key, text in raw.items():
        try:
            values[key] = number(key, text)
        except SimulationError:
            continue
    for key in expect:
        if key.lower() not in raw:
            raise SimulationError(f"{deck_file}: {key} was not printed (see {log})")
        values[key.lower()] = number(key, raw[key.lower()])
    return values
