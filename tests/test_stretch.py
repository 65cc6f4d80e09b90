import pytest

from padtripsizer import stretch
from padtripsizer.stretch import StretchError

LIMITS = """
kind = "analog"
kit = "sky130"
[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 50
[[corner]]
name = "ss"
process = "ss"
vdd = 3.3
temp = 50
[[spec]]
name = "vout"
figure = "dc.vout"
min = 1.75
unit = "V"
stretch = true
at = {vdd = [3.0, 3.6], temp = [-40, 50, 125]}
[[spec]]
name = "iq"
figure = "dc.iq"
max = 50
unit = "uA"
stretch = true
"""


def files(tmp_path, vout, iq, header="row,where,value,unit,netlist"):
    config = tmp_path / "block.toml"
    config.write_text(LIMITS)
    values = tmp_path / "values.csv"
    lines = [header] + [f"vout,tt point {n},1.8,V,schematic" for n in range(vout)]
    lines += [f"iq,tt point {n},40,uA,schematic" for n in range(iq)]
    values.write_text("\n".join(lines) + "\n")
    return config, values


def test_every_point_measured_passes(tmp_path):
    # vout: 2 corners x 2 supplies x 3 temperatures; iq: 2 corners
    assert stretch.check(*files(tmp_path, 12, 2)) == []
    assert stretch.main([str(path) for path in files(tmp_path, 12, 2)]) == 0


@pytest.mark.parametrize("vout, iq, short", [(11, 2, "vout: 11 of 12"), (12, 1, "iq: 1 of 2"), (12, 0, "iq: 0 of 2")])
def test_a_point_without_a_value_fails(tmp_path, vout, iq, short):
    assert stretch.check(*files(tmp_path, vout, iq)) == [short + " values"]
    assert stretch.main([str(path) for path in files(tmp_path, vout, iq)]) == 1


def test_a_garbled_or_missing_values_table_fails(tmp_path):
    config, values = files(tmp_path, 12, 2)
    values.write_text(values.read_text().replace("1.8,V", "1.8x,V", 1))
    with pytest.raises(StretchError, match="line 2"):
        stretch.check(config, values)
    with pytest.raises(StretchError, match="not a values table"):
        stretch.check(*files(tmp_path, 12, 2, header="row,value"))
    with pytest.raises(StretchError, match="no values"):
        stretch.check(config, tmp_path / "none.csv")
    assert stretch.main([str(config), str(tmp_path / "none.csv")]) == 1
