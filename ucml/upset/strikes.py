# Strike runs on the extracted cells
import itertools
import math
import queue
import resource
import threading
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ..characterise import CharacteriseError, logic_cells, usable_cores
from ..characterise import spice
from ..characterise.bench import strike_points
from ..characterise.waves import crossing, integral, value_at
from . import (COMBINATIONAL_AFTER, STORAGE_AFTER, Bisection, check_delivered, static_upset, stated_swing,
               storage_upset)
from . import nets as netlists
from .errors import UpsetError

BUFFER = "ucml_buf_x1"
OPTIONS = ".option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1e-9"
TMAX = "40p"

# Settings of the second simulation that the coarse steps are compared with
FINE_OPTIONS = ".option noinit klu method=gear reltol=1e-4 chgtol=1e-17 abstol=1e-12"
FINE_TMAX = "2p"

# Input ramps of 30 ps from 20% to 80%, as in the signoff benches
RAMP = 50e-12

# Ideal times: a combinational strike, and the closing edge of a storage cell's enable source
STRIKE_AT = 0.3e-9
CLOSE_AT = 0.4e-9

# The stated swing of a storage cell is sampled while it is transparent, before any edge
SAMPLE_AT = 0.2e-9

# Storage strikes after the closing edge at the pins, and the late data edge
STRIKE_TIMES = {"t20p": 20e-12, "t500p": 0.5e-9}
DATA_TIMES = ("hold", "late")
LATE = 0.5e-9

# A bias strike reaches the tails through the VBN filter, so its effect is watched for longer
BIAS_AFTER = 10e-9

# Load resistors are measured with the stated swing across them
RL_VOLTAGE = 0.45

# A data edge at the pins may lie this far from where it was aimed
DATA_TOLERANCE = 1e-12
CALIBRATION_ROUNDS = 4

CASES_A_RUN = 8


@dataclass(frozen=True)
class Case:
    """One strike: the struck net of a cell at a corner, its input state, and for storage its times."""
    cell: str
    corner: str
    net: str
    state: tuple
    time: str = ""
    data: str = ""

    def label(self):
        state = " ".join(f"{pin}={value}" for pin, value in self.state)
        return " ".join(part for part in (self.cell, self.net, state, self.time, self.data) if part)


@dataclass
class Target:
    """A cell to strike and how it is judged."""
    name: str
    kind: str
    struck: list
    cell: object
    subcircuit: object
    storage: object = None
    instance: str = "xdut"
    observed: object = None

    # Storage nets: the outputs of a storage cell
    def storage_nets(self):
        if self.kind != "storage":
            return []
        return [pin for true in self.cell.outputs for pin in (true, self.cell.complement[true])]


@dataclass
class Calibration:
    """Where the enable edge reaches the pins, and the data delay and slews, for one stored value."""
    clock_cross: float
    data_delay: float
    data_slew: float
    clock_slew: float
    hold: float = None
    hold_delay: float = None
    hold_clock: float = None


@dataclass
class Outcome:
    case: Case
    charge: float
    upset: bool
    margin: float
    swing: float
    offset: float = None


# Targets

def targets(config, subcircuits, libraries, names=None):
    """Every library cell with an n+ junction, as a target; names picks some."""
    library = config.get("library", {}).get("cells", [])
    logic = logic_cells(config)
    entries = {entry["name"]: entry for entry in config.get("cell", [])}
    if BUFFER not in logic:
        raise UpsetError(f"the drive and load cell {BUFFER} is not a logic cell of the library")
    chosen = list(names) if names else list(library)
    unknown = [name for name in chosen if name not in library]
    if unknown:
        raise UpsetError(f"cell {unknown[0]} is not a cell of the library ({', '.join(library)})")
    for name in [BUFFER] + chosen:
        if name not in subcircuits:
            raise UpsetError(f"cell {name} is not in the extracted netlists ({', '.join(sorted(subcircuits)) or 'none'})")
    buffer = _logic_target(BUFFER, logic[BUFFER], subcircuits, libraries)

    found = []
    for name in chosen:
        ports = entries.get(name, {}).get("ports", "").split()
        subcircuit = netlists.cell(subcircuits, name, ports) if ports else subcircuits[name]
        if not subcircuit.struck():
            continue
        if name in logic:
            found.append(_logic_target(name, logic[name], subcircuits, libraries))
            continue

        # A cell without logic is struck where the fixture places it, and judged on a buffer that it biases
        instance = _fixture_instance(logic[BUFFER].fixture, name)
        if instance is None:
            raise UpsetError(f"{name} has n+ junctions on {', '.join(subcircuit.struck())} but no logic, "
                             f"and the fixture of {BUFFER} does not place it, so no strike on it can be judged")
        found.append(Target(name, "bias", subcircuit.struck(), logic[BUFFER], subcircuit, instance=instance,
                            observed=buffer))
    return found, buffer


