import os
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# import the package from this tree even when the venv holds another tree's editable install
sys.path.insert(0, str(ROOT))


@pytest.fixture
def root():
    return ROOT


@pytest.fixture
def ngspice():
    found = shutil.which("ngspice")
    assert found, "ngspice is not on PATH"
    return found


@pytest.fixture
def pdk():
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    folder = Path(os.environ["PDK_ROOT"]) / "sky130A"
    assert folder.is_dir(), f"{folder} is missing"
    return folder
