# Project checks of every built cell
import argparse
import sys
from pathlib import Path

from ..cells import CELLS
from ..rules import KitError, RuleError, Rules
from . import CheckError, Item, rings, spacing, template


def run(rules, gds_dir, lef_dir, names):
    checks = {
        "rings": lambda path: rings.check(path, rules),
        "spacing": lambda path: spacing.check(path, rules),
        "template": lambda path: template.check(path, rules, lef_dir),
    }
    items = []
    for name in names:
        path = Path(gds_dir) / f"{name}.gds"
        for check, function in checks.items():
            try:
                found = function(path)
            except CheckError as error:
                found = [Item(check, name, "input", False, str(error))]
            if not found:
                print(f"N/A {check} {name}: nothing of this kind in the layout", flush=True)
            for item in found:
                print(item.line(), flush=True)
            items += found
    return items


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ucml.checks")
    parser.add_argument("--gds", default="build/gds", help="folder of the built CELL.gds")
    parser.add_argument("--lef", default="lef", help="folder of the committed LEF")
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args(argv)
    names = args.cells or sorted(CELLS)
    unknown = [name for name in names if name not in CELLS]
    if unknown:
        print(f"error: unknown cell {unknown[0]}", file=sys.stderr)
        return 2
    try:
        rules = Rules()
    except (KitError, RuleError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    items = run(rules, args.gds, args.lef, names)
    failed = [item for item in items if not item.ok]
    print(f"project checks: {len(items) - len(failed)} of {len(items)} items passed on {len(names)} cells")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