def _logic_target(name, cell, subcircuits, libraries):
    subcircuit = netlists.cell(subcircuits, name, cell.ports)
    kinds = {library.storage(name) is not None for library in libraries.values()}
    if len(kinds) != 1:
        raise UpsetError(f"{name} is a latch in some corners' Liberty and not in others")
    storage = None
    if kinds.pop():
        storage = next(iter(libraries.values())).storage(name)
        if storage.enable not in cell.inputs or storage.data not in cell.inputs:
            raise UpsetError(f"{name}: the latch pins {storage.enable} and {storage.data} are not inputs of the cell")
    return Target(name, "storage" if storage else "combinational", subcircuit.struck(), cell, subcircuit, storage)


def _fixture_instance(fixture, name):
    for line in fixture.splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x") and words[-1] == name:
            return words[0]
    return None


# Cases

def states(pins):
    return [tuple(zip(pins, values)) for values in itertools.product((1, 0), repeat=len(pins))]


def cases(target, corner):
    found = []
    if target.kind == "storage":
        others = [pin for pin in target.cell.inputs if pin not in (target.storage.enable, target.storage.data)]
        for net in target.struck:
            for state in states([target.storage.data] + others):
                for at in STRIKE_TIMES:
                    for data in DATA_TIMES:
                        found.append(Case(target.name, corner, net, state, at, data))
        return found
    pins = target.observed.cell.inputs if target.kind == "bias" else target.cell.inputs
    return [Case(target.name, corner, net, state) for net in target.struck for state in states(pins)]


# Deck

def _levels(corner):
    return corner.low, corner.high


def _pwl(corner, value, changes, stop):
    low, high = _levels(corner)
    level = {1: high, 0: low}
    points = [(0.0, level[value])]
    for at, new in changes:
        points += [(at - RAMP / 2, level[value]), (at + RAMP / 2, level[new])]
        value = new
    points.append((max(stop, points[-1][0] + 1e-12), level[value]))
    return points


def _vector(points):
    return " ".join(f"{at * 1e12:.4f}e-12 {value:.6g}" for at, value in points)


def _node(target, net):
    if target.kind == "bias":
        instance, subcircuit = target.instance, target.subcircuit
    else:
        instance, subcircuit = "xdut", target.subcircuit
    if net in subcircuit.ports:
        if target.kind == "bias":
            # Fixture nodes are named as the biased cell's ports
            return net
        return "VSSD" if net == "VSS" else net
    return f"{instance}.{net}"


def _dut(target):
    return target.observed if target.kind == "bias" else target


def _drivers(target, buffer):
    dut = _dut(target)
    pins = buffer.cell
    lines = []
    for pin in dut.cell.inputs:
        nodes = {pins.inputs[0]: f"I{pin}", pins.complement[pins.inputs[0]]: f"I{dut.cell.complement[pin]}",
                 pins.outputs[0]: pin, pins.complement[pins.outputs[0]]: dut.cell.complement[pin]}
        lines.append(f"xdrive_{pin.lower()} " + " ".join(nodes.get(port, port) for port in pins.ports) + f" {BUFFER}")
    for pin in dut.cell.outputs:
        nodes = {pins.inputs[0]: pin, pins.complement[pins.inputs[0]]: dut.cell.complement[pin],
                 pins.outputs[0]: f"L{pin}", pins.complement[pins.outputs[0]]: f"L{dut.cell.complement[pin]}"}
        lines.append(f"xload_{pin.lower()} " + " ".join(nodes.get(port, port) for port in pins.ports) + f" {BUFFER}")
    return lines


def _replica(target):
    dut = _dut(target)
    lines = [f"vrl RL 0 {RL_VOLTAGE:g}"]
    for number, (model, parameters) in enumerate(dut.subcircuit.loads(dut.cell.outputs[0])):
        lines.append(f"xrl{number} RL 0 0 {model} {parameters}")
    return lines


