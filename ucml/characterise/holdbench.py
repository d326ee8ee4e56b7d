# Hold bench and hold margin of the latch
import argparse
import os
import sys
from pathlib import Path

from . import CONFIG, CharacteriseError, corners, logic_cells, read_config
from .arcs import KINDS, Latch
from .hardened import check_runs, plan
from .libread import numbers, read
from ..upset.errors import UpsetError
from ..upset.study import library_paths

CELL = "ucml_latch"
# Grid point of the hold table that the bench checks, a measured point of the hardened hold
POINT = (70e-12, 70e-12)
# The stated hold is tight when the latch is upset with D turning this much earlier
EARLIER = 10e-12
UNITS = {"1ns": 1e-9, "1ps": 1e-12}


def environment(name):
    value = os.environ.get(name, "").strip()
    if not value:
        raise CharacteriseError(f"{name} is not set; the bench runs under signoff run or signoff sim")
    return value


# Liberty file of a corner, as the upset bench finds it
def library_path(config, corner):
    try:
        paths = library_paths(config, ".")
    except UpsetError as error:
        raise CharacteriseError(str(error)) from None
    if corner not in paths:
        raise CharacteriseError(f"corner {corner} has no Liberty file in the configuration")
    return paths[corner]


def _cell(library, name):
    for group in library.children("cell"):
        if group.args[:1] == [name]:
            return group
    raise CharacteriseError(f"no cell {name} in the Liberty")


def _unit(library):
    unit = library.attributes.get("time_unit", "")
    if unit not in UNITS:
        raise CharacteriseError(f"time unit {unit!r} is not one of {', '.join(UNITS)}")
    return UNITS[unit]


def _values(timing, kinds, what):
    found = []
    for kind in kinds:
        groups = timing.children(kind)
        if len(groups) != 1:
            raise CharacteriseError(f"{what}: {len(groups)} {kind} tables, expected one")
        found += [value for row in groups[0].attributes.get("values", []) for value in numbers(row)]
    if not found:
        raise CharacteriseError(f"{what}: no values")
    return found


# Least CLK-to-Q delay and latest hold of the latch in a Liberty file, in seconds
def margin(path, name=CELL):
    return library_margin(read(path), name)


def library_margin(library, name=CELL):
    unit = _unit(library)
    cell = _cell(library, name)
    latch = KINDS[name]
    delays = []
    for pin in cell.children("pin"):
        for timing in pin.children("timing"):
            if timing.attributes.get("related_pin") == latch.enable and timing.attributes.get("timing_type") == "rising_edge":
                delays += _values(timing, ("cell_rise", "cell_fall"), f"{name} {pin.args[0]} from {latch.enable}")
    if not delays:
        raise CharacteriseError(f"{library.args[0]}: {name} has no {latch.enable} to output delay")
    holds = []
    for timing in cell.child("pin", latch.data).children("timing"):
        if timing.attributes.get("timing_type") == "hold_falling":
            holds += _values(timing, ("rise_constraint", "fall_constraint"), f"{name} {latch.data} hold")
    if not holds:
        raise CharacteriseError(f"{library.args[0]}: {name} has no hold_falling on {latch.data}")
    least, latest = min(delays) * unit, max(holds) * unit
    return {"least_delay": least, "latest_hold": latest, "margin": least - latest}


# Stated hold at a grid point for D rising (1) and falling (0), which must be a point of the table
def stated_holds(path, point=POINT, name=CELL):
    library = read(path)
    unit = _unit(library)
    latch = KINDS[name]
    timings = [timing for timing in _cell(library, name).child("pin", latch.data).children("timing")
               if timing.attributes.get("timing_type") == "hold_falling"]
    if len(timings) != 1:
        raise CharacteriseError(f"{path}: {name} has {len(timings)} hold_falling tables, expected one")
    templates = {template.args[0]: template for template in library.children("lu_table_template")}
    found = {}
    for value, kind in ((1, "rise_constraint"), (0, "fall_constraint")):
        (group,) = timings[0].children(kind) or [None]
        if group is None or group.args[0] not in templates:
            raise CharacteriseError(f"{path}: {name} hold has no {kind} with a template")
        template = templates[group.args[0]]
        order = [template.attributes.get("variable_1"), template.attributes.get("variable_2")]
        if order != ["constrained_pin_transition", "related_pin_transition"]:
            raise CharacteriseError(f"{path}: hold template variables {order}")
        rows_index = [number * unit for number in numbers(template.attributes.get("index_1", []))]
        columns_index = [number * unit for number in numbers(template.attributes.get("index_2", []))]
        rows = [numbers(row) for row in group.attributes.get("values", [])]
        row = [index for index, slew in enumerate(rows_index) if abs(slew - point[0]) < 1e-15]
        column = [index for index, slew in enumerate(columns_index) if abs(slew - point[1]) < 1e-15]
        if not row or not column or len(rows) != len(rows_index) or any(len(line) != len(columns_index) for line in rows):
            raise CharacteriseError(f"{path}: {name} hold table has no grid point at "
                                    f"{point[0] * 1e12:g}/{point[1] * 1e12:g} ps")
        found[value] = rows[row[0]][column[0]] * unit
    return found


