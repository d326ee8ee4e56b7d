# Upset study: critical charges, spacing and layout variants into doc/upset.md
import json
import subprocess
import time
from itertools import combinations
from pathlib import Path

import klayout.db as db

from ..cells import CELLS
from ..characterise import read_config, spice
from ..rules import KitError, RuleError, Rules
from . import STATED_FC, charge_passes, format_charge, least_charge
from .errors import UpsetError
from .spacing import struck_spacing
from .strikes import DATA_TIMES, STRIKE_TIMES, Runner, bisect_all, calibrations, case_list, usable_cores
from .study import load
from .variants import build_variant, variant_name

COMMAND = "make upset-study"
VARIANTS = ("ring_x1", "ring_x2", "ring_x3", "noring_x1")


def parse_variant(name):
    try:
        ring, multiplier = name.split("_x")
        multiplier = int(multiplier)
    except ValueError:
        raise UpsetError(f"variant {name!r} is not ring_xN or noring_xN") from None
    if ring not in ("ring", "noring") or multiplier not in (1, 2, 3):
        raise UpsetError(f"variant {name!r} is not ring_xN or noring_xN with N of 1, 2 or 3")
    return ring == "ring", multiplier


def revision():
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                                check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                                 text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise UpsetError(f"git cannot name the commit of this run: {error}") from None
    return commit + (" with uncommitted changes" if changed else "")


# Critical charges of every case of one build

def critical(setup, netlists, folder, jobs, report):
    headers = {}
    for corner in setup.corners:
        path = Path(folder) / corner.name / "header.spice"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(spice.header(corner))
        headers[corner.name] = [path.resolve()] + [Path(netlist).resolve() for netlist in netlists]
    runner = Runner(Path(folder) / "runs", jobs, headers)
    found = calibrations(runner, setup.targets, setup.buffer, setup.corners, setup.libraries)
    cases = case_list(setup.targets, setup.corners)
    report(f"{len(cases)} cases at {len(setup.corners)} corners on {jobs} workers")
    results, _ = bisect_all(runner, setup.targets, setup.buffer, setup.corners, cases, found, report)
    report(f"{runner.runs} runs, {runner.cpu() / 60:.1f} core-minutes")
    holds = {f"{cell} {corner} stored {stored}": measured.hold for (cell, corner, stored), measured in found.items()}
    return results, holds, runner


def spacing_table(setup, gds_folder, rules):
    table = {}
    for target in setup.targets:
        path = Path(gds_folder) / f"{target.name}.gds"
        measured = struck_spacing(path, target.name, target.struck, rules)
        for first, second in combinations(target.struck, 2):
            table[f"{target.name} {first} {second}"] = measured[first, second]
    return table


# Show that leaving the ring out moves no n+ diffusion, by XOR of Activ outside pSD
def same_diffusion(cells, ring_rules, bare_rules):
    moved = []
    for name in cells:
        regions = []
        for rules in (ring_rules, bare_rules):
            canvas = CELLS[name](rules)
            layout, top = canvas.layout, canvas.cell
            active = db.Region(top.begin_shapes_rec(layout.layer(*rules.layer("Activ"))))
            implant = db.Region(top.begin_shapes_rec(layout.layer(*rules.layer("pSD"))))
            regions.append(active - implant)
        if not (regions[0] ^ regions[1]).is_empty():
            moved.append(name)
    return moved


def study(args):
    begin = time.time()
    commit = revision()
    jobs = args.jobs or usable_cores()
    report = lambda text: print(text, flush=True)
    variants = args.variant or list(VARIANTS)
    for name in variants:
        parse_variant(name)
    out = Path(args.out)

    # Read every input before the first run
    names = _library_cells(args.config)
    netlists = [Path(args.extracted) / f"{name}.spice" for name in names]
    setup = load(args.config, netlists, args.corner, args.cell)
    gds = Path(args.gds)
    for target in setup.targets:
        if not (gds / f"{target.name}.gds").is_file():
            raise UpsetError(f"{gds / f'{target.name}.gds'} does not exist (run make cells)")
    try:
        base_rules = Rules()
    except (KitError, RuleError) as error:
        raise UpsetError(str(error)) from None
    chosen = [target.name for target in setup.targets]

    # Drawn cells
    report(f"upset study of {', '.join(chosen)} on {jobs} workers")
    results, holds, runner = critical(setup, netlists, out / "drawn", jobs, report)
    spacing = spacing_table(setup, gds, base_rules)
    data = {"command": COMMAND, "revision": commit, "stated_fc": STATED_FC,
            "corners": [corner.name for corner in setup.corners],
            "targets": {target.name: {"kind": target.kind, "struck": target.struck,
                                      "storage": target.storage_nets()} for target in setup.targets},
            "holds_ps": {key: value * 1e12 for key, value in holds.items()},
            "cases": {_key(case): list(result) for case, result in results.items()},
            "spacing_um": {"drawn": spacing}, "variants": {}}
    cpu = runner.cpu()

    # Layout variants
    for name in variants:
        ring, multiplier = parse_variant(name)
        report(f"variant {name}")
        if ring and multiplier == 1:
            data["variants"][name] = {"same_as": "drawn"}
            continue
        try:
            variant = build_variant(ring, multiplier, names, out / "variants" / name, cores=jobs)
        except UpsetError as error:
            entry = {"not_extracted": str(error)}
            if not ring:
                moved = same_diffusion(chosen, Rules(multiplier=multiplier), Rules(ring=False, multiplier=multiplier))
                entry["n_diffusion_moved"] = moved
            data["variants"][name] = entry
            report(f"variant {name} not extracted")
            continue
        own = load(args.config, [variant.spice[cell] for cell in names], args.corner, args.cell)
        own_results, _, own_runner = critical(own, [variant.spice[cell] for cell in names],
                                              out / "runs" / name, jobs, report)
        cpu += own_runner.cpu()
        rules = Rules(ring=ring, multiplier=multiplier)
        data["variants"][name] = {"cases": {_key(case): list(result) for case, result in own_results.items()}}
        data["spacing_um"][name] = spacing_table(own, variant.gds[names[0]].parent, rules)

    data["seconds"] = time.time() - begin
    data["core_minutes"] = cpu / 60
    out.mkdir(parents=True, exist_ok=True)
    (out / "study.json").write_text(json.dumps(data, indent=1) + "\n")
    text = document(data)
    doc = Path(args.doc)
    temporary = doc.with_suffix(".md.new")
    temporary.write_text(text)
    temporary.replace(doc)
    report(f"wrote {doc} and {out / 'study.json'} in {data['seconds']:.0f} s, {data['core_minutes']:.1f} core-minutes")
    return 0


