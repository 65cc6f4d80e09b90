"""Behavioural Verilog model of porbod from its table of levels."""

import csv
import math
import re
from dataclasses import dataclass
from pathlib import Path

import jinja2

ROOT = Path(__file__).resolve().parents[1]
HEADER = ["name", "value", "unit", "row"]

# name, unit and Verilog parameter of each level, in the order of the model
LEVELS = (
    ("release", "V", "RELEASE"),
    ("por_fall", "V", "POR_FALL"),
    ("bod00", "V", "BOD00"),
    ("bod10", "V", "BOD10"),
    ("bod11", "V", "BOD11"),
    ("collapse", "V", "COLLAPSE"),
    ("blanking", "us", "BLANKING_US"),
)
UNITS = {name: unit for name, unit, _ in LEVELS}

# each pair must rise from left to right
ORDER = (("bod11", "bod10"), ("bod10", "bod00"), ("bod00", "por_fall"), ("por_fall", "release"),
         ("collapse", "bod11"))

_NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")

TEMPLATES = jinja2.Environment(
    loader=jinja2.FileSystemLoader(Path(__file__).with_name("templates")),
    undefined=jinja2.StrictUndefined,
    keep_trailing_newline=True,
    trim_blocks=True,
    lstrip_blocks=True,
)


class ModelError(Exception):
    pass


@dataclass(frozen=True)
class Level:
    name: str
    value: float
    unit: str
    row: str


def read_levels(path):
    """The seven levels of a levels table by name, in the order of LEVELS."""
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise ModelError(f"levels file {path} does not exist") from None
    except (OSError, UnicodeDecodeError) as error:
        raise ModelError(f"levels file {path} cannot be read: {error}") from None

    lines = text.splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    number = 0
    while number < len(lines) and lines[number].startswith("#"):
        number += 1
    if number == len(lines):
        raise ModelError(f"{path}: no header line {','.join(HEADER)}")

    # fields
    try:
        rows = list(csv.reader(lines[number:], strict=True))
    except csv.Error as error:
        raise ModelError(f"{path}: not a levels table: {error}") from None
    if rows[0] != HEADER:
        raise ModelError(f"{path}, line {number + 1}: header is {','.join(rows[0])!r}, not {','.join(HEADER)!r}")
    found = {}
    for line, fields in enumerate(rows[1:], start=number + 2):
        if fields and fields[0].startswith("#"):
            raise ModelError(f"{path}, line {line}: comment after the header")
        if len(fields) != len(HEADER):
            raise ModelError(f"{path}, line {line}: {len(fields)} field(s), not {len(HEADER)}")
        name, value, unit, row = fields
        if name not in UNITS:
            raise ModelError(f"{path}, line {line}: unknown level {name!r}")
        if name in found:
            raise ModelError(f"{path}, line {line}: level {name} appears twice")
        if not _NUMBER.fullmatch(value) or not math.isfinite(float(value)):
            raise ModelError(f"{path}, line {line}: value of {name} is {value!r}, not a finite number")
        if unit != UNITS[name]:
            raise ModelError(f"{path}, line {line}: unit of {name} is {unit!r}, not {UNITS[name]}")
        if not row.strip() or not row.isprintable():
            raise ModelError(f"{path}, line {line}: row of {name} is {row!r}, not a row name")
        found[name] = Level(name, float(value), unit, row)

    # completeness and order
    missing = [name for name in UNITS if name not in found]
    if missing:
        raise ModelError(f"{path}: no level {', '.join(missing)}")
    for lower, upper in ORDER:
        if not found[lower].value < found[upper].value:
            raise ModelError(f"{path}: {lower} {found[lower].value:g} V is not under {upper} {found[upper].value:g} V")
    if not found["collapse"].value > 0:
        raise ModelError(f"{path}: collapse {found['collapse'].value:g} V is not above 0 V")
    if not found["blanking"].value > 0:
        raise ModelError(f"{path}: blanking {found['blanking'].value:g} us is not above 0 us")
    return {name: found[name] for name in UNITS}


def verilog_text(levels, source):
    """The model for levels as read_levels gives them; plain numbers are taken too, without rows."""
    rows = []
    for name, unit, parameter in LEVELS:
        level = levels[name]
        value = float(getattr(level, "value", level))
        if not math.isfinite(value):
            raise ModelError(f"level {name} is {value}, not a finite number")
        rows.append({"name": name, "parameter": parameter, "text": repr(value), "unit": unit,
                     "row": getattr(level, "row", "")})
    return TEMPLATES.get_template("porbod.v.j2").render(source=source, levels=rows)


def project_path(path):
    path = Path(path)
    try:
        return path.resolve().relative_to(ROOT).as_posix()
    except ValueError:
        return path.as_posix()


def write(levels_path, out_path, source=None):
    text = verilog_text(read_levels(levels_path), source or project_path(levels_path))
    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    out_path.write_text(text)
    return out_path
