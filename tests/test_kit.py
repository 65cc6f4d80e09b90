import shutil

import pytest

from padtripsizer import circuit, kit, spice
from padtripsizer.kit import KitError

COMBINED = "libs.tech/combined"


def includes(lines):
    return [line.split('"')[1] for line in lines if line.startswith(".include")]


def relative(lines, pdk):
    base = str(pdk / COMBINED) + "/"
    return [path.removeprefix(base) for path in includes(lines)]


def test_model_names_match_the_circuit():
    assert circuit.MODELS["nmos"] == kit.NMOS
    assert circuit.MODELS["pmos"] == kit.PMOS
    assert circuit.MODELS["cap"] == kit.CAPACITOR
    assert circuit.RESISTOR_WIDTHS == kit.RESISTOR_WIDTHS


@pytest.mark.parametrize("width, name", [
    (0.35, "sky130_fd_pr__res_xhigh_po_0p35"),
    (0.69, "sky130_fd_pr__res_xhigh_po_0p69"),
    (1.41, "sky130_fd_pr__res_xhigh_po_1p41"),
    (2.85, "sky130_fd_pr__res_xhigh_po_2p85"),
    (5.73, "sky130_fd_pr__res_xhigh_po_5p73"),
])
def test_resistor_names(width, name):
    assert kit.resistor(width) == name


@pytest.mark.parametrize("width", [0.34, 0.70, 5.74, 1.0])
def test_resistor_width_off_the_list_raises(width):
    with pytest.raises(KitError, match="no sky130_fd_pr__res_xhigh_po model"):
        kit.resistor(width)


def test_paths_exist(pdk):
    assert kit.library() == pdk / COMBINED / "sky130.lib.spice"
    assert kit.library().is_file()
    assert kit.xschemrc().is_file()


def test_missing_pdk_root_raises(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        kit.model_lines("tt")


def test_pdk_root_not_a_folder_raises(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "absent"))
    with pytest.raises(KitError, match="is not a folder"):
        kit.library()


def test_unknown_kit_raises(pdk):
    with pytest.raises(KitError, match="kit nokit is not installed"):
        kit.model_lines("tt", kit="nokit")


@pytest.mark.parametrize("arguments, message", [
    (dict(process="xx"), "unknown process 'xx'"),
    (dict(process="tt", res="nom"), "unknown res corner 'nom'"),
    (dict(process="tt", cap="slow"), "unknown cap corner 'slow'"),
])
def test_unknown_corner_raises(pdk, arguments, message):
    with pytest.raises(KitError, match=message):
        kit.model_lines(**arguments)


@pytest.mark.parametrize("process", kit.PROCESSES)
@pytest.mark.parametrize("mismatch", [False, True])
def test_typical_passives_follow_the_kit_section(pdk, process, mismatch):
    lines = kit.model_lines(process, mismatch=mismatch)
    paths = relative(lines, pdk)
    assert f"continuous/parameters_fet_{process}.spice" in paths
    assert "continuous/parameters_res_nom.spice" in paths
    assert "continuous/parameters_cap_nom.spice" in paths
    assert "rescap/res_typical__cap_typical.spice" in paths
    assert f".param MC_MM_SWITCH={int(mismatch)}" in lines
    assert all(path.startswith("/") for path in includes(lines))


@pytest.mark.parametrize("pair, res, cap", [
    ("ll", "low", "low"), ("hh", "high", "high"), ("hl", "high", "low"), ("lh", "low", "high")])
@pytest.mark.parametrize("mismatch", [False, True])
def test_paired_passives_equal_the_kit_pairing(pdk, pair, res, cap, mismatch):
    section = pair + ("_mm" if mismatch else "")
    expected = [line.strip() for line in kit.section(section) if line.strip() and not line.startswith("*")]
    lines = kit.model_lines("tt", res=res, cap=cap, mismatch=mismatch)
    assert relative(lines, pdk) == [line.split()[1] for line in expected if line.startswith(".include")]
    assert [line for line in lines if not line.startswith(".include")] == \
        [line for line in expected if not line.startswith(".include")]


def test_passive_corner_with_other_process(pdk):
    paths = relative(kit.model_lines("ss", res="high", cap="low"), pdk)
    assert "continuous/parameters_fet_ss.spice" in paths
    assert "continuous/parameters_res_high.spice" in paths
    assert "continuous/parameters_cap_low.spice" in paths
    assert "rescap/res_high__cap_low.spice" in paths
    assert "rescap/res_high__cap_low__lin.spice" in paths
    assert not [path for path in paths if "_nom" in path or "typical" in path]


