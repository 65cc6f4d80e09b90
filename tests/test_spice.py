import math
import os

import pytest

from padtripsizer import spice
from padtripsizer.spice import SimulationError

RESISTANCE = 10e3
CAPACITANCE = 100e-12
DELAY = 100e-9

RC_DECK = f"""rc step response
V1 in 0 PULSE(0 1 {DELAY} 1p 1p 1 2)
R1 in out {RESISTANCE}
C1 out 0 {CAPACITANCE}
.tran 1n 5u 0 1n
.meas tran t63 when v(out)={1 - math.exp(-1)} rise=1
.end
"""

CONTROL_DECK = """rc step response in a control block
V1 in 0 PULSE(0 1 0 1p 1p 1 2)
R1 in out 10k
C1 out 0 100p
.control
tran 1n 5u
meas tran vend find v(out) at=4.9u
print vend
echo "half = 0.5e+00"
.endc
.end
"""


def test_rc_time_constant(tmp_path, ngspice):
    values = spice.run(RC_DECK, tmp_path / "rc", expect=["t63"])
    tau = values["t63"] - DELAY
    assert tau == pytest.approx(RESISTANCE * CAPACITANCE, rel=0.02)


def test_control_block_print_and_echo(tmp_path, ngspice):
    values = spice.run(CONTROL_DECK, tmp_path / "control", expect=["vend", "half"])
    assert values["vend"] == pytest.approx(1 - math.exp(-4.9), abs=1e-3)
    assert values["half"] == 0.5


def test_run_folder_holds_deck_init_and_log(tmp_path, ngspice):
    folder = tmp_path / "rc"
    spice.run(RC_DECK, folder, expect=["t63"], name="step")
    assert (folder / "step.spice").read_text().startswith("rc step response")
    assert "set num_threads=1" in (folder / ".spiceinit").read_text()
    log = (folder / "step.log").read_text()
    assert "Compatibility modes selected: hs a" in log


def test_syntax_error_raises(tmp_path, ngspice):
    deck = RC_DECK.replace("C1 out 0", "Q1 out")
    with pytest.raises(SimulationError, match="ngspice reported"):
        spice.run(deck, tmp_path / "bad", expect=["t63"])


def test_missing_include_raises(tmp_path, ngspice):
    deck = RC_DECK.replace(".tran", '.include "no_such_models.spice"\n.tran')
    with pytest.raises(SimulationError):
        spice.run(deck, tmp_path / "include", expect=["t63"])


def test_missing_figure_raises(tmp_path, ngspice):
    with pytest.raises(SimulationError, match="tfall was not printed"):
        spice.run(RC_DECK, tmp_path / "missing", expect=["t63", "tfall"])


def test_garbled_number_raises(tmp_path, ngspice):
    deck = CONTROL_DECK.replace('echo "half = 0.5e+00"', 'echo "half = 0.5.1e"')
    with pytest.raises(SimulationError, match="not a number"):
        spice.run(deck, tmp_path / "garbled", expect=["half"])


def test_garbled_number_not_expected_is_left_out(tmp_path, ngspice):
    deck = CONTROL_DECK.replace('echo "half = 0.5e+00"', 'echo "half = 0.5.1e"')
    values = spice.run(deck, tmp_path / "garbled", expect=["vend"])
    assert "half" not in values


def test_failed_measure_raises(tmp_path, ngspice):
    deck = RC_DECK.replace(f"v(out)={1 - math.exp(-1)}", "v(out)=1.5")
    with pytest.raises(SimulationError, match="failed"):
        spice.run(deck, tmp_path / "meas", expect=["t63"])


def test_non_zero_exit_raises(tmp_path, ngspice):
    deck = CONTROL_DECK.replace(".endc", "quit 3\n.endc")
    with pytest.raises(SimulationError, match="exited with 3"):
        spice.run(deck, tmp_path / "exit", expect=["vend"])


def test_step_limit(tmp_path, ngspice):
    values = spice.run(CONTROL_DECK, tmp_path / "enough", expect=["vend"], steps=20_000)
    assert values["vend"] > 0.99
    with pytest.raises(SimulationError, match="ran past 1000 steps"):
        spice.run(CONTROL_DECK, tmp_path / "short", expect=["vend"], steps=1000)


def test_wall_clock_guard(tmp_path, ngspice):
    deck = RC_DECK.replace(".tran 1n 5u 0 1n", ".tran 1p 20m 0 1p")
    with pytest.raises(SimulationError, match="ran past 0.5 s"):
        spice.run(deck, tmp_path / "slow", expect=["t63"], timeout=0.5)


def test_missing_ngspice_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SimulationError, match="not on PATH"):
        spice.run(RC_DECK, tmp_path / "rc", expect=["t63"])


