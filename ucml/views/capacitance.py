# Input capacitance check of the Liberty
import argparse
import itertools
import math
import re
import resource
import shutil
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from ..characterise import (CONFIG, SUPPLIES, CharacteriseError, corners, libread, logic_cells, plain_cells, read_config,
                            spice, usable_cores)
from ..characterise.bench import EXTRACTED, netlists

RUNS = Path("build/capacitance")
ATTRIBUTES = ("capacitance", "rise_capacitance", "fall_capacitance")
UNITS = {"pf": 1e-12, "ff": 1e-15}
FF = 1e-15

# Allowed ratio of the Liberty to the simulation, 1 - TOLERANCE to 1 + TOLERANCE.
# The characteriser ends the charge of an edge a few hundred ps after it and comes out up to 5% under the
# settled charge taken here (ucml_latch D_N at slow_1p08V_125C). 10% covers that and still fails a factor of 2.
TOLERANCE = 0.10

# Logic runs
SLEW = 30e-12
LOAD = 30e-15
RAMP = SLEW / 0.6
EDGE = 200e-12
# Integrate 1 ns from each edge, by which time the outputs have settled at 30 fF. The bias filter keeps
# recovering for several ns more, which adds up to 3% to S of ucml_mux2 if the window is stretched.
SETTLE = 1e-9
# Let the bias recover after a D step while the latch holds, so that the clock edge starts from rest
DWELL = 2e-9
# Run past the last window, because ngspice finds no value at the very end of a transient
TAIL = 20e-12
LOGIC_OPTIONS = ".option noinit method=gear reltol=1e-4 abstol=1e-12 chgtol=1e-18"

# Inputs of cells without logic, held at the operating point of their Liberty figure
HELD = {("ucml_bias", "IREF"): ("current", 50e-6), ("ucml_tap", "VBN"): ("voltage", 0.5)}
# Ramp 10 mV up and down through the held voltage, slowly against the bias filter (a few ns), so that the
# pin current at the middle of each ramp is the conductance's share plus C dv/dt, and their difference 2 C dv/dt
STEP = 10e-3
SWEEP = 100e-9
REST = 100e-9
LEAD = 20e-9
# Start the bias loop near its operating point, because with an ideal reference it has no other DC path
BIAS_GUESS = 0.5
# Keep the tolerances far under the 12 pA that ucml_tap draws on the ramp
STATIC_OPTIONS = ".option noinit method=gear reltol=1e-6 abstol=1e-18 chgtol=1e-22"

# Time points that one transient may take before the run counts as failed
POINT_LIMIT = 20000

MEASURE = re.compile(r"^\s*(m\d+)\s*=\s*(\S+)(?:\s+from=\s*\S+\s+to=\s*\S+)?\s*$")


class CapacitanceError(Exception):
    """An input that the check cannot read or a run that gives no figure."""


# Liberty

@dataclass
class LibraryCell:
    name: str
    inputs: dict = field(default_factory=dict)
    functions: dict = field(default_factory=dict)
    latch: dict = None


@dataclass
class Library:
    path: Path
    name: str
    corner: object
    cells: dict


def _number(text, what):
    if text is None:
        raise CapacitanceError(f"{what}: missing")
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise CapacitanceError(f"{what}: garbled number {text!r}") from None
    if not math.isfinite(value):
        raise CapacitanceError(f"{what}: {value}")
    return value