def vectors(target):
    dut = _dut(target)
    pins = [pin for true in dut.cell.outputs for pin in (true, dut.cell.complement[true])]
    pins += [pin for true in dut.cell.inputs for pin in (true, dut.cell.complement[true])]
    found = [f"v({pin.lower()})" for pin in pins] + ["i(vssd)", "i(vrl)"]
    return found + [f"i(vstrike{number})" for number in range(len(target.struck))]


def deck(target, corner, runs, includes, fine=False):
    """A deck that runs each (case, charge, plan) in turn, altering its sources between runs."""
    dut = _dut(target)
    strange = [case.net for case, _, _ in runs if case is not None and case.net not in target.struck]
    if strange:
        raise UpsetError(f"{target.name} has no struck net {strange[0]} ({', '.join(target.struck)})")
    lines = [f"* upset {target.name} at {corner.name}"]
    lines += [f".include {path}" for path in includes]
    lines += [f"vdd VDD 0 {corner.vdd:g}", "vss VSS 0 0", "vssd VSSD 0 0", dut.cell.fixture,
              FINE_OPTIONS if fine else OPTIONS]
    case, charge, plan = runs[0]
    for pin in dut.cell.inputs:
        for name, invert in ((pin, False), (dut.cell.complement[pin], True)):
            lines.append(f"v{name.lower()} I{name} 0 pwl({_vector(plan.source(corner, pin, invert))})")
    ports = {"VSS": "VSSD"}
    lines.append(f"xdut {' '.join(ports.get(port, port) for port in dut.cell.ports)} {dut.name}")
    lines += _drivers(target, plan.buffer)
    lines += _replica(target)
    for number, net in enumerate(target.struck):
        lines.append(f"istrike{number} {_node(target, net)} strike{number} pwl(0 0 1e-9 0)")
        lines.append(f"vstrike{number} strike{number} VSS 0")

    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    tables = []
    struck = None
    for index, (case, charge, plan) in enumerate(runs):
        if index:
            for pin in dut.cell.inputs:
                for name, invert in ((pin, False), (dut.cell.complement[pin], True)):
                    lines.append(f"alter @v{name.lower()}[pwl] = [ {_vector(plan.source(corner, pin, invert))} ]")
        if struck is not None:
            lines.append(f"alter @istrike{struck}[pwl] = [ 0 0 1e-9 0 ]")
            struck = None
        if case is not None and charge > 0:
            struck = target.struck.index(case.net)
            lines.append(f"alter @istrike{struck}[pwl] = [ {_vector(strike_points(charge * 1e-15, plan.strike))} ]")
        lines += [f"tran 10p {plan.stop * 1e12:.4f}p 0 {FINE_TMAX if fine else TMAX}",
                  f"wrdata run{index}.txt {' '.join(vectors(target))}", "destroy all"]
        tables.append(f"run{index}.txt")
    lines += [".endc", ".end", ""]
    return "\n".join(lines), tables


# Plans: the sources, strike time and stop of one run

@dataclass
class Plan:
    buffer: Target
    state: dict
    changes: dict = field(default_factory=dict)
    strike: float = STRIKE_AT
    stop: float = STRIKE_AT + COMBINATIONAL_AFTER
    sample: float = STRIKE_AT - 5e-12
    judge: float = None
    aim: float = None

    def source(self, corner, pin, invert):
        value = self.state[pin] ^ invert
        changes = [(at, new ^ invert) for at, new in self.changes.get(pin, [])]
        return _pwl(corner, value, changes, self.stop)


def combinational_plan(target, buffer, case):
    after = BIAS_AFTER if target.kind == "bias" else COMBINATIONAL_AFTER
    return Plan(buffer, dict(case.state), strike=STRIKE_AT, stop=STRIKE_AT + after + 10e-12)