def test_limit_steps_only_touches_control_blocks():
    assert spice.limit_steps(RC_DECK, 10) == RC_DECK
    limited = spice.limit_steps(CONTROL_DECK, 10).splitlines()
    assert limited[limited.index(".control") + 1] == "stop after 10"


def test_figures_parse_ngspice_lines():
    text = "\n".join([
        "t63                 =   1.00100e-06",
        "tdelay              =  2.5E-09 targ=  3.0e-09 trig=  5.0e-10",
        "v(out) = -4.2e+00",
        "half = 0.5",
        "Total analysis time (seconds) = 0.2",
        "No. of Data Rows : 1",
    ])
    raw = spice.figures(text)
    assert {key: float(value) for key, value in raw.items()} == {
        "t63": 1.001e-06, "tdelay": 2.5e-09, "v(out)": -4.2, "half": 0.5}


@pytest.mark.parametrize("line", [
    "Error on line 5 or its substitute:",
    "Error: incomplete or empty netlist",
    "ERROR: fatal error in ngspice, exit(1)",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-09, timestep = 1e-21: trouble with node x",
    "run simulation(s) aborted",
    "Unable to open file deck.spice",
    " meas tran t63 when v(out)=1.5 rise=1 failed!",
])
def test_error_lines_are_caught(line):
    assert spice.errors("ok = 1\n" + line + "\n") == [line.strip()]


def test_clean_log_has_no_errors(tmp_path, ngspice):
    folder = tmp_path / "rc"
    spice.run(RC_DECK, folder, expect=["t63"])
    assert spice.errors((folder / "bench.log").read_text()) == []


@pytest.mark.parametrize("text", ["nan", "inf", "1.2.3", "1e", "x"])
def test_number_rejects_garbage(text):
    with pytest.raises(SimulationError):
        spice.number("v", text)


def test_failed_measure_passes_only_where_listed(tmp_path):
    deck = """failed measure that the deck expects
v1 a 0 pwl(0 0 1m 1)
r1 a 0 1k
.control
tran 10u 1m
let t_x = 1
meas tran t_x when v(a)=5 rise=1
meas tran t_y when v(a)=0.5 rise=1
.endc
.end
"""
    found = spice.run(deck, tmp_path / "listed", expect=["t_y"], may_fail=["t_x"])
    assert found["t_y"] == pytest.approx(0.5e-3, rel=1e-3)
    with pytest.raises(spice.SimulationError, match="t_x"):
        spice.run(deck, tmp_path / "unlisted", expect=["t_y"], may_fail=["t_z"])


GMIN_NOTE = "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\nNote: True gmin stepping completed\n"


def test_failed_dynamic_gmin_stepping_passes_only_when_allowed():
    assert spice.errors(GMIN_NOTE) == ["Warning: Dynamic gmin stepping failed"]
    assert spice.errors(GMIN_NOTE, gmin_may_fail=True) == []
    assert spice.errors(GMIN_NOTE.replace("Dynamic", "True"), gmin_may_fail=True) == ["Warning: True gmin stepping failed"]


def stand_in_ngspice(folder, monkeypatch, log):
    """An ngspice on PATH that prints log and exits with 0."""
    folder.mkdir()
    (folder / "log.txt").write_text(log)
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\ncat '{folder / 'log.txt'}'\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")


def test_run_lets_an_allowed_gmin_note_pass(tmp_path, monkeypatch):
    stand_in_ngspice(tmp_path / "bin", monkeypatch, GMIN_NOTE + "vend = 1.0\n")
    assert spice.run(CONTROL_DECK, tmp_path / "note", expect=["vend"], gmin_may_fail=True)["vend"] == 1.0
    with pytest.raises(SimulationError, match="Dynamic gmin stepping failed"):
        spice.run(CONTROL_DECK, tmp_path / "strict", expect=["vend"])


@pytest.mark.parametrize("log", [
    GMIN_NOTE + "Error: no convergence in op\nvend = 1.0\n",
    GMIN_NOTE + "dc simulation(s) aborted\n",
    "Reference value :  8.0e-01Warning: Dynamic gmin stepping failed\nvend = 1.0\n",
    "Warning: Dynamic gmin st\ufffdpping failed\nvend = 1.0\n",
])
def test_run_raises_on_other_errors_and_garbled_notes(tmp_path, monkeypatch, log):
    stand_in_ngspice(tmp_path / "bin", monkeypatch, log)
    with pytest.raises(SimulationError, match="ngspice reported"):
        spice.run(CONTROL_DECK, tmp_path / "sweep", expect=["vend"], gmin_may_fail=True)