def read_library(path, locked):
    path = Path(path)
    try:
        group = libread.read(path)
    except CharacteriseError as error:
        raise CapacitanceError(str(error)) from None
    name = group.args[0] if len(group.args) == 1 else " ".join(group.args)
    corner = locked.get(name.removeprefix("ucml_")) if name.startswith("ucml_") else None
    if corner is None:
        raise CapacitanceError(f"{path}: library {name} is not ucml_CORNER for a locked corner ({', '.join(locked)})")

    # Check the conditions and the unit against the corner
    voltage = _number(group.attributes.get("nom_voltage"), f"{path}: nom_voltage")
    temperature = _number(group.attributes.get("nom_temperature"), f"{path}: nom_temperature")
    if abs(voltage - corner.vdd) > 1e-6 or abs(temperature - corner.temp) > 1e-6:
        raise CapacitanceError(f"{path}: {voltage:g} V, {temperature:g} C is not corner {corner.name} "
                               f"({corner.vdd:g} V, {corner.temp:g} C)")
    unit = group.attributes.get("capacitive_load_unit")
    if not isinstance(unit, list) or len(unit) != 2 or unit[1].lower() not in UNITS:
        raise CapacitanceError(f"{path}: capacitive_load_unit {unit} is not a number of pf or ff")
    scale = _number(unit[0], f"{path}: capacitive_load_unit") * UNITS[unit[1].lower()]

    # Gather every input pin with its capacitances, and the functions of the outputs
    cells = {}
    for entry in group.children("cell"):
        if len(entry.args) != 1:
            raise CapacitanceError(f"{path}: cell group ({', '.join(entry.args)}) does not name one cell")
        cell = LibraryCell(entry.args[0])
        grouped = [group.kind for group in entry.groups if group.kind in ("bus", "bundle", "pg_pin")]
        if any(kind != "pg_pin" for kind in grouped):
            raise CapacitanceError(f"{path}: {cell.name} has a {grouped[0]} group, which the check does not read")
        seen = set()
        for pin in entry.children("pin"):
            where = f"{path}: {cell.name} pin {' '.join(pin.args)}"
            if len(pin.args) != 1:
                raise CapacitanceError(f"{where}: a pin group must name one pin")
            direction = pin.attributes.get("direction")
            if pin.args[0] in seen:
                raise CapacitanceError(f"{where}: pin given twice")
            seen.add(pin.args[0])
            if direction == "input":
                cell.inputs[pin.args[0]] = {key: _number(pin.attributes[key], f"{where} {key}") * scale
                                            for key in ATTRIBUTES if key in pin.attributes}
            elif direction == "output":
                if "function" in pin.attributes:
                    cell.functions[pin.args[0]] = pin.attributes["function"]
            else:
                raise CapacitanceError(f"{where}: direction {direction} is neither input nor output")
        latches = entry.children("latch")
        if len(latches) > 1:
            raise CapacitanceError(f"{path}: {cell.name} has {len(latches)} latch groups")
        if latches:
            cell.latch = {"state": latches[0].args[:1], **latches[0].attributes}
        if cell.name in cells:
            raise CapacitanceError(f"{path}: cell {cell.name} given twice")
        cells[cell.name] = cell
    if not cells:
        raise CapacitanceError(f"{path}: no cell")
    return Library(path, name, corner, cells)


# Functions of the outputs, as the Liberty writes them

TOKEN = re.compile(r"\s*([A-Za-z_]\w*|[01]|[!&|^()'*+])")


def parse_function(text, names):
    tokens = []
    position = 0
    text = text.strip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise CapacitanceError(f"function {text!r}: cannot read {text[position:]!r}")
        tokens.append(match.group(1))
        position = match.end()
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        if position >= len(tokens):
            raise CapacitanceError(f"function {text!r}: ends early")
        position += 1
        return tokens[position - 1]

    def either():
        node = both()
        while peek() in ("|", "+"):
            take()
            node = ("or", node, both())
        return node

    def both():
        node = differ()
        while peek() in ("&", "*"):
            take()
            node = ("and", node, differ())
        return node

    def differ():
        node = invert()
        while peek() == "^":
            take()
            node = ("xor", node, invert())
        return node

    def invert():
        if peek() == "!":
            take()
            return ("not", invert())
        node = atom()
        while peek() == "'":
            take()
            node = ("not", node)
        return node

    def atom():
        token = take()
        if token == "(":
            node = either()
            if take() != ")":
                raise CapacitanceError(f"function {text!r}: unclosed (")
            return node
        if token in ("0", "1"):
            return ("constant", int(token))
        if token in names:
            return ("pin", token)
        raise CapacitanceError(f"function {text!r}: {token!r} is not an input of the cell")

    tree = either()
    if position != len(tokens):
        raise CapacitanceError(f"function {text!r}: {tokens[position]!r} left over")
    return tree


