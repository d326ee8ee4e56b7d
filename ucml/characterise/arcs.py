# Arcs, constraints and states of each kind of cell
import itertools
from dataclasses import dataclass

from . import CharacteriseError, hardened, spice
from .search import RESOLUTION, lockstep, search
from .bench import (EXTRACTED, SLEW_SHARE, START, Drive, Window, charges, excursion, netlists, operating, reach,
                    responses, simulate, stored)

# Index of every delay table: input slew (20-80%) and output load, in s and F
SLEWS = (10e-12, 25e-12, 45e-12, 70e-12, 100e-12, 140e-12, 200e-12, 280e-12, 400e-12)
LOADS = (5e-15, 10e-15, 15e-15, 20e-15, 30e-15, 40e-15, 80e-15, 120e-15)
# Load of one ucml_buf_x1 input, rounded to the nearest index point
FANOUT_LOAD = 30e-15
HOLD_LOAD = 1e-18
# Share of the legal window that a holding output may go past its legal level; a tenth under the half that
# signoff allows, because the excursion grows only slowly as D comes earlier
HOLD_MOVE = 0.45
# Index of each constraint table: constrained pin and clock slew; the hold needs more points, because it bends.
# The top points reach the slews of a latch or mux output that drives a latch in a slice.
CONSTRAINT_SLEWS = {"setup": (10e-12, 60e-12, 160e-12, 320e-12), "hold": (10e-12, 30e-12, 70e-12, 160e-12, 320e-12),
                    "pulse": (10e-12, 60e-12, 160e-12, 320e-12)}
# Clock slews at which the hardened hold is measured, at every data slew of the hold index
HARDENED_CLOCK_SLEWS = (10e-12, 70e-12, 320e-12)
JUDGE_AFTER = 0.4e-9
# Time for the supply to settle after a step, because the bias filter on VBN recovers slowly
SETTLE = 3e-9
VALUES = (1, 0)
# Slew of a D edge that no measured figure starts from
DATA_SLEW = 30e-12
DWELL = 2e-9
QUIET = 20e-12
SHORT = 300e-12


@dataclass(frozen=True)
class Task:
    cell: str
    corner: str
    kind: str
    args: tuple
    loads: tuple = LOADS

    def label(self):
        return f"{self.cell}/{self.corner}/{self.kind}" + "".join(f"_{value}" for value in self.args)


def evaluate(expression, state):
    text = expression.replace("!", " not ").replace("&", " and ").replace("|", " or ")
    return int(bool(eval(text, {"__builtins__": {}}, dict(state))))


def condition(state):
    return "&".join(name if value else f"!{name}" for name, value in sorted(state.items()))


# Side states in which one input decides an output
def side_states(inputs, function, pin):
    others = [name for name in inputs if name != pin]
    found = []
    for values in itertools.product((0, 1), repeat=len(others)):
        state = dict(zip(others, values))
        if evaluate(function, {**state, pin: 0}) != evaluate(function, {**state, pin: 1}):
            found.append(state)
    return found


def worst(candidates, key="delay"):
    """Return the candidate with the greatest key, the first one on a tie."""
    if not candidates:
        raise CharacteriseError("no candidate to pick a worst case from")
    best = candidates[0]
    for candidate in candidates[1:]:
        if candidate[key] > best[key]:
            best = candidate
    return best


