from padtripsizer import cases, size


def written(folder, *options):
    assert cases.main([*options, "--out", str(folder)]) == 0
    return {path.name: path.read_bytes() for path in sorted(folder.glob("*.toml"))}


def test_one_seed_writes_the_same_bytes_twice(tmp_path):
    first = written(tmp_path / "first", "--seed", "7")
    second = written(tmp_path / "second", "--seed", "7")
    assert len(first) == 20
    assert first == second


def test_another_seed_draws_other_targets(tmp_path):
    assert written(tmp_path / "first", "--seed", "7") != written(tmp_path / "second", "--seed", "8")


def test_targets_read_and_keep_inside_the_windows(tmp_path):
    written(tmp_path, "--count", "40")
    for path in sorted(tmp_path.glob("*.toml")):
        assert path.read_text().splitlines()[0] == "# written by padtripsizer cases --seed 1 --count 40"
        target = size.read_target(path)
        levels = [target["levels"][name] for name in ("por_release", "bod00", "bod10", "bod11")]
        for value, (low, high) in zip(levels, size.RANGES.values()):
            assert low <= value <= high
            assert abs(value * 100 - round(value * 100)) < 1e-9
        assert all(upper - lower >= 0.05 - 1e-9 for upper, lower in zip(levels, levels[1:]))
        assert target["corner"] == {"process": "tt", "temp": 50, "vref": 1.0, "vdd": 3.3}
        assert set(target) == {"corner", "levels", "budget"}
        assert target["budget"] == {"supply_ua": 15.0}