def evaluate(tree, state):
    kind = tree[0]
    if kind == "constant":
        return tree[1]
    if kind == "pin":
        return state[tree[1]]
    if kind == "not":
        return 1 - evaluate(tree[1], state)
    first, second = evaluate(tree[1], state), evaluate(tree[2], state)
    return {"and": first & second, "or": first | second, "xor": first ^ second}[kind]


# Side states of the other inputs in which a pin moves at least one output
def side_states(inputs, functions, pin):
    others = [name for name in inputs if name != pin]
    found = []
    for values in itertools.product((0, 1), repeat=len(others)):
        state = dict(zip(others, values))
        if any(evaluate(tree, {**state, pin: 0}) != evaluate(tree, {**state, pin: 1}) for tree in functions.values()):
            found.append(state)
    return found


# Runs of the logic cells

@dataclass
class Window:
    pin: str
    rising: bool
    start: float
    end: float


@dataclass
class Run:
    drives: dict
    stop: float
    windows: list
    expect: list


# Plan a rising and a falling edge of each input in every side state that lets it move an output
def combinational_runs(cell, functions):
    runs = []
    for pin in cell.inputs:
        states = side_states(cell.inputs, functions, pin)
        if not states:
            raise CapacitanceError(f"{cell.name}: {pin} moves no output in any state")
        for state in states:
            for initial in (0, 1):
                drives = {name: (value, []) for name, value in state.items()}
                drives[pin] = (initial, [EDGE])
                before = {name: evaluate(tree, {**state, pin: initial}) for name, tree in functions.items()}
                after = {name: evaluate(tree, {**state, pin: 1 - initial}) for name, tree in functions.items()}
                end = EDGE + SETTLE
                window = Window(pin, initial == 0, EDGE, end)
                runs.append(Run(drives, end + TAIL, [window], [(EDGE, before), (end, after)]))
    return runs


# Plan D edges while the latch is transparent, and CLK opening onto a new D and closing again
def latch_runs(cell, enable, data):
    output = cell.outputs[0]
    runs = []

    # Move D both ways while the latch is transparent
    for initial in (0, 1):
        end = EDGE + SETTLE
        drives = {enable: (1, []), data: (initial, [EDGE])}
        runs.append(Run(drives, end + TAIL, [Window(data, initial == 0, EDGE, end)],
                        [(EDGE, {output: initial}), (end, {output: 1 - initial})]))

    # Store 1, close, take D to 0 while holding, open and close again
    close = EDGE
    move = close + SETTLE
    opening = move + DWELL
    closing = opening + SETTLE
    end = closing + SETTLE
    drives = {enable: (1, [close, opening, closing]), data: (1, [move])}
    windows = [Window(enable, True, opening, closing), Window(enable, False, closing, end)]
    expect = [(close, {output: 1}), (opening, {output: 1}), (closing, {output: 0}), (end, {output: 0})]
    runs.append(Run(drives, end + TAIL, windows, expect))
    return runs


# Write the points of one input, each edge a straight ramp
def _pwl(levels, initial, edges, stop, inverted=False):
    value = initial ^ inverted
    points = [(0.0, levels[value])]
    for start in edges:
        points.append((start, levels[value]))
        value ^= 1
        points.append((start + RAMP, levels[value]))
    points.append((stop, levels[value]))
    return " ".join(f"{moment:.6e} {level:.6f}" for moment, level in points)


class Measures:
    """Names the .meas results of a deck in order and reads them back from the log."""

    def __init__(self):
        self.meanings = []

    def add(self, meaning):
        self.meanings.append(meaning)
        return f"m{len(self.meanings) - 1}"

    def read(self, log):
        found = {}
        for line in log.splitlines():
            match = MEASURE.match(line)
            if match:
                if match.group(1) in found:
                    raise CapacitanceError(f"measure {match.group(1)} printed twice")
                found[match.group(1)] = match.group(2)
        values = {}
        for index, meaning in enumerate(self.meanings):
            name = f"m{index}"
            if name not in found:
                raise CapacitanceError(f"measure {name} ({' '.join(map(str, meaning))}) is missing from the log")
            values[meaning] = _number(found[name], f"measure {name}")
        return values


