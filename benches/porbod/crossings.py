import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CONFIG = "signoff/porbod.toml"
BENCH = "iq"
FIGURES = ("iq00", "iq10", "iq11")
LIMIT_UA = 15.0
PRINTED = re.compile(r"^\s*(\w+)\s*=\s*(\S+)", re.MULTILINE)

# name, corners, temperatures, supplies, reference ends
CROSSINGS = [
    ("slow and cold", "ss_rh_ch,ss_rl_cl,sf_rh_ch,fs_rh_ch", "-40", "3.0,3.6", "0.98,1.02"),
    ("fast and hot at low supply", "ff_rl_cl,ff_rh_ch,fs_rl_cl,sf_rl_cl", "125", "3.0", "0.98,1.02"),
    ("passives against transistors", "ss_rl_cl,ff_rh_ch,sf_rl_ch,fs_rh_cl", "-40,125", "3.3", "0.98,1.02"),
]


def run(corners, temps, supplies, refs, out):
    command = ["signoff", "sim", CONFIG, BENCH, "--samples", "0", "--corner", corners, "--out", str(out.relative_to(ROOT)),
               "--at", f"temp={temps}", "--at", f"vdd={supplies}", "--at", f"vref={refs}"]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (out.parent / f"{out.name}.log").write_text(done.stdout + done.stderr)
    return " ".join(command), done.returncode


def figures(out):
    """The iq figures of every run folder of a sim, as {run: {figure: uA}}; a run that printed
    none of them is still listed."""
    runs = out / "spec" / BENCH
    if not runs.is_dir():
        raise SystemExit(f"crossings: {runs} is missing, see {out}.log")
    found = {}
    for folder in sorted(path for path in runs.iterdir() if path.is_dir()):
        log = folder / "run.log"
        text = log.read_text() if log.is_file() else ""
        found[folder.name] = {name: float(value) for name, value in PRINTED.findall(text) if name in FIGURES}
    if not found:
        raise SystemExit(f"crossings: no runs in {runs}")
    return found


def verdict(values):
    if any(key not in values for key in FIGURES):
        return "breaks (no release)"
    worst = max(values[key] for key in FIGURES)
    return "breaks" if worst > LIMIT_UA else "holds"


def main(argv):
    folder = ROOT / (argv[0] if argv else "build/crossings")
    if not folder.resolve().is_relative_to(ROOT):
        raise SystemExit(f"crossings: {folder} is outside the project")
    folder.mkdir(parents=True, exist_ok=True)
    revision = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    lines = ["# Crossings", "",
             f"The {BENCH} testbench on the extracted netlist at corners that the specification's ranges allow "
             "but its table does not cross. A point breaks the block when RST_N is not released (the run "
             f"prints no current) or a static current exceeds {LIMIT_UA:g} uA. Made by `make crossings` "
             f"at revision {revision or 'unknown'}.", ""]
    for index, (name, corners, temps, supplies, refs) in enumerate(CROSSINGS):
        out = folder / f"crossing{index}"
        command, status = run(corners, temps, supplies, refs, out)
        lines += [f"## {name[0].upper()}{name[1:]}", "", f"`{command}` (exit {status})", "",
                  "| Run | iq00 (uA) | iq10 (uA) | iq11 (uA) | Result |", "|---|---|---|---|---|"]
        for where, values in figures(out).items():
            cells = [f"{values[key]:.2f}" if key in values else "none" for key in FIGURES]
            lines.append(f"| {where} | {' | '.join(cells)} | {verdict(values)} |")
        lines.append("")
    (ROOT / "doc" / "crossings.md").write_text("\n".join(lines))
    print(f"wrote doc/crossings.md from {folder}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