@pytest.mark.parametrize("res, cap", [("low", "typ"), ("typ", "high")])
def test_mixed_passive_corner_keeps_typical_tables(pdk, res, cap):
    paths = relative(kit.model_lines("fs", res=res, cap=cap), pdk)
    assert f"continuous/parameters_res_{'nom' if res == 'typ' else res}.spice" in paths
    assert f"continuous/parameters_cap_{'nom' if cap == 'typ' else cap}.spice" in paths
    assert "rescap/res_typical__cap_typical.spice" in paths


def fake_kit(tmp_path, pdk, text=None):
    combined = tmp_path / "sky130A" / COMBINED
    combined.mkdir(parents=True)
    library = combined / "sky130.lib.spice"
    if text is None:
        shutil.copy(pdk / COMBINED / "sky130.lib.spice", library)
    else:
        library.write_text(text)
    return tmp_path


def test_missing_model_file_raises(monkeypatch, tmp_path, pdk):
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(tmp_path, pdk)))
    with pytest.raises(KitError, match="parameters_fet_tt.spice is missing"):
        kit.model_lines("tt")


def test_missing_section_raises(monkeypatch, tmp_path, pdk):
    text = ".lib tt\n.include continuous/parameters_fet_tt.spice\n.endl tt\n"
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(tmp_path, pdk, text)))
    with pytest.raises(KitError, match="section ss not found"):
        kit.model_lines("ss")


def test_unclosed_section_raises(monkeypatch, tmp_path, pdk):
    text = ".lib ss\n.include continuous/parameters_fet_ss.spice\n"
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(tmp_path, pdk, text)))
    with pytest.raises(KitError, match="section ss not found"):
        kit.model_lines("ss")


def probe(models):
    return "\n".join([
        "sky130 device probe",
        *models,
        "VD d 0 3.3",
        "XN d d 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5",
        "VP p 0 -3.3",
        "XP p p 0 0 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5",
        "VR r 0 1",
        "XR r 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=10",
        "VC c 0 PULSE(0 1 10n 1p 1p 1 2)",
        "RC c top 1meg",
        "XC top 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10",
        ".control",
        "op",
        'echo "inmos = $&vd#branch"',
        'echo "ipmos = $&vp#branch"',
        'echo "ires = $&vr#branch"',
        "tran 0.1n 2u",
        "meas tran tcap when v(top)=0.5 rise=1",
        ".endc",
        ".end",
        "",
    ])


FIGURES = ["inmos", "ipmos", "ires", "tcap"]


def test_inline_corner_simulates_like_the_kit_library(tmp_path, pdk):
    inline = spice.run(probe(kit.model_lines("tt")), tmp_path / "inline", expect=FIGURES)
    library = spice.run(probe([f'.lib "{kit.library()}" tt']), tmp_path / "library", expect=FIGURES)
    for name in FIGURES:
        assert inline[name] == pytest.approx(library[name], rel=1e-9)


def test_corners_move_the_devices(tmp_path, pdk):
    results = {}
    for label, arguments in {
        "tt": dict(process="tt"),
        "ff": dict(process="ff"),
        "ss": dict(process="ss"),
        "low": dict(process="tt", res="low", cap="low"),
        "high": dict(process="tt", res="high", cap="high"),
    }.items():
        results[label] = spice.run(probe(kit.model_lines(**arguments)), tmp_path / label, expect=FIGURES)

    nmos = {label: -values["inmos"] for label, values in results.items()}
    assert nmos["ss"] < nmos["tt"] < nmos["ff"]
    pmos = {label: values["ipmos"] for label, values in results.items()}
    assert pmos["ss"] < pmos["tt"] < pmos["ff"]
    resistor = {label: -values["ires"] for label, values in results.items()}
    assert resistor["high"] < resistor["tt"] < resistor["low"]
    capacitor = {label: values["tcap"] for label, values in results.items()}
    assert capacitor["low"] < capacitor["tt"] < capacitor["high"]
    assert resistor["ss"] == resistor["tt"] == resistor["ff"]


@pytest.mark.xfail(strict=True, reason="ngspice 45 drops the tc1 and tc2 of the kit's res_xhigh_po body, "
                   "whose resistance is an expression of its own voltage (tests/misses.md)")
def test_res_xhigh_po_follows_its_temperature_coefficient(tmp_path, pdk):
    # the body's model card gives tc1 of about -1.5e-3 per kelvin, so R at 125 C lies some 14 %
    # under R at -40 C; 5 % is well inside that
    deck = "\n".join(["res_xhigh_po over temperature", *kit.model_lines("tt"),
                      "v1 a 0 1", "x1 a 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=52.15",
                      ".control", "option temp = -40", "op", "let cold = -1 / i(v1)", "print cold",
                      "option temp = 125", "op", "let hot = -1 / i(v1)", "print hot", ".endc", ".end"])
    found = spice.run(deck, tmp_path / "tc", expect=["cold", "hot"])
    assert found["hot"] < 0.95 * found["cold"]
