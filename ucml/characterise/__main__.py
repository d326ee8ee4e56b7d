# Characterise the logic cells into one Liberty file a corner
import argparse
import sys
import time
from pathlib import Path

from . import CONFIG, CharacteriseError, choose, lef_area, read_config, usable_cores
from .arcs import KINDS
from .bench import EXTRACTED, netlists
from .liberty import write
from .model import build
from .pool import run_tasks

COMMAND = "make lib (python -m ucml.characterise)"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ucml.characterise")
    parser.add_argument("--config", default=str(CONFIG))
    parser.add_argument("--out", default="build/lib")
    parser.add_argument("--runs", default="build/characterise")
    parser.add_argument("--extracted", default=str(EXTRACTED))
    parser.add_argument("--lef", default="build/lef")
    parser.add_argument("--corner", action="append", default=[])
    parser.add_argument("--cell", action="append", default=[])
    parser.add_argument("--jobs", type=int, default=usable_cores())
    args = parser.parse_args(argv)
    try:
        return characterise(args)
    except CharacteriseError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2


def characterise(args):
    locked, cells, chosen_corners, chosen_cells = choose(read_config(args.config), args.corner, args.cell, KINDS)
    areas = {name: lef_area(name, args.lef) for name in chosen_cells}
    for name in chosen_cells:
        netlists(cells[name], args.extracted)

    # Run every corner's tasks in one pool
    entries = [(task, cells[name], locked[corner], KINDS[name]) for corner in chosen_corners
               for name in chosen_cells for task in KINDS[name].tasks(cells[name], locked[corner])]
    print(f"characterising {len(chosen_cells)} cells at {len(chosen_corners)} corners: "
          f"{len(entries)} tasks on {args.jobs} workers", flush=True)
    begin = time.time()
    results, spent = run_tasks(entries, args.jobs, args.runs)

    # Write one library a corner
    out = Path(args.out)
    for corner in chosen_corners:
        models = []
        for name in chosen_cells:
            own = {task: result for task, result in results.items() if task.corner == corner and task.cell == name}
            models.append(build(cells[name], locked[corner], KINDS[name], areas[name], own))
        path = out / f"ucml_{corner}.lib"
        write(path, f"ucml_{corner}", locked[corner], models, COMMAND)
        figures = spent[corner]
        print(f"wrote {path}: {figures['runs']} ngspice runs, {figures['seconds'] / 60:.1f} core-minutes, "
              f"done {figures['finished']:.0f} s after the start")
    print(f"characterisation took {time.time() - begin:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