class Combinational:
    """A cell whose true outputs are functions of its true inputs."""

    def __init__(self, functions):
        self.functions = functions

    def tasks(self, cell, corner):
        found = []
        for pin in cell.inputs:
            states = set()
            for function in self.functions.values():
                states.update(tuple(sorted(state.items())) for state in side_states(cell.inputs, function, pin))
            for state in sorted(states):
                found.append(Task(cell.name, corner.name, "arc", (pin, state, SLEWS)))
        found.append(Task(cell.name, corner.name, "states", ()))
        return found

    def run(self, task, cell, corner, folder):
        if task.kind == "states":
            return self.states(cell, corner, folder)
        pin, state, slews = task.args
        tables, runs = self.edges(folder, cell, corner, {name: value for name, value in state}, pin, slews, task.loads)
        return self.measure(task.label(), cell, corner, pin, tables, runs)

    # Measure each pair of rising and falling runs between the operating points of their starts
    @staticmethod
    def measure(label, cell, corner, pin, tables, runs):
        found, caps = [], None
        for index in range(0, len(runs), 2):
            rise, fall = tables[index], tables[index + 1]
            low, high = operating(rise, cell, 0.0), operating(fall, cell, 0.0)
            for number, (table, before, after) in enumerate(((rise, low, high), (fall, high, low))):
                drives, load, stop = runs[index + number]
                window = Window(START, stop, drives[pin].middle(START), stop, before, after)
                found += [{**response, "edge": number, "load": load, "slew_in": drives[pin].slew}
                          for response in responses(table, cell, corner, [window])]
            if caps is None:
                caps = [charges(table, cell, corner, pin, START, runs[index + number][2])
                        for number, table in enumerate((rise, fall))]
        if not any(response["pin"] in cell.outputs for response in found):
            raise CharacteriseError(f"{label}: no output switches")
        return {"responses": found, "rise_cap": caps[0], "fall_cap": caps[1]}

    # Run one rising and one falling edge of an input for each load, each from its own operating point
    @staticmethod
    def edges(folder, cell, corner, state, pin, slews, loads, extracted=EXTRACTED):
        runs = []
        for slew in slews:
            for load in loads:
                for initial in (0, 1):
                    drives = {name: Drive(value) for name, value in state.items()}
                    drives[pin] = Drive(initial, [START], slew)
                    runs.append((drives, load, START + reach(slew, load, 2.5)))
        return simulate(folder, cell, corner, runs, extracted), runs

    # Read the supply at the operating point of every input vector
    def states(self, cell, corner, folder):
        vectors = list(itertools.product((0, 1), repeat=len(cell.inputs)))
        runs = [({pin: Drive(value) for pin, value in zip(cell.inputs, vector)}, LOADS[0], QUIET) for vector in vectors]
        tables = simulate(folder, cell, corner, runs)
        return {"states": [{"state": dict(zip(cell.inputs, vector)), "current": operating(table, cell, 0.0)["current"]}
                           for vector, table in zip(vectors, tables)]}


