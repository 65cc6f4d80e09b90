import re

import pytest

from padtripsizer import datasheet, model
from padtripsizer.datasheet import DatasheetError

ROOT = datasheet.ROOT
ROW = {"name": "bod00_slow", "min": 2.2, "max": 2.6, "unit": "V"}
RUN = "revision = abc1234\ncommand = signoff run signoff/porbod.toml\nfinished = 2026-12-26 04:00 UTC\n"

# one value per typical row, unequal, so that a swapped level shows
TYPICAL = {"por_slow_typ": 2.71, "por_fall_typ": 2.55, "bod00_slow_typ": 2.41, "bod10_slow_typ": 2.16,
           "bod11_slow_typ": 1.91, "collapse_typ": 1.45, "blanking_typ": 38.0}


def values_file(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "".join(line + "\n" for line in lines))
    return path


def typical_lines():
    return [f"{row},tt,{value},{'us' if row == 'blanking_typ' else 'V'},layout" for row, value in TYPICAL.items()]


@pytest.mark.parametrize("order", [1, -1])
def test_lowest_highest_and_typical_in_either_order(order):
    found = [("ss_rh_cl temp=125 vref=1.02", 2.59), ("tt", 2.41), ("ff_rl_ch temp=-40 vref=0.98", 2.21)][::order]
    result = datasheet.summary(ROW, found, {})
    assert result["low"] == ("ff_rl_ch temp=-40 vref=0.98", 2.21)
    assert result["high"] == ("ss_rh_cl temp=125 vref=1.02", 2.59)
    assert result["typical"] == 2.41
    assert result["state"] == "met"


@pytest.mark.parametrize("order", [1, -1])
def test_a_row_run_only_hot_takes_its_own_typical_there_and_not_its_typ_row(order):
    # ipd runs at 125 C, 3.6 V only; ipd_typ is the current at 3.3 V, 50 C, another condition
    own = [("tt temp=125 vdd=3.6 vref=0.98", 64.0), ("tt temp=125 vdd=3.6 vref=1.02", 66.0),
           ("ff_rh_ch temp=125 vdd=3.6 vref=1.02", 146.0)][::order]
    values = {"ipd": own, "ipd_typ": [("tt", 4.0)]}
    assert datasheet.typical_of("ipd", values) == pytest.approx(65.0)
    # a row with no value at tt at all has no typical
    hot_corner = [("ff_rh_ch temp=125 vdd=3.6 vref=1.02", 146.0)]
    assert datasheet.typical_of("ipd", {"ipd": hot_corner, "ipd_typ": [("tt", 4.0)]}) is None


def test_a_value_just_past_a_limit_misses_and_names_its_pending_row():
    found = [("tt", 2.41), ("ss_rh_cl temp=125 vref=1.02", 2.601), ("ff_rl_ch temp=-40 vref=0.98", 2.2)]
    assert datasheet.summary(ROW, found, {})["state"] == "missed, 1 of 3 outside"
    pending = {"porbod:spec:bod00_slow": "worst 2.601 V"}
    assert datasheet.summary(ROW, found, pending)["state"] == "missed, 1 of 3 outside, pending"


def test_levels_come_from_the_typical_rows_and_read_back_into_the_model(tmp_path):
    values, _ = datasheet.read_values(values_file(tmp_path, typical_lines() + [
        "bod00_slow_typ,ff_rl_ch temp=-40 vref=0.98,2.20,V,layout"]))
    table = datasheet.levels(values)
    assert [(name, value) for name, value, _, _ in table] == [
        ("release", 2.71), ("por_fall", 2.55), ("bod00", 2.41), ("bod10", 2.16), ("bod11", 1.91),
        ("collapse", 1.45), ("blanking", 38.0)]
    run_path = tmp_path / "values.run"
    run_path.write_text(RUN)
    datasheet.write_levels(table, datasheet.read_run(run_path), tmp_path / "levels.csv")
    levels = model.read_levels(tmp_path / "levels.csv")
    assert levels["bod10"].value == 2.16
    assert levels["bod10"].row == "bod10_slow_typ"


def test_a_missing_typical_row_fails(tmp_path):
    lines = [line for line in typical_lines() if not line.startswith("bod10_slow_typ")]
    values, _ = datasheet.read_values(values_file(tmp_path, lines))
    with pytest.raises(DatasheetError, match="bod10_slow_typ"):
        datasheet.levels(values)


@pytest.mark.parametrize("lines, message", [
    (["bod00_slow,tt,2.4x,V,layout"], "no number"),
    (["bod00_slow,tt,2.4,V"], "fields"),
    (["bod00_slow,tt,nan,V,layout"], "not finite"),
    (["bod00_slow,tt,2.4,V,layout", "bod00_slow,ss,2.5,mV,layout"], "in mV"),
    ([], "no values"),
])
def test_a_garbled_values_table_fails(tmp_path, lines, message):
    with pytest.raises(DatasheetError, match=message):
        datasheet.read_values(values_file(tmp_path, lines))


def test_a_missing_values_table_or_run_record_fails(tmp_path):
    with pytest.raises(DatasheetError, match="no values table"):
        datasheet.read_values(tmp_path / "values.csv")
    with pytest.raises(DatasheetError, match="no record"):
        datasheet.read_run(tmp_path / "values.run")
    (tmp_path / "values.run").write_text("revision = abc1234\n")
    with pytest.raises(DatasheetError, match="no command"):
        datasheet.read_run(tmp_path / "values.run")


def test_committed_datasheet_carries_the_levels_table_at_one_point():
    levels = model.read_levels(ROOT / "doc" / "porbod-levels.csv")
    text = (ROOT / "doc" / "porbod-datasheet.md").read_text()
    code10 = re.search(r"^\| 1 \| 0 \| ([0-9.]+) \|$", text, re.MULTILINE)
    assert code10, "the datasheet has no code-10 line in its table of levels"
    assert float(code10.group(1)) == pytest.approx(levels["bod10"].value, abs=5e-4)
    row = re.search(r"^\| bod10_slow_typ \|[^\n]*", text, re.MULTILINE).group(0)
    assert float(row.split("|")[6]) == pytest.approx(levels["bod10"].value, abs=5e-4)