# Write one deck for all runs of a logic cell, each run altering the sources and starting from rest
def logic_deck(cell, corner, paths, runs):
    levels = (corner.low, corner.high)
    lines = [f"* {cell.name} input capacitance at {corner.name}", spice.header(corner)]
    lines += [f".include {path}" for path in paths]
    lines += [f"vdd VDD 0 {corner.vdd:g}", "vss VSS 0 0", cell.fixture]
    first = runs[0]
    for pin in cell.inputs:
        initial, edges = first.drives[pin]
        lines.append(f"vp{pin.lower()} {pin} 0 pwl({_pwl(levels, initial, edges, first.stop)})")
        lines.append(f"vn{pin.lower()} {cell.complement[pin]} 0 pwl({_pwl(levels, initial, edges, first.stop, True)})")
    lines.append(f"xdut {' '.join(cell.ports)} {cell.name}")
    outputs = [name for true in cell.outputs for name in (true, cell.complement[true])]
    lines += [f"cl{name.lower()} {name} 0 {LOAD:g}" for name in outputs]
    lines += [LOGIC_OPTIONS, ".control", f"stop after {POINT_LIMIT}"]

    measures = Measures()
    for number, run in enumerate(runs):
        if number:
            for pin in cell.inputs:
                initial, edges = run.drives[pin]
                lines.append(f"alter @vp{pin.lower()}[pwl] = [ {_pwl(levels, initial, edges, run.stop)} ]")
                lines.append(f"alter @vn{pin.lower()}[pwl] = [ {_pwl(levels, initial, edges, run.stop, True)} ]")
        lines.append(f"tran 2p {run.stop:.6e} 0 5p")
        for window in run.windows:
            for side, source in (("true", "vp"), ("complement", "vn")):
                name = measures.add((number, "charge", window.pin, window.start, side))
                lines.append(f"meas tran {name} integ i({source}{window.pin.lower()}) "
                             f"from={window.start:.6e} to={window.end:.6e}")
        for moment, _ in run.expect:
            for true in cell.outputs:
                for name in (true, cell.complement[true]):
                    label = measures.add((number, "level", name, moment))
                    lines.append(f"meas tran {label} find v({name}) at={moment:.6e}")
        lines.append("destroy all")
    lines += [".endc", ".end", ""]
    return "\n".join(lines), measures


# Read the charge of every window as capacitance, after checking that each output went where the function says
def logic_results(cell, corner, runs, values):
    window = corner.high - corner.low
    found = {}
    for number, run in enumerate(runs):
        for moment, wanted in run.expect:
            for true, value in wanted.items():
                complement = cell.complement[true]
                difference = values[(number, "level", true, moment)] - values[(number, "level", complement, moment)]
                if difference * (1 if value else -1) < 0.5 * window:
                    raise CapacitanceError(f"{cell.name} run {number}: {true} is {difference * 1e3:+.0f} mV "
                                           f"over {complement} at {moment * 1e12:.0f} ps, not {value}")
        for item in run.windows:
            for side, pin, rising in (("true", item.pin, item.rising),
                                      ("complement", cell.complement[item.pin], not item.rising)):
                charge = -values[(number, "charge", item.pin, item.start, side)]
                capacitance = charge / (window if rising else -window)
                edge = "rise" if rising else "fall"
                found.setdefault(pin, {}).setdefault(edge, []).append(capacitance)
    return {pin: {edge: max(values) for edge, values in edges.items()} for pin, edges in found.items()}


# Runs of the inputs of cells without logic