class Latch:
    """A level-sensitive latch: the output follows data while enable is 1 and holds while it is 0."""

    def __init__(self, data, enable, extracted=EXTRACTED):
        self.data = data
        self.enable = enable
        self.extracted = extracted

    def tasks(self, cell, corner):
        found = []
        found.append(Task(cell.name, corner.name, "clock", (SLEWS,)))
        found.append(Task(cell.name, corner.name, "data", (SLEWS,)))
        for kind in ("setup", "hold"):
            found.append(Task(cell.name, corner.name, kind, (CONSTRAINT_SLEWS[kind], CONSTRAINT_SLEWS[kind])))
        found.append(Task(cell.name, corner.name, "pulse", (CONSTRAINT_SLEWS["pulse"],)))
        for clock_slew in HARDENED_CLOCK_SLEWS:
            found.append(Task(cell.name, corner.name, "hardened", (CONSTRAINT_SLEWS["hold"], clock_slew)))
        found.append(Task(cell.name, corner.name, "states", ()))
        return found

    def run(self, task, cell, corner, folder):
        if task.kind == "states":
            return self.states(cell, corner, folder)
        if task.kind == "clock":
            return self.clock(cell, corner, folder, task.args[0], task.loads)
        if task.kind == "data":
            return self.transparent(cell, corner, folder, task.args[0], task.loads)
        if task.kind == "hardened":
            data_slews, clock_slew = task.args
            points = [(data_slew, clock_slew) for data_slew in data_slews]
            return {"values": hardened.measure(self, cell, corner, folder, points)}
        return self.constraint(task, cell, corner, folder)

    # Store 1, close, take 0 at the next rising clock, then 1 again; D moves only while the latch holds
    def clock(self, cell, corner, folder, slews, loads):
        runs = []
        for slew in slews:
            for load in loads:
                step = reach(slew, load)
                # Let the bias settle after each D step, so that the clock edges start from a steady hold.
                # Each D step waits for the whole closing ramp, because at the slowest clock a latch with a later
                # hold would still take it.
                ramp = slew / SLEW_SHARE
                data_edges = [START + ramp + SHORT]
                clock_edges = [START, data_edges[0] + DWELL, data_edges[0] + DWELL + step]
                data_edges.append(clock_edges[2] + ramp + SHORT)
                clock_edges.append(data_edges[1] + DWELL)
                drives = {self.enable: Drive(1, clock_edges, slew), self.data: Drive(1, data_edges, DATA_SLEW)}
                runs.append((drives, load, clock_edges[-1] + reach(slew, load)))
        steady = {self.enable: Drive(1), self.data: Drive(0)}
        tables = simulate(folder, cell, corner, runs + [(steady, loads[0], QUIET)], self.extracted)
        low = operating(tables[-1], cell, 0.0)
        found = []
        for (drives, load, stop), table in zip(runs, tables):
            clock = drives[self.enable]
            edges = clock.edges
            start = operating(table, cell, 0.0)
            windows = [Window(edges[1], edges[2], clock.middle(edges[1]), edges[1] + reach(clock.slew, load), after=low),
                       Window(edges[3], stop, clock.middle(edges[3]), stop, after=start)]
            found += [{**response, "load": load, "slew_in": clock.slew}
                      for response in responses(table, cell, corner, windows)]

        # Read the clock's capacitance from the first run
        (drives, _, _), table = runs[0], tables[0]
        clock_edges, data_edges = drives[self.enable].edges, drives[self.data].edges
        caps = [charges(table, cell, corner, self.enable, clock_edges[1], clock_edges[2]),
                charges(table, cell, corner, self.enable, clock_edges[2], data_edges[1])]
        return {"responses": found, "rise_cap": caps[0], "fall_cap": caps[1]}

    # Read the supply in every state: at the operating point while transparent, and long after closing while holding
    def states(self, cell, corner, folder):
        runs, marks = [], []
        for data in (0, 1):
            runs.append(({self.enable: Drive(1), self.data: Drive(data)}, LOADS[0], QUIET))
            marks.append(({self.enable: 1, self.data: data, cell.outputs[0]: data}, 0.0))
        for stored_value in (0, 1):
            for data in (0, 1):
                edges = [START + SHORT] if data != stored_value else []
                stop = START + SHORT + SETTLE
                drives = {self.enable: Drive(1, [START]), self.data: Drive(stored_value, edges)}
                runs.append((drives, LOADS[0], stop))
                marks.append(({self.enable: 0, self.data: data, cell.outputs[0]: stored_value}, stop - 1e-12))
        tables = simulate(folder, cell, corner, runs, self.extracted)
        return {"states": [{"state": state, "current": operating(table, cell, at)["current"]}
                           for (state, at), table in zip(marks, tables)]}

    def transparent(self, cell, corner, folder, slews, loads):
        tables, runs = Combinational.edges(folder, cell, corner, {self.enable: 1}, self.data, slews, loads,
                                           self.extracted)
        return Combinational.measure(f"{cell.name} data", cell, corner, self.data, tables, runs)

    # Search each grid point in turn for both data values together, each from its last result
    def constraint(self, task, cell, corner, folder):
        kind = task.kind
        if kind == "pulse":
            points = [(DATA_SLEW, slew) for slew in task.args[0]]
        else:
            points = [(data, clock) for data in task.args[0] for clock in task.args[1]]
        starts = [{"setup": 50e-12, "hold": -40e-12, "pulse": 90e-12}[kind]] * 2
        step = 16e-12
        resolution = RESOLUTION / 2 if kind == "hold" else RESOLUTION
        found = {}
        for data_slew, clock_slew in points:
            where = f"{task.label()} at {data_slew * 1e12:g}/{clock_slew * 1e12:g} ps"
            searches = [search(starts[index], step, resolution, what=f"{where}, D {value}")
                        for index, value in enumerate(VALUES)]
            check_all = self.checks(kind, data_slew, clock_slew, cell, corner, folder)
            starts = lockstep(searches, lambda probes: check_all([(VALUES[index], offset) for index, offset in probes]))
            step = 2e-12
            for value, result in zip(VALUES, starts):
                found[(value, clock_slew) if kind == "pulse" else (value, data_slew, clock_slew)] = result
        return {"values": found}

    # Lay out one constraint run: the drives, load and stop time, and the value that must be stored
    def plan(self, kind, value, data_slew, clock_slew, offset):
        clock_ramp = clock_slew / SLEW_SHARE
        data_ramp = data_slew / SLEW_SHARE
        first = START + max(clock_ramp, data_ramp)
        # Judge a hold at no load, where the outputs move most, and the rest at a fan-out of one
        load = HOLD_LOAD if kind == "hold" else FANOUT_LOAD
        if kind == "pulse":
            opening = first + SHORT
            closing = opening + offset
            clock = Drive(1, [START, opening - clock_ramp / 2, closing - clock_ramp / 2], clock_slew)
            data = Drive(value ^ 1, [first + SHORT / 2], data_slew)
            return {self.enable: clock, self.data: data}, load, closing + JUDGE_AFTER, value

        # Place the clock's closing edge and the data edge by their middles, the earlier one first
        later = offset if kind == "hold" else -offset
        closing = first + max(0.0, -later)
        moving = closing + later
        clock = Drive(1, [closing - clock_ramp / 2], clock_slew)
        data = Drive(value ^ 1, [moving - data_ramp / 2], data_slew)
        expected = value if kind == "setup" else value ^ 1
        return {self.enable: clock, self.data: data}, load, max(closing, moving) + JUDGE_AFTER, expected

    @staticmethod
    def judge(table, cell, corner, kind, expected, stop):
        start = stored(table, cell, START - 1e-12)
        final = stored(table, cell, stop - 1e-12)
        wanted = 1 if expected else -1
        if kind == "hold":
            window = corner.high - corner.low
            return (final * wanted >= 0.5 * abs(start)
                    and excursion(table, cell, corner, START - 1e-12) <= HOLD_MOVE * window)
        return final * wanted >= 0.5 * abs(start)

    # Check several values and offsets of one constraint in one ngspice run
    def checks(self, kind, data_slew, clock_slew, cell, corner, folder):
        def check_all(probes):
            # Fail a pulse of no width without a run, because its closing edge would come before its opening one
            verdicts = [False if kind == "pulse" and offset <= 0 else None for _, offset in probes]
            plans = [self.plan(kind, value, data_slew, clock_slew, offset)
                     for (value, offset), verdict in zip(probes, verdicts) if verdict is None]
            if plans:
                tables = iter(simulate(folder, cell, corner, [(drives, load, stop) for drives, load, stop, _ in plans],
                                       self.extracted))
                plans = iter(plans)
                for index, verdict in enumerate(verdicts):
                    if verdict is None:
                        _, _, stop, expected = next(plans)
                        verdicts[index] = self.judge(next(tables), cell, corner, kind, expected, stop)
            return verdicts

        return check_all

    def check(self, kind, value, data_slew, clock_slew, cell, corner, folder):
        check_all = self.checks(kind, data_slew, clock_slew, cell, corner, folder)
        return lambda offset: check_all([(value, offset)])[0]


