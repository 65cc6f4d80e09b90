import re
import subprocess
from pathlib import Path

import pytest

SKIPPED = {".git", ".venv", "build", "__pycache__", ".pytest_cache"}
OUTPUTS = (".gds", ".gds.gz", ".oas", ".spef", ".def", ".raw", ".vcd", ".ext")
NATIVE = "-march=native"
SHARED = re.compile(rb"\.\./shared(?![\w.-])")
LIMITS = "signoff/porbod.limits.toml"
PROJECT_CELLS = {"porbod"}

# this file's bad cases spell out the flag, so the scan leaves this file out
THIS_FILE = Path(__file__).resolve()


def tree_files(root):
    for path in sorted(Path(root).rglob("*")):
        parts = path.relative_to(root).parts
        if any(part in SKIPPED or part.endswith(".egg-info") for part in parts):
            continue
        if path.is_file():
            yield path


def native_flags(root):
    return [str(path.relative_to(root)) for path in tree_files(root)
            if path.resolve() != THIS_FILE and NATIVE.encode() in path.read_bytes()]


def spice_lines(path):
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        return
    joined = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+") and joined:
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:])
        else:
            joined.append((number, line))
    yield from joined


def project_cells(files):
    cells = set(PROJECT_CELLS)
    for path in files:
        for _, line in spice_lines(path):
            words = line.split()
            if len(words) >= 2 and words[0].lower() == ".subckt":
                cells.add(words[1].lower())
    return cells


def multiplied_instances(root):
    files = [path for folder in ("netlist", "benches") for path in tree_files(Path(root) / folder)]
    cells = project_cells(files)
    found = []
    for path in files:
        for number, line in spice_lines(path):
            words = re.sub(r"\s*=\s*", "=", line.strip()).split()
            if len(words) < 3 or not words[0].lower().startswith("x"):
                continue
            named = [index for index, word in enumerate(words) if "=" in word or word.lower() == "params:"]
            cell = words[named[0] - 1] if named else words[-1]
            keys = {word.split("=")[0].lower() for word in words if "=" in word}
            if cell.lower() in cells and "m" in keys:
                found.append(f"{path.relative_to(root)}:{number}: {line.strip()}")
    return found


def candidate_files(root):
    root = Path(root)
    top = subprocess.run(["git", "-C", str(root), "rev-parse", "--show-toplevel"],
                         capture_output=True, text=True)
    if top.returncode == 0 and Path(top.stdout.strip()).resolve() == root.resolve():
        listed = subprocess.run(["git", "-C", str(root), "ls-files", "--cached", "--others",
                                 "--exclude-standard", "-z"], capture_output=True, text=True, check=True)
        return [name for name in listed.stdout.split("\0") if name]
    return [str(path.relative_to(root)) for path in tree_files(root)]


def committed_outputs(root):
    return [name for name in candidate_files(root) if name.lower().endswith(OUTPUTS)]


def shared_references(root):
    root = Path(root)
    files = list(tree_files(root / ".ci")) + [path for path in [root / "Makefile"] if path.is_file()]
    return [str(path.relative_to(root)) for path in files if SHARED.search(path.read_bytes())]


def limits_present(root):
    return (Path(root) / LIMITS).is_file()


def write(root, files):
    for name, text in files.items():
        path = Path(root) / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return root


def test_tree_has_no_native_flag(root):
    assert native_flags(root) == []


def test_tree_has_no_multiplied_project_cells(root):
    assert multiplied_instances(root) == []


def test_tree_has_no_built_outputs(root):
    assert committed_outputs(root) == []


def test_tree_ci_stands_alone(root):
    assert shared_references(root) == []


def test_tree_has_the_limits(root):
    assert limits_present(root), f"{LIMITS} is missing"


def test_native_flag_is_found(tmp_path):
    write(tmp_path, {"Makefile": "CFLAGS = -O2 -march=x86-64-v2\n", "tools/build.sh": "cc -O2 -mtune=generic\n"})
    assert native_flags(tmp_path) == []
    write(tmp_path, {"tools/build.sh": "cc -O2 -march=native x.c\n"})
    assert native_flags(tmp_path) == ["tools/build.sh"]


