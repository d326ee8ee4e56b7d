# Project checks on the built GDS
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from ..rules import KitError, RuleError, Rules


class CheckError(Exception):
    """An input that a check cannot read; the check fails."""


@dataclass
class Item:
    check: str
    cell: str
    name: str
    ok: bool
    text: str
    value_um: float | None = None

    def line(self):
        verdict = "PASS" if self.ok else "FAIL"
        return f"{verdict} {self.check} {self.cell} {self.name}: {self.text}"


# Read one GDS and return its layout and its single top cell
def load(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such GDS")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path}: unreadable GDS ({str(error).splitlines()[0]})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CheckError(f"{path}: {len(tops)} top cells, expected one")
    return layout, tops[0]


# Judge every GDS named on a command line, so that one bad file does not hide the rest
def command(name, judge, paths):
    try:
        rules = Rules()
    except (KitError, RuleError) as error:
        print(f"ERROR {name}: {error}")
        return 2
    status = 0
    for path in paths:
        try:
            items = judge(path, rules)
        except (CheckError, KitError, RuleError) as error:
            print(f"ERROR {name}: {error}")
            status = 2
            continue
        for item in items:
            print(item.line())
        if not items:
            print(f"N/A {name} {path}: nothing of this kind in the layout")
        if status == 0 and not all(item.ok for item in items):
            status = 1
    return status