class Plain:
    """A cell with no logic: pins and their capacitance only, each input held at its operating point."""

    # Frequency of the capacitance reading, low enough that the bias cell's filter counts in full
    FREQUENCY = 1e6

    def __init__(self, drives, outputs=()):
        self.drives = drives
        self.outputs = outputs

    def tasks(self, cell, corner):
        return [Task(cell.name, corner.name, "pins", ())]

    # Read each input's capacitance from an AC run around the operating point, one input at a time
    def run(self, task, cell, corner, folder):
        paths = netlists(cell)
        found = {}
        for pin, (kind, value) in self.drives.items():
            lines = [f"* {cell.name} {pin} capacitance at {corner.name}", spice.header(corner)]
            lines += [f".include {path}" for path in paths]
            lines += [f"vdd VDD 0 {corner.vdd:g}", "vss VSS 0 0"]
            if kind == "current":
                lines.append(f"i{pin.lower()} VDD {pin} dc {value:g} ac 1")
                admittance = f"1 / v({pin})"
            else:
                lines.append(f"v{pin.lower()} {pin} 0 dc {value:g} ac 1")
                admittance = f"-i(v{pin.lower()})"
            # Start the bias loop near its operating point, because an ideal reference source leaves it no other DC path
            floating = [port for port in cell.ports if port not in ("VDD", "VSS") and self.drives.get(port, ("",))[0] != "voltage"]
            lines += [".nodeset " + " ".join(f"v({port})={TRACK:g}" for port in floating)] if floating else []
            lines += [f"xdut {' '.join(cell.ports)} {cell.name}", ".control", "set wr_singlescale", "set wr_vecnames",
                      f"ac lin 3 {0.5 * self.FREQUENCY:g} {1.5 * self.FREQUENCY:g}",
                      f"let cap = imag({admittance}) / (2 * pi * real(frequency))",
                      "wrdata cap.txt cap", ".endc", ".end", ""]
            (table,) = spice.run(folder, "\n".join(lines), ["cap.txt"])
            capacitance = float(table["cap"][1])
            if not capacitance > 0:
                raise CharacteriseError(f"{cell.name} {pin}: capacitance of {capacitance:g} F at {corner.name}")
            found[pin] = capacitance
        return {"capacitance": found}


# The reference current of the bias fixture, and the bias track near its operating point
REFERENCE = 50e-6
TRACK = 0.5

KINDS = {
    "ucml_buf_x1": Combinational({"Y": "A"}),
    "ucml_mux2": Combinational({"Y": "(S & A1) | (!S & A0)"}),
    "ucml_latch": Latch("D", "CLK"),
    "ucml_bias": Plain({"IREF": ("current", REFERENCE)}, outputs=("VBN",)),
    "ucml_tap": Plain({"VBN": ("voltage", TRACK)}),
}
