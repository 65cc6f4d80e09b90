import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("crossings", ROOT / "benches" / "porbod" / "crossings.py")
crossings = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(crossings)


def sim_folder(tmp_path, runs):
    out = tmp_path / "crossing0"
    for name, text in runs.items():
        folder = out / "spec" / "iq" / name
        folder.mkdir(parents=True)
        if text is not None:
            (folder / "run.log").write_text(text)
    return out


def log(iq00, iq10, iq11):
    return f"t_rel = 1.2e-04\niq00 = {iq00}\niq10               =  {iq10}\niq11 = {iq11}\n"


def test_figures_read_every_run_folder(tmp_path):
    out = sim_folder(tmp_path, {"a": log(12.5, 10.0, 9.0), "b": "t_rel = 1\n", "c": None})
    found = crossings.figures(out)
    assert found["a"] == {"iq00": 12.5, "iq10": 10.0, "iq11": 9.0}
    assert found["b"] == {} and found["c"] == {}


@pytest.mark.parametrize("values, expected", [
    ((14.99, 1.0, 1.0), "holds"),
    ((15.01, 1.0, 1.0), "breaks"),
    ((1.0, 1.0, 15.01), "breaks"),
    ((1.0, 15.01, 1.0), "breaks"),
])
def test_verdict_at_the_limit_in_every_position(values, expected):
    assert crossings.verdict(dict(zip(crossings.FIGURES, values))) == expected


def test_a_run_without_its_currents_breaks(tmp_path):
    assert crossings.verdict({"iq00": 1.0, "iq10": 1.0}).startswith("breaks")
    assert crossings.verdict({}).startswith("breaks")


def test_a_missing_sim_folder_fails(tmp_path):
    with pytest.raises(SystemExit, match="missing"):
        crossings.figures(tmp_path / "nothing")


def test_an_empty_sim_folder_fails(tmp_path):
    (tmp_path / "crossing0" / "spec" / "iq").mkdir(parents=True)
    with pytest.raises(SystemExit, match="no runs"):
        crossings.figures(tmp_path / "crossing0")


def test_a_garbled_figure_fails(tmp_path):
    out = sim_folder(tmp_path, {"a": "iq00 = nonsense\n"})
    with pytest.raises(ValueError):
        crossings.figures(out)
