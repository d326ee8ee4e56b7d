# Build every view into build/
import argparse
import sys
from pathlib import Path

import klayout.db as db

from .cells import CELLS
from .lef import write_cell_lef, write_site_lef
from .rules import KitError, RuleError, Rules


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ucml.build")
    parser.add_argument("--out", default="build")
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args(argv)
    try:
        rules = Rules()
    except (KitError, RuleError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    out = Path(args.out)
    (out / "gds").mkdir(parents=True, exist_ok=True)
    (out / "lef").mkdir(parents=True, exist_ok=True)
    names = args.cells or sorted(CELLS)
    unknown = [name for name in names if name not in CELLS]
    if unknown:
        print(f"error: unknown cell {unknown[0]}", file=sys.stderr)
        return 2

    # One GDS a cell, then one batched GDS
    batch = db.Layout()
    batch.dbu = 0.001
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    for name in names:
        print(f"drawing {name}")
        canvas = CELLS[name](rules)
        canvas.layout.write(str(out / "gds" / f"{name}.gds"), options)
        CELLS[name](rules, batch)
        write_cell_lef(canvas, out / "lef" / f"{name}.lef")
    batch.write(str(out / "gds" / "ucml.gds"), options)
    write_site_lef(rules, out / "lef" / "ucml_site.lef")
    return 0


if __name__ == "__main__":
    sys.exit(main())
