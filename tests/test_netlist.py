import json

import pytest

from padtripsizer import netlist
from padtripsizer.circuit import PORTS, devices
from padtripsizer.netlist import NetlistError

SIZES = "designs/porbod/sizes.json"


def build(tmp_path, device_list):
    netlist.build(device_list, tmp_path, "test")
    return netlist.read_netlist((tmp_path / netlist.NETLIST).read_text())


def first_leaf(data, where=""):
    for key, value in data.items():
        if isinstance(value, dict):
            found = first_leaf(value, f"{where}{key}.")
            if found:
                return found
        elif isinstance(value, (int, float)):
            return data, key, f"{where}{key}"
    assert where, "sizes hold no number"
    return None


def test_netlist_matches_device_list(tmp_path, root, pdk):
    device_list = devices(json.loads((root / SIZES).read_text()))
    cell = build(tmp_path, device_list)[netlist.CELL]
    assert cell.ports == PORTS
    assert sorted(cell.instances) == sorted("X" + device.name for device in device_list)
    for device in device_list:
        instance = cell.instances["X" + device.name]
        assert instance.model == device.model
        pins = [pin for pin, _, _ in netlist.kit_pins(device.model)]
        assert dict(zip(pins, instance.nets, strict=True)) == device.nets
        assert float(instance.parameters["L"]) == pytest.approx(device.l)
        if device.kind == "res":
            assert device.model.endswith(f"{device.w:.2f}".replace(".", "p"))
        else:
            assert float(instance.parameters["W"]) == pytest.approx(device.w)
        if device.kind in ("nmos", "pmos"):
            assert instance.parameters["nf"] == "1"


def test_changed_width_shows_in_netlist(tmp_path, root, pdk):
    device_list = devices(json.loads((root / SIZES).read_text()))
    changed = next(device for device in device_list if device.kind in ("nmos", "pmos"))
    changed.w = round(changed.w + 0.37, 3)
    cell = build(tmp_path, device_list)[netlist.CELL]
    assert float(cell.instances["X" + changed.name].parameters["W"]) == pytest.approx(changed.w)


def test_missing_sizes_file_fails(tmp_path):
    with pytest.raises(NetlistError, match="does not exist"):
        netlist.load_devices(tmp_path / "sizes.json")
    assert netlist.main([str(tmp_path / "sizes.json")]) == 1


def test_missing_field_is_named(tmp_path, root):
    sizes = json.loads((root / SIZES).read_text())
    section, key, where = first_leaf(sizes)
    del section[key]
    path = tmp_path / "sizes.json"
    path.write_text(json.dumps(sizes))
    with pytest.raises(NetlistError, match=f"missing field '{where}'"):
        netlist.load_devices(path)


def test_garbled_sizes_fail(tmp_path, root):
    path = tmp_path / "sizes.json"
    path.write_text((root / SIZES).read_text()[:-20])
    with pytest.raises(NetlistError, match="cannot be read"):
        netlist.load_devices(path)

    sizes = json.loads((root / SIZES).read_text())
    section, key, where = first_leaf(sizes)
    section[key] = -section[key]
    path.write_text(json.dumps(sizes))
    with pytest.raises(NetlistError, match="not a positive number"):
        netlist.load_devices(path)


def test_project_subcircuits_carry_no_multiplier(tmp_path, root, pdk):
    build(tmp_path, devices(json.loads((root / SIZES).read_text())))

    # bring every pin out as a port, to keep xschem's net checks quiet
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             "C {porbod.sym} 0 0 0 0 {name=xdut}"]
    for index, (pin, x, y) in enumerate(netlist.symbol_pins(tmp_path / netlist.SYMBOL)):
        lines.append(f"C {{iopin.sym}} {x} {y} 0 0 {{name=p{index} lab={pin}}}")
    bench = tmp_path / "xschem" / "bench.sch"
    bench.write_text("\n".join(lines) + "\n")
    netlist.run_xschem(bench, tmp_path / "bench.spice", subckt=False)

    used = []
    for path in (tmp_path / "bench.spice", tmp_path / netlist.NETLIST):
        circuits = netlist.read_netlist(path.read_text())
        project = {name for name in circuits if name}
        assert netlist.CELL in project
        for circuit in circuits.values():
            used += [instance for instance in circuit.instances.values() if instance.model in project]
    assert [instance.name for instance in used] == ["xdut"]
    assert used[0].nets == PORTS
    for instance in used:
        assert not {key.lower() for key in instance.parameters} & {"m", "mult"}, instance.name
