# Spec tables of a signoff run
import csv
import itertools
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from . import DatasheetError

HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
NOT_MEASURED = "not measured"


@dataclass
class Row:
    name: str
    unit: str
    about: str
    wheres: list
    values: dict = field(default_factory=dict)
    schematic: set = field(default_factory=set)
    status: str = ""

    @property
    def measured(self):
        return bool(self.values)

    # Return every value at one corner and condition, or None where the run gave none; an unknown one is a
    # datasheet that does not fit the row
    def at(self, where):
        if where not in self.wheres:
            raise DatasheetError(f"row {self.name} is not run at {where} (it runs at {', '.join(self.wheres)})")
        return self.values.get(where)

    def least(self, where):
        found = self.at(where)
        return None if found is None else min(found)

    def greatest(self, where):
        found = self.at(where)
        return None if found is None else max(found)


def where(corner, **conditions):
    return " ".join([corner, *(f"{name}={value}" for name, value in sorted(conditions.items()))])


# List the corners and conditions that signoff runs a row at, named as it names them
def wheres(entry, corner_names):
    at = {name.lower(): value if isinstance(value, list) else [value] for name, value in sorted(entry.get("at", {}).items())}
    chosen = entry.get("corners") or corner_names
    return [where(corner, **dict(zip(at, values))) for corner in chosen for values in itertools.product(*at.values())]


def read_values(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file; the spec tables come from signoff run signoff/ucml.toml")
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != HEADER:
        raise DatasheetError(f"{path}: the first line is not the header {','.join(HEADER)}")
    found = {}
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(HEADER):
            raise DatasheetError(f"{path} line {number}: {len(line)} fields, expected {len(HEADER)}")
        name, place, text, unit, netlist = line
        value = None
        if text.strip():
            try:
                value = float(text)
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise DatasheetError(f"{path} line {number}: value {text!r} of row {name} at {place} is not a number")
        found.setdefault(name, []).append((place, value, unit, netlist))
    return found


def _cells(line):
    parts = re.split(r"(?<!\\)\|", line.strip())
    if len(parts) < 3 or parts[0].strip() or parts[-1].strip():
        return None
    return [part.strip().replace("\\|", "|") for part in parts[1:-1]]


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file; the spec tables come from signoff run signoff/ucml.toml")
    lines = path.read_text().splitlines()
    if len(lines) < 2 or _cells(lines[0]) != TABLE_HEADER or not re.fullmatch(r"(\|-+)+\|", lines[1].strip()):
        raise DatasheetError(f"{path}: the first lines are not the header | {' | '.join(TABLE_HEADER)} |")
    found = {}
    for number, line in enumerate(lines[2:], start=3):
        cells = _cells(line)
        if cells is None or len(cells) != len(TABLE_HEADER):
            raise DatasheetError(f"{path} line {number}: not a row of {len(TABLE_HEADER)} cells")
        about, worst, status = cells[0], cells[2], cells[-1]
        if about in found:
            raise DatasheetError(f"{path} line {number}: the row {about!r} is there twice")
        found[about] = (worst, status)
    return found


# Read the named rows of the configuration from both tables and check that the two agree
def load(config, folder, names, corner_names):
    folder = Path(folder)
    entries = {entry["name"]: entry for entry in config.get("spec", [])}
    values = read_values(folder / "values.csv")
    table = read_table(folder / "table.md")
    rows = {}
    for name in names:
        if name not in entries:
            raise DatasheetError(f"row {name} is not a [[spec]] row of the signoff configuration")
        entry = entries[name]
        about = (entry.get("about") or name).strip()
        row = Row(name, entry.get("unit", ""), about, wheres(entry, corner_names))
        lines = values.get(name, [])
        if about not in table:
            if not lines:
                raise DatasheetError(f"row {name} of the signoff configuration is in neither values.csv nor table.md "
                                     f"of {folder}; run signoff run signoff/ucml.toml again")
            raise DatasheetError(f"{folder / 'table.md'}: no line for row {name} ({about!r})")
        worst, row.status = table[about]
        measured = [line for line in lines if line[1] is not None]
        if row.status.startswith(NOT_MEASURED):
            if measured:
                raise DatasheetError(f"row {name}: table.md says {row.status}, but values.csv holds {len(measured)} values")
            rows[name] = row
            continue
        if len(measured) != len(lines) or not lines:
            raise DatasheetError(f"row {name}: table.md gives {worst} {row.unit} ({row.status}), "
                                 f"but values.csv holds {len(lines) - len(measured)} lines without a value and {len(measured)} with one")
        for place, value, unit, netlist in lines:
            if unit != row.unit:
                raise DatasheetError(f"row {name}: values.csv gives its unit as {unit!r}, the configuration as {row.unit!r}")
            if place not in row.wheres:
                raise DatasheetError(f"row {name}: values.csv holds a value at {place}, where the row is not run")
            row.values.setdefault(place, []).append(value)
            if netlist == "schematic":
                row.schematic.add(place)
        if missing := [place for place in row.wheres if place not in row.values]:
            print(f"warning: row {name} holds no value at {', '.join(missing)}, so the datasheet writes it as "
                  f"{NOT_MEASURED} there")
        rows[name] = row
    return rows