def storage_plan(target, buffer, case, calibration):
    storage = target.storage
    state = dict(case.state)
    stored = state[storage.data]
    opened = 0 if storage.closing_rises else 1
    state[storage.enable] = opened
    # A data edge near the closing edge loads the enable pins, so the hold runs have their own clock crossing
    if case.data == "hold":
        clock = calibration.hold_clock
        aimed, delay = clock + calibration.hold, calibration.hold_delay
    else:
        clock = calibration.clock_cross
        aimed, delay = clock + LATE, calibration.data_delay
    data_at = aimed - delay
    if data_at - RAMP / 2 < SAMPLE_AT + 10e-12:
        raise UpsetError(f"{case.label()}: the data edge would start {(data_at - RAMP / 2) * 1e12:.1f} ps into "
                         f"the run, before the sample at {SAMPLE_AT * 1e12:.0f} ps")
    strike = clock + STRIKE_TIMES[case.time]
    changes = {storage.enable: [(CLOSE_AT, 1 - opened)], storage.data: [(data_at, 1 - stored)]}
    return Plan(buffer, state, changes, strike=strike, stop=strike + STORAGE_AFTER + 10e-12,
                sample=SAMPLE_AT, judge=strike + STORAGE_AFTER, aim=aimed - clock)


def calibration_plan(target, buffer, stored, data_at=CLOSE_AT + LATE):
    storage = target.storage
    state = {pin: 0 for pin in target.cell.inputs}
    state[storage.data] = stored
    opened = 0 if storage.closing_rises else 1
    state[storage.enable] = opened
    changes = {storage.enable: [(CLOSE_AT, 1 - opened)], storage.data: [(data_at, 1 - stored)]}
    return Plan(buffer, state, changes, stop=CLOSE_AT + LATE + 1e-9)


# Waveform judging

def _difference(table, pin, complement):
    return table[f"v({pin.lower()})"] - table[f"v({complement.lower()})"]


def operating(table, target, at):
    time_ = table["time"]
    itail = value_at(time_, table["i(vssd)"], at)
    current = -value_at(time_, table["i(vrl)"], at)
    if itail <= 0 or current <= 0:
        raise UpsetError(f"tail current {itail:.3g} A or load current {current:.3g} A is not positive")
    return stated_swing(itail, RL_VOLTAGE / current)


def check_charge(table, target, case, charge, plan):
    column = f"i(vstrike{target.struck.index(case.net)})"
    delivered = integral(table["time"], table[column], plan.strike, plan.stop)
    check_delivered(delivered, charge * 1e-15, plan.stop - plan.strike)


def judge(table, target, case, charge, plan):
    """Return the outcome of one run: upset or not, and the signed margin over half the stated swing."""
    dut = _dut(target)
    swing = operating(table, target, plan.sample)
    time_ = table["time"]
    if charge > 0:
        check_charge(table, target, case, charge, plan)

    if target.kind == "storage":
        true = dut.cell.outputs[0]
        difference, sign = _settled(table, dut, true, plan.sample, swing, case)
        after = value_at(time_, difference, plan.judge)
        offset = _data_offset(table, target, case, plan)
        return Outcome(case, charge, storage_upset(after, sign, swing), sign * after - swing / 2, swing, offset)

    upset, margin = False, math.inf
    for true in dut.cell.outputs:
        difference, sign = _settled(table, dut, true, plan.sample, swing, case)
        inside = (time_ >= plan.strike) & (time_ <= plan.stop - 10e-12)
        least = float(np.min(sign * difference[inside]))
        upset = upset or static_upset(least, swing)
        margin = min(margin, least - swing / 2)
    return Outcome(case, charge, upset, margin, swing)


# Return an output's differential and its sign before the strike, which must be a settled level
def _settled(table, dut, true, at, swing, case):
    difference = _difference(table, true, dut.cell.complement[true])
    before = value_at(table["time"], difference, at)
    if abs(before) < swing / 2:
        raise UpsetError(f"{case.label()}: output {true} holds {before * 1e3:.1f} mV at {at * 1e12:.0f} ps, "
                         f"under half the stated {swing * 1e3:.1f} mV")
    return difference, 1 if before > 0 else -1


# Data edge at the pins against the clock edge, checked against where it was aimed
def _data_offset(table, target, case, plan):
    storage = target.storage
    clock, data = _pin_crossings(table, target, storage, plan)
    offset = data - clock

    # A strike ahead of the data edge may move it through the shared bias and the coupling, so only an edge that precedes the strike is checked
    if data + RAMP / 2 < plan.strike and abs(offset - plan.aim) > DATA_TOLERANCE:
        raise UpsetError(f"{case.label()}: the data edge reached the pins {offset * 1e12:.1f} ps after the "
                         f"closing edge, aimed at {plan.aim * 1e12:.1f} ps")
    return offset


