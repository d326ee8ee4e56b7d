# Storage cells and their hold from the committed Liberty
from dataclasses import dataclass

from ..characterise import CharacteriseError
from ..characterise.libread import lookup, read, table
from .errors import UpsetError

UNITS = {"1ns": 1e-9, "1ps": 1e-12, "10ps": 1e-11, "100ps": 1e-10, "1us": 1e-6}


@dataclass
class Storage:
    """A latch cell as its Liberty states it: the pin that opens it, its data pin and its closing edge."""
    enable: str
    data: str
    closing_rises: bool


class Library:
    def __init__(self, path):
        try:
            self.group = read(path)
        except CharacteriseError as error:
            raise UpsetError(str(error)) from None
        self.path = path
        unit = self.group.attributes.get("time_unit", "")
        if unit not in UNITS:
            raise UpsetError(f"{path}: time unit {unit!r} is not one of {', '.join(UNITS)}")
        self.time_unit = UNITS[unit]

    def cell(self, name):
        for group in self.group.children("cell"):
            if group.args[:1] == [name]:
                return group
        raise UpsetError(f"{self.path}: no cell {name}")

    # Return the storage of a cell, or None for a cell without a latch group
    def storage(self, name):
        cell = self.cell(name)
        latches = cell.children("latch")
        if cell.children("ff"):
            raise UpsetError(f"{self.path}: {name} is a flip-flop, whose strikes in both clock phases "
                             "the study does not run yet")
        if not latches:
            return None
        if len(latches) > 1:
            raise UpsetError(f"{self.path}: {name} has {len(latches)} latch groups")
        enable = latches[0].attributes.get("enable", "").strip()
        data = latches[0].attributes.get("data_in", "").strip()
        if not enable or not data or not enable.replace("!", "").isidentifier() or not data.isidentifier():
            raise UpsetError(f"{self.path}: {name}: a latch needs a plain enable and data_in, not {enable!r} and {data!r}")

        # A latch open while its enable is high closes on the falling edge
        return Storage(enable.lstrip("!"), data, enable.startswith("!"))

    # Hold of the data pin at the closing edge, in seconds, for data rising or falling at the given slews
    def hold(self, name, data_rises, data_slew, clock_slew):
        storage = self.storage(name)
        if storage is None:
            raise UpsetError(f"{self.path}: {name} has no latch group, so no hold")
        kind = "hold_rising" if storage.closing_rises else "hold_falling"
        try:
            pin = self.cell(name).child("pin", storage.data)
        except CharacteriseError as error:
            raise UpsetError(f"{self.path}: {error}") from None
        timings = [timing for timing in pin.children("timing")
                   if timing.attributes.get("timing_type") == kind
                   and timing.attributes.get("related_pin") == storage.enable]
        if len(timings) != 1:
            raise UpsetError(f"{self.path}: {name} pin {storage.data} has {len(timings)} {kind} tables "
                             f"against {storage.enable}, expected one")
        sense = "rise_constraint" if data_rises else "fall_constraint"
        groups = timings[0].children(sense)
        if len(groups) != 1:
            raise UpsetError(f"{self.path}: {name} {kind} has no single {sense}")
        try:
            first, second, rows = table(self.group, groups[0])
            order = self._variables(groups[0])
            slews = {"constrained_pin_transition": data_slew, "related_pin_transition": clock_slew}
            x, y = (slews[variable] / self.time_unit for variable in order)
            return lookup(first, second, rows, x, y) * self.time_unit
        except CharacteriseError as error:
            raise UpsetError(f"{self.path}: {name} {kind} {sense}: {error}") from None

    def _variables(self, group):
        for template in self.group.children("lu_table_template"):
            if template.args[:1] == group.args[:1]:
                order = [template.attributes.get("variable_1"), template.attributes.get("variable_2")]
                if sorted(order) != ["constrained_pin_transition", "related_pin_transition"]:
                    raise UpsetError(f"{self.path}: template {group.args[0]} has variables {order}")
                return order
        raise UpsetError(f"{self.path}: no template {' '.join(group.args)}")
