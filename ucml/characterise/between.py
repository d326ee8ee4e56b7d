# Table accuracy between index points
import argparse
import math
import sys
import time
from pathlib import Path

from . import CONFIG, CharacteriseError, choose, read_config, usable_cores
from .arcs import CONSTRAINT_SLEWS, KINDS, LOADS, SLEWS, Plain, Task, worst
from .hardened import fill
from .libread import lookup, read, table

TOLERANCE = 0.05
FLOOR = 2e-12
DELAYS = {"cell_rise": ("delay", True), "cell_fall": ("delay", False),
          "rise_transition": ("slew", True), "fall_transition": ("slew", False)}


def middles(points):
    return tuple(math.sqrt(low * high) for low, high in zip(points, points[1:]))


# Move every task of a cell to the middles of its index intervals
def shifted(kind, cell, corner):
    found = []
    for task in kind.tasks(cell, corner):
        if task.kind == "arc":
            pin, state, _ = task.args
            found.append(Task(task.cell, task.corner, "arc", (pin, state, middles(SLEWS)), middles(LOADS)))
        elif task.kind in ("clock", "data"):
            found.append(Task(task.cell, task.corner, task.kind, (middles(SLEWS),), middles(LOADS)))
        elif task.kind in ("setup", "hold"):
            slews = middles(CONSTRAINT_SLEWS[task.kind])
            found.append(Task(task.cell, task.corner, task.kind, (slews, slews)))
            if task.kind == "hold":
                found += [Task(task.cell, task.corner, "hardened", (slews, clock)) for clock in slews]
        elif task.kind == "pulse":
            found.append(Task(task.cell, task.corner, "pulse", (middles(CONSTRAINT_SLEWS["pulse"]),)))
    return found


def _timing(cell_group, pin, related, kinds):
    for timing in cell_group.child("pin", pin).children("timing"):
        if timing.attributes.get("related_pin") == related and timing.attributes.get("timing_type") in kinds:
            return timing
    raise CharacteriseError(f"{cell_group.args[0]}: no timing of {pin} from {related}")


# Compare each simulated point with the table's lookup there
def compare(library, cell, results):
    rows = []
    kind = KINDS[cell.name]
    cell_group = library.child("cell", cell.name)
    delays = {}
    for task, result in results.items():
        if task.kind in ("arc", "clock", "data"):
            related = task.args[0] if task.kind == "arc" else {"clock": kind.enable, "data": kind.data}[task.kind]
            for item in result["responses"]:
                key = (related, task.kind, item["pin"], item["rising"], item["slew_in"], item["load"])
                delays.setdefault(key, []).append(item)
    for (related, task_kind, pin, rising, slew, load), items in sorted(delays.items()):
        kinds = ("rising_edge",) if task_kind == "clock" else ("combinational",)
        timing = _timing(cell_group, pin, related, kinds)
        for name, (key, sense) in DELAYS.items():
            if sense != rising:
                continue
            value = lookup(*table(library, timing.one(name)), slew * 1e9, load * 1e12) * 1e-9
            rows.append((f"{related}-{pin} {name}", slew, load, value, worst(items, key)[key]))
    # The hold table states the hardened hold, raised to the functional one as the characteriser does
    functional = {key: value for task, result in results.items() if task.kind == "hold"
                  for key, value in result["values"].items()}
    measured = {key: value for task, result in results.items() if task.kind == "hardened"
                for key, value in result["values"].items()}
    if measured:
        data_slews = sorted({data_slew for _, data_slew, _ in measured})
        clock_slews = sorted({clock_slew for _, _, clock_slew in measured})
        results = {task: result for task, result in results.items() if task.kind != "hold"}
        results[Task(cell.name, "", "hold", ())] = {"values": fill(functional, measured, data_slews, clock_slews)}
    constraints = {"setup": "setup_falling", "hold": "hold_falling", "pulse": "min_pulse_width"}
    for task, result in results.items():
        if task.kind not in constraints:
            continue
        timing_type = constraints[task.kind]
        pin = kind.enable if task.kind == "pulse" else kind.data
        timing = _timing(cell_group, pin, kind.enable, (timing_type,))
        if task.kind == "pulse":
            grid = table(library, timing.one("rise_constraint"))
            for (value, slew), simulated in result["values"].items():
                expected = lookup(*grid, slew * 1e9) * 1e-9
                rows.append((f"{kind.enable} pulse width ({kind.data}={value})", slew, 0.0, expected, simulated))
        else:
            for (value, data_slew, clock_slew), simulated in result["values"].items():
                name = "rise_constraint" if value else "fall_constraint"
                expected = lookup(*table(library, timing.one(name)), data_slew * 1e9, clock_slew * 1e9) * 1e-9
                rows.append((f"{kind.data} {task.kind} {name}", data_slew, clock_slew, expected, simulated))
    return rows


