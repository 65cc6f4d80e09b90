import re
import shutil
import subprocess

import pytest

from padtripsizer import model
from padtripsizer.model import ModelError

# made-up levels, apart from each other so that a swapped code, level or edge shows
LEVELS = {"release": 2.75, "por_fall": 2.55, "bod00": 2.40, "bod10": 2.15, "bod11": 1.90,
          "collapse": 1.10, "blanking": 10.0}
BLANKING_NS = 10_000
CODE_LEVELS = {"00": "bod00", "01": "bod00", "10": "bod10", "11": "bod11"}
TOP = 3.3

# a ramp moves VDD by 1 mV a nanosecond, so an edge lies within 1 mV of its level
TOLERANCE = 0.0015

TABLE = """\
# porbod levels at tt, 50 C, VREF 1.0 V, made up for the tests
name,value,unit,row
release,2.75,V,por_slow_typ
por_fall,2.55,V,por_fall_typ
bod00,2.40,V,bod00_slow_typ
bod10,2.15,V,bod10_slow_typ
bod11,1.90,V,bod11_slow_typ
collapse,1.10,V,collapse_typ
blanking,10.0,us,blanking_typ
"""

BENCH = """\
`timescale 1ns/1ps

module bench;
    real VDD = 0.0;
    reg VSS = 1'b0;
    reg VREF = 1'b1;
    reg CODE1 = 1'b{code1};
    reg CODE0 = 1'b{code0};
    reg PD = 1'b{pd};
    wire RST_N;
    integer millivolts = 0;

    porbod {overrides}dut (.VDD(VDD), .VSS(VSS), .VREF(VREF), .CODE1(CODE1), .CODE0(CODE0), .PD(PD), .RST_N(RST_N));

    task ramp(input integer target);
        while (millivolts != target) begin
            millivolts = millivolts + (target > millivolts ? 1 : -1);
            VDD = millivolts / 1000.0;
            #1;
        end
    endtask

    always @(RST_N)
        if ($realtime > 0)
            $display("edge %b %.4f %.3f", RST_N, VDD, $realtime);

    initial begin
        #1;
{steps}
        $display("done");
        $finish;
    end
endmodule
"""


class Bench:
    def __init__(self, code="00", pd=0):
        self.code = code
        self.pd_start = pd
        self.steps = []
        self.expected = []
        self.overrides = {}

    def ramp(self, volts):
        self.steps.append(f"ramp({round(volts * 1000)});")

    def wait(self, ns):
        self.steps.append(f"#{ns};")

    def set_code(self, code):
        self.steps.append(f"{{CODE1, CODE0}} = 2'b{code};")

    def pd(self, value):
        self.steps.append(f"PD = 1'b{value};")

    def mark(self, name):
        self.steps.append(f'$display("mark {name} %.3f", $realtime);')

    def expect(self, value, label):
        self.steps.append(f'$display("sample {len(self.expected)} %b", RST_N);')
        self.expected.append((value, label))

    def text(self):
        overrides = ", ".join(f".{name}({value!r})" for name, value in self.overrides.items())
        return BENCH.format(code1=self.code[0], code0=self.code[1], pd=self.pd_start,
                            overrides=f"#({overrides}) " if overrides else "",
                            steps="\n".join(" " * 8 + step for step in self.steps))


class Run:
    def __init__(self, output):
        self.output = output
        self.edges = []
        self.samples = {}
        self.marks = {}
        for line in output.splitlines():
            fields = line.split()
            if fields[:1] == ["edge"]:
                self.edges.append((fields[1], float(fields[2]), float(fields[3])))
            elif fields[:1] == ["sample"]:
                self.samples[int(fields[1])] = fields[2]
            elif fields[:1] == ["mark"]:
                self.marks[fields[1]] = float(fields[2])

    def check_edges(self, expected):
        """Edges as (value, level in volts), in order."""
        found = [(value, volts) for value, volts, _ in self.edges]
        assert len(found) == len(expected), f"edges {found}, expected {expected}"
        for (value, volts), (want, level) in zip(found, expected):
            assert value == str(want) and volts == pytest.approx(level, abs=TOLERANCE), \
                f"edges {found}, expected {expected}"


def tool(name):
    found = shutil.which(name)
    assert found, f"{name} is not on PATH (Icarus Verilog is needed for the model tests)"
    return found


