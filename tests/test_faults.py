import importlib.util
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FAULTS = ROOT / "tests" / "faults"


def generator():
    spec = importlib.util.spec_from_file_location("make_sizing_faults", FAULTS / "make_sizing_faults.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.mark.parametrize("name", ["r1_doubled", "code11_pullup_halved"])
def test_sizing_fault_matches_the_sizes(name):
    text = (ROOT / "designs/porbod/sizes.json").read_text()
    assert (FAULTS / f"{name}.patch").read_text() == generator().patch(name, text)


@pytest.mark.parametrize("patch", sorted(FAULTS.glob("*.patch")), ids=lambda path: path.stem)
def test_fault_says_it_is_deliberate_and_applies(patch, tmp_path):
    assert "deliberate test bug" in patch.read_text().splitlines()[0]
    result = subprocess.run(["git", "apply", "--check", str(patch)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
