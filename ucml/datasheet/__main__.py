# Write the datasheet and its delay plot
import argparse
import os
import sys
from pathlib import Path

from ..characterise import CONFIG, CharacteriseError, corners, lef_area, logic_cells, read_config
from ..characterise.verilog import fanout_point
from . import DatasheetError, tables
from .layout import CELLS, PLOT, PLOT_LOADS, PLOT_SLEW, row_names
from .liberty import area, kit_path, library
from .plot import curve, svg
from .sheet import Sheet

SHEET = "datasheet.md"
PLOT_FILE = "delay_load.svg"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ucml.datasheet")
    parser.add_argument("--config", default=str(CONFIG))
    parser.add_argument("--lib", default="build/lib")
    parser.add_argument("--spec", default="build/signoff/ucml/spec")
    parser.add_argument("--lef", default="lef")
    parser.add_argument("--pdk", default=os.environ.get("PDK_ROOT", "/opt/pdk"))
    parser.add_argument("--out", default="build/doc")
    args = parser.parse_args(argv)
    try:
        return make(args)
    except (DatasheetError, CharacteriseError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2


def make(args):
    config = read_config(args.config)
    locked = list(corners(config).values())
    logic = logic_cells(config)
    listed = config.get("library", {}).get("cells", [])
    known = [cell.name for cell in CELLS]
    if unknown := [name for name in listed if name not in known]:
        raise DatasheetError(f"the datasheet has no line for the library's cells {', '.join(unknown)}")
    if absent := [cell.name for cell in CELLS if cell.swing and cell.name not in logic]:
        raise DatasheetError(f"{', '.join(absent)} is no logic cell of the signoff configuration")

    # Read the spec tables, warning of every row that was not measured
    rows = tables.load(config, args.spec, row_names(), [corner.name for corner in locked])
    print(f"read {len(rows)} rows from {args.spec}")
    for row in rows.values():
        if not row.measured:
            print(f"warning: row {row.name} holds no value in {args.spec} ({row.status}), so the datasheet writes it as not measured")

    # Read the libraries and areas
    libraries = {corner.name: library(Path(args.lib) / f"ucml_{corner.name}.lib") for corner in locked}
    for corner, found in libraries.items():
        if found.args[:1] != [f"ucml_{corner}"]:
            raise DatasheetError(f"{Path(args.lib) / f'ucml_{corner}.lib'} holds library {' '.join(found.args)}, not ucml_{corner}")
    typical = next((corner.name for corner in locked if corner.process == "tt"), None)
    if typical is None:
        raise DatasheetError("no typical corner among the locked corners")
    kit_file = kit_path(args.pdk, config.get("kit", ""), typical)
    kit = library(kit_file)
    areas = {cell.name: area(libraries[typical], cell.name) if cell.name in logic else lef_area(cell.name, args.lef)
             for cell in CELLS}
    kit_areas = {cell.kit: area(kit, cell.kit) for cell in CELLS if cell.kit}
    points = {corner.name: fanout_point(libraries[corner.name]) for corner in locked}

    # Compose both files before writing either
    text = Sheet(config, locked, rows, libraries, areas, kit_areas).text(logic, points)
    sources = {PLOT[0][0]: libraries[typical], PLOT[1][0]: kit}
    curves = [(f"{name} {related} to {outputs[0]}", curve(sources[name], name, related, outputs, PLOT_SLEW, PLOT_LOADS))
              for name, related, outputs in PLOT]
    drawing = svg(curves, PLOT_LOADS, PLOT_SLEW, typical, [f"ucml_{typical}.lib", kit_file.name])
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    (out / SHEET).write_text(text)
    print(f"wrote {out / SHEET}")
    (out / PLOT_FILE).write_text(drawing)
    print(f"wrote {out / PLOT_FILE}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