def simulate(tmp_path, bench, table=TABLE):
    levels = tmp_path / "porbod-levels.csv"
    levels.write_text(table)
    model.write(levels, tmp_path / "porbod.v", source="doc/porbod-levels.csv")
    (tmp_path / "bench.v").write_text(bench.text())

    compiled = subprocess.run([tool("iverilog"), "-g2012", "-o", "bench.vvp", "porbod.v", "bench.v"],
                              cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    ran = subprocess.run([tool("vvp"), "-n", "bench.vvp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert ran.returncode == 0 and "done" in ran.stdout, ran.stdout + ran.stderr

    run = Run(ran.stdout)
    wrong = [f"{label}: RST_N {run.samples.get(index)}, expected {value}"
             for index, (value, label) in enumerate(bench.expected) if run.samples.get(index) != str(value)]
    assert not wrong, "\n".join(wrong) + "\nedges " + str(run.edges)
    return run


def released(bench):
    bench.expect(0, "asserted from VDD 0")
    bench.ramp(TOP)
    bench.expect(1, "released at the top")


# power-up

def test_power_up_releases_at_release_level(tmp_path):
    bench = Bench()
    bench.expect(0, "asserted from VDD 0")
    bench.ramp(LEVELS["bod00"] + 0.01)
    bench.expect(0, "over bod00")
    bench.ramp(LEVELS["por_fall"] + 0.01)
    bench.expect(0, "over por_fall")
    bench.ramp(LEVELS["release"] - 0.001)
    bench.expect(0, "just under release")
    bench.ramp(LEVELS["release"] + 0.001)
    bench.expect(1, "just over release")
    bench.ramp(TOP)
    bench.expect(1, "at the top")
    simulate(tmp_path, bench).check_edges([(1, LEVELS["release"])])


def test_pd_high_during_power_up_does_not_stop_release(tmp_path):
    bench = Bench(pd=1)
    bench.expect(0, "asserted from VDD 0")
    bench.ramp(LEVELS["release"] - 0.01)
    bench.expect(0, "under release")
    bench.ramp(TOP)
    bench.expect(1, "released at the top")
    simulate(tmp_path, bench).check_edges([(1, LEVELS["release"])])


# brown-out

@pytest.mark.parametrize("code", sorted(CODE_LEVELS))
def test_brown_out_asserts_under_code_level_and_releases_at_release_level(tmp_path, code):
    level = LEVELS[CODE_LEVELS[code]]
    bench = Bench(code=code)
    released(bench)
    bench.ramp(level + 0.01)
    bench.expect(1, "just over the assert level")
    bench.ramp(level - 0.01)
    bench.expect(0, "just under the assert level")
    bench.ramp(level + 0.01)
    bench.expect(0, "back over the assert level")
    bench.ramp(LEVELS["por_fall"] + 0.01)
    bench.expect(0, "over por_fall")
    bench.ramp(LEVELS["release"] - 0.01)
    bench.expect(0, "under release")
    bench.ramp(TOP)
    bench.expect(1, "released at the top")
    simulate(tmp_path, bench).check_edges([(1, LEVELS["release"]), (0, level), (1, LEVELS["release"])])


def test_code_change_asserts_under_new_level_and_never_releases(tmp_path):
    vdd = 2.2
    bench = Bench(code="11")
    released(bench)
    bench.ramp(vdd)
    bench.expect(1, "held between por_fall and bod11")
    bench.set_code("10")
    bench.wait(10)
    bench.expect(1, "code 10, level under VDD")
    bench.set_code("00")
    bench.wait(10)
    bench.expect(0, "code 00, level over VDD")
    bench.set_code("10")
    bench.wait(10)
    bench.expect(0, "back to code 10 while asserted")
    bench.set_code("11")
    bench.wait(10)
    bench.expect(0, "back to code 11 while asserted")
    bench.ramp(TOP)
    bench.expect(1, "released at the top")
    simulate(tmp_path, bench).check_edges([(1, LEVELS["release"]), (0, vdd), (1, LEVELS["release"])])


# power-down

def test_pd_pulse_without_brown_out_keeps_release(tmp_path):
    bench = Bench()
    released(bench)
    bench.pd(1)
    bench.wait(1000)
    bench.expect(1, "during PD")
    bench.pd(0)
    bench.wait(BLANKING_NS // 2)
    bench.expect(1, "during the blanking")
    bench.wait(BLANKING_NS)
    bench.expect(1, "after the blanking")
    simulate(tmp_path, bench).check_edges([(1, LEVELS["release"])])


def test_brown_out_during_pd_asserts_after_blanking(tmp_path):
    bench = Bench()
    released(bench)
    bench.pd(1)
    bench.ramp(LEVELS["bod00"] - 0.2)
    bench.wait(1000)
    bench.expect(1, "under bod00 during PD")
    bench.pd(0)
    bench.mark("pd_fall")
    bench.wait(BLANKING_NS - 1)
    bench.expect(1, "just before the end of the blanking")
    bench.wait(2)
    bench.expect(0, "just after the end of the blanking")
    run = simulate(tmp_path, bench)
    run.check_edges([(1, LEVELS["release"]), (0, LEVELS["bod00"] - 0.2)])
    assert run.edges[1][2] == pytest.approx(run.marks["pd_fall"] + BLANKING_NS, abs=0.001)


def test_blanking_runs_from_last_pd_fall(tmp_path):
    bench = Bench()
    released(bench)
    bench.pd(1)
    bench.ramp(LEVELS["bod00"] - 0.2)
    bench.pd(0)
    bench.wait(BLANKING_NS // 2)
    bench.pd(1)
    bench.wait(BLANKING_NS)
    bench.expect(1, "PD high again past the first blanking")
    bench.pd(0)
    bench.mark("pd_fall")
    bench.wait(BLANKING_NS - 1)
    bench.expect(1, "just before the end of the second blanking")
    bench.wait(2)
    bench.expect(0, "just after the end of the second blanking")
    run = simulate(tmp_path, bench)
    assert run.edges[-1][:1] == ("0",)
    assert run.edges[-1][2] == pytest.approx(run.marks["pd_fall"] + BLANKING_NS, abs=0.001)


def test_brown_out_recovered_during_pd_does_not_assert(tmp_path):
    bench = Bench()
    released(bench)
    bench.pd(1)
    bench.ramp(LEVELS["bod00"] - 0.2)
    bench.expect(1, "under bod00 during PD")
    bench.ramp(LEVELS["bod00"] + 0.1)
    bench.expect(1, "between bod00 and por_fall during PD")
    bench.pd(0)
    bench.wait(2 * BLANKING_NS)
    bench.expect(1, "after the blanking, between bod00 and por_fall")
    bench.ramp(LEVELS["bod00"] - 0.01)
    bench.expect(0, "brown-out after the blanking")
    bench.ramp(TOP)
    bench.expect(1, "released at the top")
    simulate(tmp_path, bench).check_edges([(1, LEVELS["release"]), (0, LEVELS["bod00"]), (1, LEVELS["release"])])


def test_pd_pulse_while_asserted_is_ignored(tmp_path):
    bench = Bench()
    released(bench)
    bench.ramp(LEVELS["bod00"] - 0.2)
    bench.expect(0, "brown-out")
    bench.pd(1)
    bench.wait(1000)
    bench.pd(0)
    bench.ramp(TOP)
    bench.expect(1, "released at the top")
    bench.ramp(LEVELS["bod00"] - 0.01)
    bench.expect(0, "brown-out within a blanking time of the PD pulse")
    simulate(tmp_path, bench).check_edges([(1, LEVELS["release"]), (0, LEVELS["bod00"]), (1, LEVELS["release"]),
                                           (0, LEVELS["bod00"])])


def test_collapse_during_pd_resets_and_releases_at_release_level(tmp_path):
    bench = Bench(code="11")
    released(bench)
    bench.pd(1)
    bench.ramp(LEVELS["collapse"] + 0.01)
    bench.expect(1, "just over collapse during PD")
    bench.ramp(LEVELS["collapse"] - 0.01)
    bench.expect(0, "just under collapse during PD")
    bench.ramp(LEVELS["release"] - 0.01)
    bench.expect(0, "under release with PD high")
    bench.ramp(TOP)
    bench.expect(1, "released with PD high")
    bench.ramp(LEVELS["bod11"] - 0.1)
    bench.expect(1, "PD honoured again after the release")
    bench.pd(0)
    bench.wait(BLANKING_NS + 1)
    bench.expect(0, "brown-out after the blanking")
    simulate(tmp_path, bench).check_edges([(1, LEVELS["release"]), (0, LEVELS["collapse"]), (1, LEVELS["release"]),
                                           (0, LEVELS["bod11"] - 0.1)])


# parameters

def test_parameter_override(tmp_path):
    bench = Bench()
    bench.overrides = {"RELEASE": 2.9, "BOD00": 2.3}
    released(bench)
    bench.ramp(2.35)
    bench.expect(1, "over the overridden bod00")
    bench.ramp(2.25)
    bench.expect(0, "under the overridden bod00")
    bench.ramp(TOP)
    simulate(tmp_path, bench).check_edges([(1, 2.9), (0, 2.3), (1, 2.9)])


def test_override_out_of_order_stops_simulation(tmp_path):
    bench = Bench()
    bench.overrides = {"BOD11": 2.5}
    bench.ramp(TOP)
    with pytest.raises(AssertionError, match="out of order"):
        simulate(tmp_path, bench)


# levels table

def test_read_levels(tmp_path):
    path = tmp_path / "levels.csv"
    path.write_text(TABLE)
    levels = model.read_levels(path)
    assert list(levels) == [name for name, _, _ in model.LEVELS]
    assert {name: level.value for name, level in levels.items()} == LEVELS
    assert levels["bod10"].row == "bod10_slow_typ"
    assert levels["blanking"].unit == "us"


def test_model_text(tmp_path):
    levels = tmp_path / "levels.csv"
    levels.write_text(TABLE)
    out = tmp_path / "views" / "porbod.v"
    model.write(levels, out, source="doc/porbod-levels.csv")
    text = out.read_text()
    assert text == model.verilog_text(model.read_levels(levels), "doc/porbod-levels.csv")
    lines = text.splitlines()
    assert lines[0] == "// generated by padtripsizer views from doc/porbod-levels.csv"
    assert "// bod10 2.15 V (bod10_slow_typ)" in lines[1:8]
    assert "// blanking 10.0 us (blanking_typ)" in lines[1:8]
    assert "    parameter real BOD10 = 2.15," in lines
    assert "    parameter real BLANKING_US = 10.0" in lines
    assert "    input real VDD," in lines


BROKEN = {
    "header": ("name,value,unit,row", "name,value,unit,source", "line 2: header"),
    "fields": ("bod10,2.15,V,bod10_slow_typ", "bod10,2.15,V", "line 6: 3 field"),
    "unknown": ("bod10,2.15,V", "bod01,2.15,V", "line 6: unknown level 'bod01'"),
    "repeated": ("collapse,1.10,V,collapse_typ", "collapse,1.10,V,collapse_typ\ncollapse,1.10,V,collapse_typ",
                 "line 9: level collapse appears twice"),
    "missing": ("collapse,1.10,V,collapse_typ\n", "", "no level collapse"),
    "number": ("2.40", "2.4O", "line 5: value of bod00"),
    "infinite": ("2.40", "inf", "line 5: value of bod00"),
    "unit": ("2.15,V", "2.15,mV", "line 6: unit of bod10"),
    "blanking_unit": ("10.0,us", "10.0,V", "line 9: unit of blanking"),
    "row": ("bod11_slow_typ", "", "line 7: row of bod11"),
    "comment_after_header": ("release,", "# late comment\nrelease,", "line 3: comment after the header"),
    "bod11_over_bod10": ("1.90,V", "2.20,V", "bod11 2.2 V is not under bod10"),
    "bod10_over_bod00": ("2.15,V", "2.45,V", "bod10 2.45 V is not under bod00"),
    "bod00_over_por_fall": ("2.40,V", "2.60,V", "bod00 2.6 V is not under por_fall"),
    "por_fall_over_release": ("2.55,V", "2.80,V", "por_fall 2.8 V is not under release"),
    "equal_levels": ("2.15,V", "2.40,V", "bod10 2.4 V is not under bod00"),
    "collapse_over_bod11": ("1.10,V", "1.95,V", "collapse 1.95 V is not under bod11"),
    "collapse_negative": ("1.10,V", "-0.10,V", "collapse -0.1 V is not above 0 V"),
    "blanking_zero": ("10.0,us", "0,us", "blanking 0 us is not above 0 us"),
}


@pytest.mark.parametrize("case", sorted(BROKEN))
def test_broken_table_is_refused(tmp_path, case):
    old, new, message = BROKEN[case]
    assert old in TABLE
    path = tmp_path / "levels.csv"
    path.write_text(TABLE.replace(old, new, 1))
    out = tmp_path / "porbod.v"
    with pytest.raises(ModelError, match=re.escape(f"{path}")) as error:
        model.write(path, out)
    assert message in str(error.value)
    assert not out.exists()


def test_garbled_table_is_refused(tmp_path):
    path = tmp_path / "levels.csv"
    path.write_bytes(b"\x89PNG\r\n\x1a\n\x00\x00\x00\rIHDR\xff\xfe")
    with pytest.raises(ModelError, match=re.escape(str(path))):
        model.read_levels(path)
    path.write_text("release 2.75 V\nbod00=2.40\n")
    with pytest.raises(ModelError, match="line 1"):
        model.read_levels(path)


def test_missing_table_is_refused(tmp_path):
    out = tmp_path / "porbod.v"
    with pytest.raises(ModelError, match="does not exist"):
        model.write(tmp_path / "levels.csv", out)
    assert not out.exists()