# Write one deck that ramps every input of a cell without logic, each on its own copy of the cell
def static_deck(cell, corner, paths, pins):
    holds = {pin: HELD[(cell.name, pin)] for pin in pins}
    lines = [f"* {cell.name} input capacitance at {corner.name}", spice.header(corner)]
    lines += [f".include {path}" for path in paths]
    lines += [f"vdd VDD 0 {corner.vdd:g}", "vss VSS 0 0"]
    rise_middle = LEAD + SWEEP / 2
    fall_start = LEAD + SWEEP + REST
    fall_middle = fall_start + SWEEP / 2
    stop = fall_start + SWEEP + LEAD
    lines.append(f"vramp RAMP 0 pwl(0 {-STEP / 2:g} {LEAD:.6e} {-STEP / 2:g} {LEAD + SWEEP:.6e} {STEP / 2:g} "
                 f"{fall_start:.6e} {STEP / 2:g} {fall_start + SWEEP:.6e} {-STEP / 2:g} {stop:.6e} {-STEP / 2:g})")

    def copy(label, moving=None):
        nodes = {port: port if port in ("VDD", "VSS") else f"{label}_{port}" for port in cell.ports}
        for pin, (kind, value) in holds.items():
            node = nodes[pin]
            if kind == "current":
                lines.append(f"i{label}_{pin.lower()} VDD {node} {value:g}")
            if pin == moving:
                centre = f"v(ref_{pin})" if kind == "current" else f"{value:g}"
                lines.append(f"vsense_{pin.lower()} {node} {label}_drive 0")
                lines.append(f"b{label}_{pin.lower()} {label}_drive 0 v = {centre} + v(RAMP)")
            elif kind == "voltage":
                lines.append(f"v{label}_{pin.lower()} {node} 0 {value:g}")
        lines.append(f"x{label} {' '.join(nodes[port] for port in cell.ports)} {cell.name}")
        return [node for node in nodes.values() if node not in ("VDD", "VSS")]

    # Find each held current's voltage on a copy of its own, then ramp each pin on its own copy
    guessed = []
    if any(kind == "current" for kind, _ in holds.values()):
        guessed += copy("ref")
    for pin in pins:
        nodes = copy(pin.lower(), pin)
        if any(kind == "current" for kind, _ in holds.values()):
            guessed += nodes
    if guessed:
        lines.append(".nodeset " + " ".join(f"v({node})={BIAS_GUESS:g}" for node in guessed))
    lines += [STATIC_OPTIONS, ".control", f"stop after {POINT_LIMIT}",
              f"tran {SWEEP / 200:.6e} {stop:.6e} 0 {SWEEP / 100:.6e}"]
    measures = Measures()
    for pin in pins:
        node = f"{pin.lower()}_{pin}"
        for edge, moment in (("rise", rise_middle), ("fall", fall_middle)):
            current = measures.add((pin, edge, "current"))
            lines.append(f"meas tran {current} find i(vsense_{pin.lower()}) at={moment:.6e}")
            lines.append(f"meas tran {measures.add((pin, edge, 'voltage'))} find v({node}) at={moment:.6e}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines), measures


# The sense source carries the current out of the pin, so the pin takes its negative
def static_results(pins, values):
    slope = STEP / SWEEP
    found = {}
    for pin in pins:
        rise, fall = values[(pin, "rise", "voltage")], values[(pin, "fall", "voltage")]
        if abs(rise - fall) > 1e-3 * STEP:
            raise CapacitanceError(f"{pin} is at {rise:.6f} V rising and {fall:.6f} V falling, not at one voltage")
        into_rise, into_fall = -values[(pin, "rise", "current")], -values[(pin, "fall", "current")]
        found[pin] = {"static": (into_rise - into_fall) / (2 * slope)}
    return found


# ngspice runs

# Run a deck in a worker's folder, failing on an error, a warning or a transient stopped at the point limit
def ngspice(folder, deck):
    if shutil.which("ngspice") is None:
        raise CapacitanceError("ngspice is not on PATH")
    where = Path(folder) / "run.log"
    try:
        log = spice.execute(folder, deck)
    except CharacteriseError as error:
        log = where.read_text() if where.is_file() else ""
        if not re.search(r"condition met: stop\s+after", log):
            raise CapacitanceError(f"{error} ({where})") from None
    if re.search(r"condition met: stop\s+after", log):
        raise CapacitanceError(f"a transient took more than {POINT_LIMIT} time points ({where})")
    return log


# Plans of one library

@dataclass
class Job:
    library: Library
    cell: str
    make: object
    finish: object
    runs: int


# Plan one ngspice process for each cell of a library, refusing every input that has no method
def plan(library, config, extracted, notes):
    logic, plain = logic_cells(config), plain_cells(config)
    jobs = []
    for cell in library.cells.values():
        where = f"{cell.name} in {library.path}"
        if cell.name in logic:
            jobs.append(_logic_job(library, cell, logic[cell.name], extracted, notes))
            continue
        described = plain.get(cell.name)
        if described is None:
            raise CapacitanceError(f"{where}: no cell of that name among the logic cells and the cells with a bench "
                                   "in the signoff configuration")
        unknown = [pin for pin in cell.inputs if (cell.name, pin) not in HELD]
        if unknown:
            raise CapacitanceError(f"{where}: no method for the capacitance of input {', '.join(unknown)}")
        if cell.inputs:
            jobs.append(_static_job(library, cell, described, extracted))
    return jobs


def _logic_job(library, found, cell, extracted, notes):
    where = f"{cell.name} in {library.path}"
    pins = [name for pin in cell.inputs for name in (pin, cell.complement[pin])]
    for pin in pins:
        if pin not in found.inputs:
            raise CapacitanceError(f"{where}: no input pin {pin}")
    for pin in found.inputs:
        if pin in pins:
            continue
        if pin in SUPPLIES and pin in cell.ports and not found.inputs[pin]:
            notes.append((library.path, cell.name, pin))
            continue
        raise CapacitanceError(f"{where}: no method for the capacitance of input {pin}")

    # Choose the runs from the latch group or from the output functions
    if found.latch is not None:
        enable, data = found.latch.get("enable"), found.latch.get("data_in")
        if {enable, data} != set(cell.inputs) or found.functions.get(cell.outputs[0]) not in found.latch["state"]:
            raise CapacitanceError(f"{where}: no method for a latch with enable {enable} and data {data}")
        runs = latch_runs(cell, enable, data)
    else:
        trees = {}
        for true in cell.outputs:
            if true not in found.functions:
                raise CapacitanceError(f"{where}: output {true} has no function")
            trees[true] = parse_function(found.functions[true], cell.inputs)
        runs = combinational_runs(cell, trees)

    paths = netlists(cell, extracted)

    def make():
        return logic_deck(cell, library.corner, paths, runs)

    def finish(values):
        return logic_results(cell, library.corner, runs, values)

    return Job(library, cell.name, make, finish, len(runs))


def _static_job(library, found, cell, extracted):
    pins = list(found.inputs)
    paths = netlists(cell, extracted)

    def make():
        return static_deck(cell, library.corner, paths, pins)

    def finish(values):
        return static_results(pins, values)

    return Job(library, cell.name, make, finish, 1)


# Comparison

# Compare by ratio, so that a halved and a doubled figure fail alike
def agrees(liberty, simulated, tolerance=TOLERANCE):
    if not simulated > 0:
        return False
    return 1 - tolerance <= liberty / simulated <= 1 + tolerance


def compare(cell, pin, given, measured):
    if "static" in measured:
        simulated = {key: measured["static"] for key in ATTRIBUTES}
        needed = ("capacitance",)
    else:
        if set(measured) != {"rise", "fall"}:
            raise CapacitanceError(f"{cell} {pin}: no {'rise' if 'rise' not in measured else 'fall'} measured")
        simulated = {"rise_capacitance": measured["rise"], "fall_capacitance": measured["fall"],
                     "capacitance": 0.5 * (measured["rise"] + measured["fall"])}
        needed = ATTRIBUTES
    missing = [key for key in needed if key not in given]
    if missing:
        raise CapacitanceError(f"{cell} {pin}: no {', '.join(missing)} in the Liberty")
    return [(key, given[key], simulated[key], agrees(given[key], simulated[key])) for key in ATTRIBUTES if key in given]


def _femto(value):
    return f"{value / FF:.4g}"


def _ratio(liberty, simulated):
    return f"{liberty / simulated:.3f}" if simulated else "undefined"


# Check every library

_local = threading.local()


# Give each worker thread its own run folder
def _claim(folders):
    _local.folder = folders.pop()


def _run(job):
    begin = time.time()
    try:
        deck, measures = job.make()
        values = measures.read(ngspice(_local.folder, deck))
        return job, job.finish(values), None, time.time() - begin
    except (CapacitanceError, CharacteriseError) as error:
        return job, None, str(error), time.time() - begin


def check(paths, config_path=CONFIG, extracted=EXTRACTED, folder=RUNS, jobs=None):
    begin = time.time()
    spent = resource.getrusage(resource.RUSAGE_CHILDREN)
    errors = []

    def error(text):
        errors.append(text)
        print(f"ERROR {text}", flush=True)

    # Check the tool, the models and the configuration
    models = spice.pdk_root() / spice.MODELS
    if shutil.which("ngspice") is None:
        error("ngspice is not on PATH")
    if not models.is_dir():
        error(f"{models}: no ngspice models (set PDK_ROOT)")
    try:
        config = read_config(config_path)
        locked = corners(config)
    except CharacteriseError as problem:
        error(str(problem))
    if errors:
        print(f"capacitance check could not run: {len(errors)} errors")
        return 2

    # Read every library and plan its runs
    libraries, work, notes = [], [], []
    for path in paths:
        try:
            library = read_library(path, locked)
            work += plan(library, config, extracted, notes)
            libraries.append(library)
        except (CapacitanceError, CharacteriseError) as problem:
            error(str(problem))
            continue
        absent = [name for name in logic_cells(config) if name not in library.cells]
        if absent:
            print(f"note: {library.path} holds no {', '.join(absent)}")

    # Run each cell and corner as one ngspice process, one run folder a worker
    workers = max(1, min(jobs or usable_cores(), len(work) or 1))
    print(f"capacitance: {len(work)} ngspice processes, {sum(job.runs for job in work)} runs, on {workers} workers",
          flush=True)
    folders = [str(Path(folder).resolve() / f"worker{number}") for number in range(workers)]
    results = {}
    with ThreadPoolExecutor(workers, initializer=_claim, initargs=(folders,)) as pool:
        for job, result, problem, seconds in pool.map(_run, work):
            if problem:
                error(f"{job.cell} in {job.library.path}: {problem}")
                continue
            print(f"  ran {job.cell} at {job.library.corner.name}: {job.runs} runs in {seconds:.1f} s", flush=True)
            results[(job.library.path, job.cell)] = result

    # Compare every input pin, one line a pin and corner
    failures = []
    print(f"Liberty / simulated in fF, and their ratio, allowed {1 - TOLERANCE:.2f} to {1 + TOLERANCE:.2f}")
    for library in libraries:
        print(f"{library.name} ({library.path})")
        for cell in library.cells.values():
            measured = results.get((library.path, cell.name))
            for pin, given in cell.inputs.items():
                if (library.path, cell.name, pin) in notes:
                    print(f"  {cell.name} {pin}: bias or supply port of a logic cell, no capacitance in the Liberty")
                    continue
                if measured is None:
                    continue
                try:
                    figures = compare(cell.name, pin, given, measured.get(pin, {}))
                except CapacitanceError as problem:
                    error(f"{problem} in {library.path}")
                    continue
                words = [f"{key} {_femto(liberty)} / {_femto(simulated)} ({_ratio(liberty, simulated)})"
                         for key, liberty, simulated, _ in figures]
                wrong = [figure for figure in figures if not figure[3]]
                print(f"  {cell.name} {pin}: {', '.join(words)} {'FAIL' if wrong else 'ok'}")
                for key, liberty, simulated, _ in wrong:
                    failures.append(f"FAIL {cell.name} {pin} in {library.path}: {key} {_femto(liberty)} fF against "
                                    f"{_femto(simulated)} fF simulated, ratio {_ratio(liberty, simulated)}")

    # Report the cost and the verdict
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = used.ru_utime + used.ru_stime - spent.ru_utime - spent.ru_stime
    print(f"capacitance: {time.time() - begin:.1f} s, {cpu:.1f} core-seconds of ngspice")
    for line in failures:
        print(line)
    if errors:
        print(f"capacitance check could not run: {len(errors)} errors")
        return 2
    if failures:
        print(f"capacitance check failed: {len(failures)} figures disagree")
        return 1
    print("capacitance check passed")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ucml.views.capacitance")
    parser.add_argument("libraries", nargs="+", metavar="LIB")
    parser.add_argument("--config", default=str(CONFIG))
    parser.add_argument("--extracted", default=str(EXTRACTED))
    parser.add_argument("--runs", default=str(RUNS))
    parser.add_argument("--jobs", type=int, default=usable_cores())
    args = parser.parse_args(argv)
    return check(args.libraries, args.config, args.extracted, args.runs, args.jobs)


if __name__ == "__main__":
    sys.exit(main())