def _pin_crossings(table, target, storage, plan):
    time_ = table["time"]
    complement = target.cell.complement
    clock = _difference(table, storage.enable, complement[storage.enable])
    data = _difference(table, storage.data, complement[storage.data])
    closing = storage.closing_rises
    try:
        clock_cross = crossing(time_, clock, 0.0, closing, CLOSE_AT - RAMP, "enable")
        start = plan.changes[storage.data][0][0] - RAMP
        data_rises = plan.state[storage.data] == 0
        data_cross = crossing(time_, data, 0.0, data_rises, start, "data")
    except CharacteriseError as error:
        raise UpsetError(str(error)) from None
    return clock_cross, data_cross


def _slew(table, pin, start):
    wave = table[f"v({pin.lower()})"]
    time_ = table["time"]
    before = value_at(time_, wave, start)
    after = float(wave[-1])
    swing = after - before
    rising = swing > 0
    try:
        lower = crossing(time_, wave, before + 0.2 * swing, rising, start, pin)
        upper = crossing(time_, wave, before + 0.8 * swing, rising, start, pin)
    except CharacteriseError as error:
        raise UpsetError(str(error)) from None
    return upper - lower


def calibrate(table, target, plan):
    storage = target.storage
    clock_cross, data_cross = _pin_crossings(table, target, storage, plan)
    data_ideal = plan.changes[storage.data][0][0]
    return Calibration(clock_cross, data_cross - data_ideal, _slew(table, storage.data, data_ideal - RAMP),
                       _slew(table, storage.enable, CLOSE_AT - RAMP))


# Runs

class Runner:
    """Runs decks on a pool of workers, one run folder a worker, one ngspice thread a run."""

    def __init__(self, folder, jobs, includes, fine=False):
        self.fine = fine
        self.folder = Path(folder)
        self.jobs = jobs
        self.includes = includes
        self.runs = 0
        self.processes = 0
        self.seconds = 0.0
        self.lock = threading.Lock()
        self.cpu_start = self._cpu()
        self.folders = queue.Queue()
        for number in range(jobs):
            self.folders.put(self.folder / f"worker{number}")

    def simulate(self, target, corner, runs):
        folder = self.folders.get()
        begin = time.time()
        try:
            text, tables = deck(target, corner, runs, self.includes[corner.name], self.fine)
            try:
                return spice.run(folder, text, tables)
            except CharacteriseError as error:
                raise UpsetError(f"{target.name} at {corner.name}: {error}") from None
        finally:
            with self.lock:
                self.seconds += time.time() - begin
                self.runs += len(runs)
                self.processes += 1
            self.folders.put(folder)

    @staticmethod
    def _cpu():
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        return usage.ru_utime + usage.ru_stime

    # User and system time of the ngspice processes so far, in seconds
    def cpu(self):
        return self._cpu() - self.cpu_start

    def map(self, work):
        return run_pool(work, self.jobs)


def run_pool(work, jobs):
    """Run (function, arguments) items on a thread pool and return their results in order; stop at the first error."""
    results = [None] * len(work)
    with ThreadPoolExecutor(jobs) as pool:
        futures = {pool.submit(function, *arguments): index for index, (function, arguments) in enumerate(work)}
        try:
            for future in as_completed(futures):
                results[futures[future]] = future.result()
        except BaseException:
            for future in futures:
                future.cancel()
            raise
    return results


def chunks(items, size=CASES_A_RUN):
    return [items[start:start + size] for start in range(0, len(items), size)]