# Check the stated hold at one grid point: stores, survives a strike on either output, and is tight
def check(cell, corner, folder, holds, point=POINT, includes=None, latch=None):
    latch = latch or KINDS[cell.name]
    data_slew, clock_slew = point
    runs, labels = [], []
    for value, hold in holds.items():
        struck_high = plan(latch, cell, value, data_slew, clock_slew, hold)
        struck_low = plan(latch, cell, value, data_slew, clock_slew, hold, net_high=False)
        quiet = dict(struck_high, strike=None)
        earlier = plan(latch, cell, value, data_slew, clock_slew, hold - EARLIER)
        earlier_quiet = dict(earlier, strike=None)
        runs += [quiet, struck_high, struck_low, earlier_quiet, earlier]
        labels += [(value, name) for name in ("stores", "high", "low", "earlier quiet", "earlier struck")]
    verdicts = dict(zip(labels, check_runs(latch, cell, corner, folder, runs, includes)))
    figures = {"stored": all(verdicts[value, "stores"] for value in holds),
               "survived": all(verdicts[value, "high"] and verdicts[value, "low"] for value in holds),
               "tight": all(not (verdicts[value, "earlier quiet"] and verdicts[value, "earlier struck"])
                            for value in holds)}
    return figures, verdicts


def bench(args):
    corner_name = environment("SIGNOFF_CORNER")
    header = Path(environment("SIGNOFF_HEADER"))
    netlist = Path(environment("SIGNOFF_NETLIST"))
    folder = Path(environment("SIGNOFF_DIR")) / "runs"
    for path in (header, netlist):
        if not path.is_file():
            raise CharacteriseError(f"{path} does not exist")
    config = read_config(args.config)
    locked = corners(config)
    if corner_name not in locked:
        raise CharacteriseError(f"corner {corner_name} is not a locked corner ({', '.join(locked)})")
    corner = locked[corner_name]
    vdd = float(environment("SIGNOFF_VDD"))
    if abs(vdd - corner.vdd) > 1e-9:
        raise CharacteriseError(f"signoff runs {corner_name} at {vdd:g} V, the configuration at {corner.vdd:g} V")
    cell = logic_cells(config)[CELL]
    path = library_path(config, corner_name)
    holds = stated_holds(path)
    print(f"hold bench at {corner_name}: {CELL} at slews {POINT[0] * 1e12:g}/{POINT[1] * 1e12:g} ps, stated hold "
          + ", ".join(f"D {value} {hold * 1e12:.2f} ps" for value, hold in holds.items()) + f" from {path}", flush=True)
    figures, verdicts = check(cell, corner, folder, holds, includes=[header.resolve(), netlist.resolve()])
    for (value, name), verdict in verdicts.items():
        print(f"| D {value} {name}: {'kept its state' if verdict else 'lost its state'}")
    for name, passed in figures.items():
        print(f"{name} = {int(passed)}")
    return 0


def margin_figure(args):
    corner = environment("SIGNOFF_CORNER")
    path = library_path(read_config(args.config), corner)
    found = margin(path)
    print(f"| {CELL} at {corner}: least CLK-to-Q {found['least_delay'] * 1e12:.2f} ps, "
          f"latest hold {found['latest_hold'] * 1e12:.2f} ps, from {path}")
    print(f"hold_margin_ps = {found['margin'] * 1e12:.2f}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ucml.characterise.holdbench")
    commands = parser.add_subparsers(dest="command", required=True)
    for name in ("bench", "margin"):
        commands.add_parser(name).add_argument("--config", default=str(CONFIG))
    args = parser.parse_args(argv)
    try:
        return bench(args) if args.command == "bench" else margin_figure(args)
    except CharacteriseError as error:
        print(f"hold {args.command} stopped: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