def test_native_flag_in_build_folder_is_not_the_tree(tmp_path):
    write(tmp_path, {"build/flags.txt": "-march=native\n"})
    assert native_flags(tmp_path) == []


BENCH = """porbod ramp bench
.subckt divider top bottom
r1 top mid 1k
r2 mid bottom 1k
.ends
XM1 d g s b sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 mult=1 m=1
x1 vdd vss vref code1 code0 pd rst_n porbod
xd vdd vss divider nf=2
.end
"""


def test_kit_primitive_may_carry_m(tmp_path):
    write(tmp_path, {"benches/ramp.spice": BENCH, "netlist/porbod.spice": ".subckt porbod a b\n.ends\n"})
    assert multiplied_instances(tmp_path) == []


@pytest.mark.parametrize("old, new", [
    ("rst_n porbod", "rst_n porbod m=2"),
    ("rst_n porbod", "rst_n porbod M = 1"),
    ("rst_n porbod", "rst_n\n+ porbod m=4"),
    ("divider nf=2", "divider nf=2 m=3"),
    ("divider nf=2", "divider params: m=3"),
])
def test_multiplied_project_cell_is_found(tmp_path, old, new):
    write(tmp_path, {"benches/ramp.spice": BENCH.replace(old, new)})
    found = multiplied_instances(tmp_path)
    assert len(found) == 1 and found[0].startswith("benches/ramp.spice:")


def test_multiplied_cell_in_netlist_folder_is_found(tmp_path):
    write(tmp_path, {"netlist/top.spice": ".subckt top a b\nx1 a b porbod m=2\n.ends\n"})
    assert multiplied_instances(tmp_path) == ["netlist/top.spice:2: x1 a b porbod m=2"]


def test_built_output_is_found(tmp_path):
    write(tmp_path, {"build/gds/porbod.gds": "", "views/porbod.png": "", "views/porbod.gds.txt": ""})
    assert committed_outputs(tmp_path) == []
    for name in ("views/porbod.gds", "netlist/porbod.spef", "views/porbod.def",
                 "benches/ramp.raw", "benches/ramp.vcd", "views/porbod.ext"):
        write(tmp_path, {name: ""})
        assert committed_outputs(tmp_path) == [name]
        (tmp_path / name).unlink()


def test_built_output_follows_git(tmp_path):
    subprocess.run(["git", "init", "-q", str(tmp_path)], check=True)
    write(tmp_path, {".gitignore": "*.gds\n", "views/porbod.gds": ""})
    assert committed_outputs(tmp_path) == []
    subprocess.run(["git", "-C", str(tmp_path), "add", "-f", "views/porbod.gds"], check=True)
    assert committed_outputs(tmp_path) == ["views/porbod.gds"]


def test_shared_reference_is_found(tmp_path):
    write(tmp_path, {".ci/run": "signoff lock\n", "Makefile": "all:\n\tcp ../sharedir/x .\n"})
    assert shared_references(tmp_path) == []
    write(tmp_path, {".ci/run": "rsync -a ../shared/lock/ .\n"})
    assert shared_references(tmp_path) == [".ci/run"]
    write(tmp_path, {".ci/run": "ls ../shared\n"})
    assert shared_references(tmp_path) == [".ci/run"]
    write(tmp_path, {".ci/run": "signoff lock\n", "Makefile": "all:\n\tcp ../shared/x .\n"})
    assert shared_references(tmp_path) == ["Makefile"]


def test_missing_limits_is_found(tmp_path):
    write(tmp_path, {"signoff/porbod.toml": 'include = "signoff/porbod.limits.toml"\n'})
    write(tmp_path, {"signoff/porbod.limits.toml.orig": 'kind = "analog"\n'})
    assert not limits_present(tmp_path)
    write(tmp_path, {LIMITS: 'kind = "analog"\n'})
    assert limits_present(tmp_path)