def calibrations(runner, targets_, buffer, corners, libraries):
    """Measure, for each storage cell, corner and stored value, where its edges reach the pins and its hold."""
    storing = [(target, corner) for target in targets_ if target.kind == "storage" for corner in corners]

    # Time the pins with a late data edge, and read the hold at their slews
    work = [(runner.simulate, (target, corner, [(None, 0.0, calibration_plan(target, buffer, stored))
                                                for stored in (1, 0)])) for target, corner in storing]
    found = {}
    for (target, corner), tables in zip(storing, runner.map(work)):
        for stored, table in zip((1, 0), tables):
            measured = calibrate(table, target, calibration_plan(target, buffer, stored))
            measured.hold = libraries[corner.name].hold(target.name, stored == 0, measured.data_slew,
                                                        measured.clock_slew)
            found[target.name, corner.name, stored] = measured

    # Time the data edge again at the hold, since the open latch loads its data pins otherwise than the closed one.
    # The hold follows the data slew, which follows the timing, so aim again until the edge lands where the
    # hold at its own slew puts it.
    aims = {key: (measured.clock_cross + measured.hold - measured.data_delay) for key, measured in found.items()}
    settled = {}
    for _ in range(CALIBRATION_ROUNDS):
        pending = [(target, corner) for target, corner in storing
                   if any((target.name, corner.name, stored) not in settled for stored in (1, 0))]
        if not pending:
            break
        plans = {(target.name, corner.name, stored): calibration_plan(target, buffer, stored,
                                                                      aims[target.name, corner.name, stored])
                 for target, corner in pending for stored in (1, 0)}
        work = [(runner.simulate, (target, corner, [(None, 0.0, plans[target.name, corner.name, stored])
                                                    for stored in (1, 0)])) for target, corner in pending]
        for (target, corner), tables in zip(pending, runner.map(work)):
            for stored, table in zip((1, 0), tables):
                key = (target.name, corner.name, stored)
                again = calibrate(table, target, plans[key])
                offset = aims[key] + again.data_delay - again.clock_cross
                hold = libraries[corner.name].hold(target.name, stored == 0, again.data_slew, again.clock_slew)
                measured = found[key]
                measured.data_slew, measured.hold, measured.hold_delay = again.data_slew, hold, again.data_delay
                measured.hold_clock = again.clock_cross
                if abs(offset - hold) <= DATA_TOLERANCE / 2:
                    settled[key] = measured
                else:
                    aims[key] = again.clock_cross + hold - again.data_delay
    if unsettled := [key for key in found if key not in settled]:
        name, corner, stored = unsettled[0]
        raise UpsetError(f"{name} at {corner}, stored {stored}: the data edge did not settle within "
                         f"{DATA_TOLERANCE / 2 * 1e12:.1f} ps of the hold in {CALIBRATION_ROUNDS} rounds")
    return found


def plan_for(target, buffer, case, found):
    if target.kind == "storage":
        stored = dict(case.state)[target.storage.data]
        return storage_plan(target, buffer, case, found[target.name, case.corner, stored])
    return combinational_plan(target, buffer, case)


def strike_batch(runner, target, buffer, corner, batch, found):
    """Run a batch of (case, charge) of one cell and corner in one ngspice process."""
    runs = [(case, charge, plan_for(target, buffer, case, found)) for case, charge in batch]
    tables = runner.simulate(target, corner, runs)
    outcomes = []
    for (case, charge, plan), table in zip(runs, tables):
        try:
            outcomes.append(judge(table, target, case, charge, plan))
        except (UpsetError, CharacteriseError) as error:
            raise UpsetError(f"{case.label()} at {charge:g} fC: {error}") from None
    return outcomes


def strike_all(runner, targets_, buffer, corners, charges, found, size=CASES_A_RUN):
    """Strike every case once at its charge; charges maps each case to fC."""
    work = []
    for target in targets_:
        for corner in corners:
            own = [(case, charges[case]) for case in charges if case.cell == target.name and case.corner == corner.name]
            for batch in chunks(own, size):
                work.append((strike_batch, (runner, target, buffer, corner, batch, found)))
    return {outcome.case: outcome for outcomes in runner.map(work) for outcome in outcomes}


def bisect_all(runner, targets_, buffer, corners, all_cases, found, report=print):
    """Find every case's critical charge, one bisection step of every case in each round."""
    searches = {case: Bisection() for case in all_cases}
    outcomes = {case: [] for case in all_cases}
    round_ = 0
    while any(not search.finished for search in searches.values()):
        round_ += 1
        charges = {case: search.charge() for case, search in searches.items() if not search.finished}
        report(f"bisection round {round_}: {len(charges)} strikes")
        for case, outcome in strike_all(runner, targets_, buffer, corners, charges, found).items():
            searches[case].record(outcome.upset)
            outcomes[case].append(outcome)
    return {case: search.result for case, search in searches.items()}, outcomes


def case_list(targets_, corners):
    return [case for target in targets_ for corner in corners for case in cases(target, corner.name)]