def _library_cells(config_path):
    return read_config(config_path).get("library", {}).get("cells", [])


def _key(case):
    state = ",".join(f"{pin}={value}" for pin, value in case.state)
    return "|".join((case.corner, case.cell, case.net, state, case.time, case.data))


def _unkey(key):
    corner, cell, net, state, at, data = key.split("|")
    return {"corner": corner, "cell": cell, "net": net, "state": state, "time": at, "data": data}


# Document

def least_by(cases, fields):
    """Least charge of the cases grouped by the given fields, with the case that gave it."""
    grouped = {}
    for key, result in cases.items():
        case = _unkey(key)
        group = tuple(case[field] for field in fields)
        best = grouped.get(group)
        chosen = least_charge([tuple(result)] + ([best[0]] if best else []))
        if best is None or chosen != best[0]:
            grouped[group] = (chosen, case)
    return grouped


def _cell(result, stated):
    text = format_charge(tuple(result))
    return text if charge_passes(tuple(result), stated) else f"**{text}**"


def document(data):
    stated = data["stated_fc"]
    corners = data["corners"]
    cases = data["cases"]
    nets = least_by(cases, ("cell", "net", "corner"))
    lines = [
        "# Upset study",
        "",
        f"Every net of the extracted cells that holds an n+ source or drain junction (VSS aside) is struck with a "
        f"double-exponential current (30 ps rise, 150 ps fall) drawn into VSS, and its critical charge is found by "
        f"bisection on a log scale from 1 to 1000 fC in 8 steps. Inputs are driven through ucml_buf_x1 at the legal "
        f"levels, and each output is loaded by one ucml_buf_x1. A storage cell is struck while it holds, 20 ps and "
        f"0.5 ns after its closing edge, with `D` turning to the opposite value at the hold of the committed Liberty "
        f"and again 0.5 ns after the edge. It is upset when, 3 ns after the strike, its stored differential is not "
        f"at least half the stated swing with the stored sign. Any other cell is upset when its differential output "
        f"falls below half the stated swing within 1 ns of the strike (10 ns for a strike on the bias cell, judged "
        f"on a ucml_buf_x1 that it biases). Charges in bold lie at or below the stated {stated:g} fC.",
        "",
        f"This page was written by `{data['command']}` on commit {data['revision']}. The runs are simulations of "
        f"the extracted netlists with the kit's models. They model no charge collection, funnelling or sharing in "
        f"the substrate, and no silicon or beam result is claimed.",
        "",
        "## Critical charge of each net",
        "",
        "The least charge over every input state, stored value, strike time and `D` timing.",
        "",
        "| cell | net | " + " | ".join(corners) + " |",
        "|---|---|" + "---|" * len(corners),
    ]
    for cell, entry in data["targets"].items():
        for net in entry["struck"]:
            cells = [_cell(nets[cell, net, corner][0], stated) for corner in corners]
            lines.append(f"| {cell} | {net} | " + " | ".join(cells) + " |")

    # Fraction and the nets below the stated charge
    lines += ["", f"## Nets at or below {stated:g} fC", ""]
    lines += ["| corner | struck nets | above the stated charge | storage nets at or below it |", "|---|---|---|---|"]
    below = {}
    for corner in corners:
        count, above, storage = 0, 0, 0
        for cell, entry in data["targets"].items():
            for net in entry["struck"]:
                count += 1
                result = nets[cell, net, corner][0]
                if charge_passes(tuple(result), stated):
                    above += 1
                else:
                    storage += net in entry["storage"]
                    below.setdefault(f"{cell} {net}", []).append(corner)
        lines.append(f"| {corner} | {count} | {above} ({100 * above / count:.0f}%) | {storage} |")
    lines.append("")
    if below:
        lines.append("These nets were upset at or below the stated charge:")
        lines.append("")
        for name, where in below.items():
            lines.append(f"- {name}, at {', '.join(where)}")
    else:
        lines.append("No net was upset at or below the stated charge.")

    # Storage nets by strike time and D timing
    storage_cells = [(cell, entry) for cell, entry in data["targets"].items() if entry["storage"]]
    for cell, entry in storage_cells:
        timed = least_by({key: value for key, value in cases.items() if _unkey(key)["cell"] == cell},
                         ("net", "corner", "time", "data"))
        lines += ["", f"## Storage nets of {cell}", "",
                  "The least charge over both stored values, for each strike time after the closing edge and each "
                  "`D` timing.", ""]
        columns = [(at, when) for at in STRIKE_TIMES for when in DATA_TIMES]
        names = {"t20p": "20 ps", "t500p": "0.5 ns", "hold": "D at the hold", "late": "D 0.5 ns late"}
        lines.append("| net | corner | " + " | ".join(f"{names[at]}, {names[when]}" for at, when in columns) + " |")
        lines.append("|---|---|" + "---|" * len(columns))
        for net in entry["storage"]:
            for corner in corners:
                cells = [_cell(timed[net, corner, at, when][0], stated) for at, when in columns]
                lines.append(f"| {net} | {corner} | " + " | ".join(cells) + " |")
        holds = [value for key, value in data["holds_ps"].items() if key.startswith(cell + " ")]
        if holds:
            lines += ["", f"The hold read from the Liberty at the bench's slews ranged from {min(holds):.1f} "
                          f"to {max(holds):.1f} ps."]

    lines += _variant_sections(data, stated)
    lines += ["", f"The study took {data['seconds']:.0f} s and {data['core_minutes']:.1f} core-minutes of ngspice.", ""]
    return "\n".join(lines)


