# Characterisation of the ucml cells
import os
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

CONFIG = Path("signoff/ucml.toml")
SUPPLIES = ("VBN", "VDD", "VSS")


class CharacteriseError(Exception):
    """A cell, corner, netlist or run that the characteriser cannot use; nothing is written."""


# Count the cores that this process may run on, which a container or taskset can hold below the machine's
def usable_cores():
    return len(os.sched_getaffinity(0))


# Area of a cell from the SIZE of its LEF, in um2
def lef_area(name, lef_folder):
    path = Path(lef_folder) / f"{name}.lef"
    if not path.is_file():
        raise CharacteriseError(f"{path}: no LEF for the cell's area")
    found = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", path.read_text(), re.M)
    if not found:
        raise CharacteriseError(f"{path}: no SIZE line")
    return float(found.group(1)) * float(found.group(2))


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str
    params: dict

    @property
    def low(self):
        return self.vdd - self.params["level_low"]

    @property
    def high(self):
        return self.vdd - self.params["level_high"]


@dataclass
class Cell:
    name: str
    ports: list
    inputs: list
    outputs: list
    fixture: str
    complement: dict = field(default_factory=dict)


# Read the signoff configuration and the files it includes
def read_config(path=CONFIG):
    path = Path(path)
    if not path.is_file():
        raise CharacteriseError(f"{path}: no such configuration")
    root = path.parent.parent
    merged = {}
    for part in [path] + [root / name for name in _includes(path)]:
        if not part.is_file():
            raise CharacteriseError(f"{part}: no such configuration")
        with open(part, "rb") as handle:
            try:
                data = tomllib.load(handle)
            except tomllib.TOMLDecodeError as error:
                raise CharacteriseError(f"{part}: {error}") from None
        for key, value in data.items():
            if isinstance(value, list) and key in merged:
                merged[key] = merged[key] + value
            else:
                merged.setdefault(key, value)
    return merged


def _includes(path):
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    include = data.get("include", [])
    return [include] if isinstance(include, str) else list(include)


# Collect the locked corners; a corner repeated with only its lib adds nothing here
def corners(config):
    found = {}
    for entry in config.get("corner", []):
        if "process" not in entry:
            continue
        found[entry["name"]] = Corner(entry["name"], entry["process"], float(entry["vdd"]),
                                      float(entry["temp"]), entry["res"], dict(entry.get("params", {})))
    if not found:
        raise CharacteriseError("no locked corner in the configuration")
    return found


# Collect the logic cells, each with its differential pairs
def logic_cells(config):
    found = {}
    for entry in config.get("cell", []):
        if "legal" not in entry:
            continue
        ports = entry["ports"].split()
        signals = [port for port in ports if port not in SUPPLIES]
        complement = {}
        for port in signals:
            if port.endswith("_N") and port[:-2] in signals:
                complement[port[:-2]] = port
        legal = entry["legal"].replace("(", " ").replace(")", " ").replace("&", " ").split()
        inputs = [word for word in legal if word in complement]
        outputs = [port for port in complement if port not in inputs]
        found[entry["name"]] = Cell(entry["name"], ports, inputs, outputs, entry.get("fixture", ""), complement)
    return found


# Collect the cells with no logic, which a stated bench judges instead
def plain_cells(config):
    found = {}
    for entry in config.get("cell", []):
        if "legal" in entry or "bench" not in entry:
            continue
        ports = entry["ports"].split()
        found[entry["name"]] = Cell(entry["name"], ports, [], [], "")
    return found


# Pick the corners and cells of a run, all of them by default, and refuse any that the library does not have
def choose(config, corner_names, cell_names, kinds):
    locked = corners(config)
    cells = {name: cell for name, cell in {**logic_cells(config), **plain_cells(config)}.items() if name in kinds}
    chosen_corners = list(corner_names) or list(locked)
    chosen_cells = list(cell_names) or sorted(cells)
    for name in chosen_corners:
        if name not in locked:
            raise CharacteriseError(f"corner {name} is not a locked corner ({', '.join(locked)})")
    for name in chosen_cells:
        if name not in cells:
            raise CharacteriseError(f"cell {name} is not a cell of the library ({', '.join(sorted(cells))})")
    return locked, cells, chosen_corners, chosen_cells
