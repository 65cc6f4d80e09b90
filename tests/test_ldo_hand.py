import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

from padtripsizer import kit, spice

ROOT = Path(__file__).resolve().parents[1]
SIZES = json.loads((ROOT / "designs" / "ldo" / "sizes.json").read_text())
PREDICTED = SIZES["predicted"]
NETLIST = ROOT / "netlist" / "ldo.spice"

# a factor of 2 either way fails these
RATIO = 1.5


def header(folder):
    path = folder / "header.spice"
    path.write_text("\n".join(kit.model_lines("tt")) + "\n.temp 50\n")
    return path


def loop_at_tt(folder, iload):
    folder.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, SIGNOFF_NETLIST=str(NETLIST), SIGNOFF_HEADER=str(header(folder)),
                       SIGNOFF_DIR=str(folder), SIGNOFF_VDD="3.3", SIGNOFF_ILOAD=iload, SIGNOFF_CLOAD="100p")
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "ldo" / "loop.py")], env=environment, cwd=ROOT,
                          capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stderr
    return {name.strip(): float(value) for name, value in
            (line.split("=", 1) for line in done.stdout.splitlines() if "=" in line)}


def step_at_tt(folder):
    title, body = (ROOT / "benches" / "ldo" / "step.sp").read_text().split("\n", 1)
    deck = "\n".join([title, *kit.model_lines("tt"), ".temp 50", ".param vdd=3.3 iload=1m cload=100p",
                      f".include {NETLIST}", body])
    return spice.run(deck, folder, expect=["undershoot", "overshoot"], name="step")


@pytest.fixture(scope="module")
def loop(tmp_path_factory):
    assert PREDICTED["conditions"]["iload"] == pytest.approx(0.01)
    return loop_at_tt(tmp_path_factory.mktemp("loop"), "10m")


def test_unity_gain_frequency_of_the_sized_gm_and_cc_against_the_loop_bench(loop):
    # beta gm1 / (2 pi CC) against the crossing of the probe at fb, at tt, 50 C, 3.3 V and 10 mA
    ratio = PREDICTED["unity_hz"] / (loop["unity_fb_mhz"] * 1e6)
    assert 1 / RATIO < ratio < RATIO


@pytest.mark.xfail(strict=True, reason="the equations take each output conductance at 1.5 V across the device "
                   "and predict the DC loop gain 13 dB under the loop bench (tests/misses.md)")
def test_dc_loop_gain_of_the_sized_stages_against_the_loop_bench(loop):
    ratio = 10 ** ((PREDICTED["loop_gain_dc_db"] - loop["gain_dc_fb"]) / 20)
    assert 1 / RATIO < ratio < RATIO


@pytest.mark.xfail(strict=True, reason="the one-pole estimate of the undershoot leaves out the fast path of the "
                   "current-buffer compensation and predicts four times the bench's figure (tests/misses.md)")
def test_undershoot_from_the_load_capacitance_and_bandwidth_against_the_step_bench(tmp_path):
    found = step_at_tt(tmp_path / "step")
    ratio = PREDICTED["undershoot_mv"] / found["undershoot"]
    assert 1 / RATIO < ratio < RATIO