def excess(expected, simulated):
    return abs(expected - simulated) / max(TOLERANCE * abs(simulated), FLOOR)


def verdict(expected, simulated):
    error = expected - simulated
    return abs(error) <= max(TOLERANCE * abs(simulated), FLOOR), error


def main(argv=None):
    from .pool import run_tasks

    parser = argparse.ArgumentParser(prog="python -m ucml.characterise.between")
    parser.add_argument("--config", default=str(CONFIG))
    parser.add_argument("--lib", default="build/lib")
    parser.add_argument("--runs", default="build/between")
    parser.add_argument("--corner", action="append", default=[])
    parser.add_argument("--cell", action="append", default=[])
    parser.add_argument("--jobs", type=int, default=usable_cores())
    args = parser.parse_args(argv)
    try:
        timed = {name: kind for name, kind in KINDS.items() if not isinstance(kind, Plain)}
        locked, cells, chosen_corners, chosen_cells = choose(read_config(args.config), args.corner, args.cell, timed)
        libraries = {corner: read(Path(args.lib) / f"ucml_{corner}.lib") for corner in chosen_corners}
        entries = [(task, cells[name], locked[corner], KINDS[name]) for corner in chosen_corners
                   for name in chosen_cells for task in shifted(KINDS[name], cells[name], locked[corner])]
        print(f"simulating {len(entries)} tasks between the index points", flush=True)
        begin = time.time()
        results, spent = run_tasks(entries, args.jobs, args.runs)
        misses = 0
        print("| corner | cell | table | points | worst error | at slew, load or clock slew | within 5% or 2 ps |")
        print("|---|---|---|---|---|---|---|")
        for corner in chosen_corners:
            library = libraries[corner]
            for name in chosen_cells:
                own = {task: result for task, result in results.items() if task.corner == corner and task.cell == name}
                rows = compare(library, cells[name], own)
                for label in dict.fromkeys(row[0] for row in rows):
                    mine = [row for row in rows if row[0] == label]
                    judged = [(verdict(row[3], row[4]), row) for row in mine]
                    (ok, error), row = max(judged, key=lambda item: excess(*item[1][3:5]))
                    bad = sum(1 for (passed, _), _ in judged if not passed)
                    misses += bad
                    share = 100 * error / row[4] if row[4] else float("inf")
                    where = f"{row[1] * 1e12:.1f} ps, {row[2] * 1e15:.1f} fF" if "constraint" not in label and "pulse" not in label \
                        else f"{row[1] * 1e12:.1f} ps, {row[2] * 1e12:.1f} ps"
                    print(f"| {corner} | {name} | {label} | {len(mine)} | {error * 1e12:+.2f} ps ({share:+.1f}%) | {where} | "
                          f"{'yes' if not bad else f'no, {bad} points'} |")
        for corner, figures in spent.items():
            print(f"{corner}: {figures['runs']} ngspice runs, {figures['seconds'] / 60:.1f} core-minutes")
        print(f"took {time.time() - begin:.0f} s; {misses} points outside 5% or 2 ps")
        return 1 if misses else 0
    except CharacteriseError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
