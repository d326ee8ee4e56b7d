# Liberty and LEF figures of the datasheet
from pathlib import Path

from ..characterise import CharacteriseError
from ..characterise.holdbench import library_margin
from ..characterise.libread import lookup, read, table
from . import DatasheetError

DELAY_TYPES = ("combinational", "rising_edge")
EDGES = ("cell_rise", "cell_fall")
KIT_LIBRARY = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{corner}.lib"


def library(path):
    try:
        return read(path)
    except CharacteriseError as error:
        raise DatasheetError(str(error)) from None


def cell(library, name):
    try:
        return library.child("cell", name)
    except CharacteriseError as error:
        raise DatasheetError(f"{library.args[0]}: {error}") from None


def area(library, name):
    try:
        return float(cell(library, name).attributes["area"])
    except (KeyError, ValueError):
        raise DatasheetError(f"{library.args[0]}: cell {name} has no area") from None


def kit_path(pdk_root, kit, corner):
    return Path(pdk_root) / kit / KIT_LIBRARY.format(corner=corner)


# Take the later of the rising and falling output edges of one timing group
def worst_edge(library, timing, slew, load):
    try:
        return max(lookup(*table(library, timing.one(edge)), slew, load) for edge in EDGES)
    except CharacteriseError as error:
        raise DatasheetError(f"{library.args[0]}: {error}") from None


# Collect the delay arcs onto a list of output pins, in the order of the Liberty, keyed "RELATED to OUTPUT"
def arcs(library, name, outputs):
    found = {}
    for pin in outputs:
        try:
            group = cell(library, name).child("pin", pin)
        except CharacteriseError as error:
            raise DatasheetError(f"{library.args[0]}: {error}") from None
        for timing in group.children("timing"):
            if timing.attributes.get("timing_type", "combinational") in DELAY_TYPES:
                found.setdefault(f"{timing.attributes['related_pin']} to {outputs[0]}", []).append(timing)
    if not found:
        raise DatasheetError(f"{library.args[0]}: cell {name} has no delay arc onto {' or '.join(outputs)}")
    return found


# Give each arc the worst edge of either output of its pair
def delays(library, name, outputs, slew, load):
    return {arc: max(worst_edge(library, timing, slew, load) for timing in timings)
            for arc, timings in arcs(library, name, outputs).items()}


# Give a signal input the greater capacitance of the pin and its partner
def input_capacitance(library, name, pins):
    values = []
    for pin in pins:
        try:
            values.append(float(cell(library, name).child("pin", pin).attributes["capacitance"]))
        except CharacteriseError as error:
            raise DatasheetError(f"{library.args[0]}: {error}") from None
        except (KeyError, ValueError):
            raise DatasheetError(f"{library.args[0]}: pin {pin} of {name} has no capacitance") from None
    return max(values)


# Give a constraint of one pin at one slew on both of its indices, the greater of its rise and fall tables
def constraint(library, name, pin, timing_type, slew):
    try:
        timings = [timing for timing in cell(library, name).child("pin", pin).children("timing")
                   if timing.attributes.get("timing_type") == timing_type]
    except CharacteriseError as error:
        raise DatasheetError(f"{library.args[0]}: {error}") from None
    if len(timings) != 1:
        raise DatasheetError(f"{library.args[0]}: {len(timings)} {timing_type} groups on {name} {pin}, expected one")
    values = []
    for kind in ("rise_constraint", "fall_constraint"):
        for group in timings[0].children(kind):
            try:
                first, second, rows = table(library, group)
                values.append(lookup(first, second, rows, slew, slew))
            except CharacteriseError as error:
                raise DatasheetError(f"{library.args[0]}: {error}") from None
    if not values:
        raise DatasheetError(f"{library.args[0]}: {timing_type} on {name} {pin} holds no table")
    return max(values)



# Latest hold of a latch over its whole table, in ps, as the hold margin row takes it
def latest_hold(library, name):
    try:
        return library_margin(library, name)["latest_hold"] * 1e12
    except CharacteriseError as error:
        raise DatasheetError(f"{library.args[0]}: {error}") from None