def _variant_sections(data, stated):
    names = ["drawn"] + [name for name in data["variants"] if name != "ring_x1"]
    labels = {"drawn": "ring, x1 (drawn)"}
    for name in data["variants"]:
        ring, multiplier = parse_variant(name)
        labels.setdefault(name, f"{'ring' if ring else 'no ring'}, x{multiplier}")
    lines = ["", "## Spacing and layout variants", "",
             "The least distance between the n+ diffusions of each pair of struck nets, measured on the GDS with "
             "KLayout's layout-to-netlist, for the drawn cells and for variants drawn into `build/` with the "
             "ptap1 rings left out or the hardened pair spacing multiplied. Variants are never committed.", ""]
    measured = [name for name in names if name in data["spacing_um"]]
    lines.append("| cell | nets | " + " | ".join(f"{labels[name]} (um)" for name in measured) + " |")
    lines.append("|---|---|" + "---|" * len(measured))
    for pair in data["spacing_um"]["drawn"]:
        cell, first, second = pair.split()
        values = [f"{data['spacing_um'][name][pair]:.3f}" for name in measured]
        lines.append(f"| {cell} | {first}, {second} | " + " | ".join(values) + " |")

    # Least charge of each net over corners, for each variant that was simulated
    simulated = ["drawn"] + [name for name, entry in data["variants"].items() if "cases" in entry]
    sources = {"drawn": data["cases"], **{name: data["variants"][name]["cases"] for name in simulated[1:]}}
    least = {name: least_by(sources[name], ("cell", "net")) for name in simulated}
    lines += ["", "The least critical charge of each net over every corner, state and time:", ""]
    lines.append("| cell | net | " + " | ".join(labels[name] for name in simulated) + " |")
    lines.append("|---|---|" + "---|" * len(simulated))
    for cell, entry in data["targets"].items():
        for net in entry["struck"]:
            cells = [_cell(least[name][cell, net][0], stated) for name in simulated]
            lines.append(f"| {cell} | {net} | " + " | ".join(cells) + " |")

    lines += ["", "The simulations have no substrate model, so a variant moves a critical charge only through the "
                  "extracted capacitance and wiring of its nets. What a wider spacing or a ring buys against charge "
                  "shared between neighbouring junctions shows in the spacing table alone."]
    for name, entry in data["variants"].items():
        if "not_extracted" not in entry:
            continue
        lines += ["", f"The variant {labels[name]} could not be simulated, because `signoff extract` refused it:", "",
                  "```", entry["not_extracted"].strip(), "```"]
        if "n_diffusion_moved" in entry:
            moved = entry["n_diffusion_moved"]
            lines.append("")
            lines.append("Its n+ diffusion (Activ outside pSD) is the same as with the rings drawn in every cell, by "
                         "XOR, so its spacing equals that of the drawn cells." if not moved else
                         f"Its n+ diffusion differs from the drawn cells in {', '.join(moved)}.")
    return lines
