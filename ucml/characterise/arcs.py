# Arcs, constraints and states of each kind of cell
import itertools
from dataclasses import dataclass

from . import CharacteriseError
from .bench import SLEW_SHARE, START, Drive, Window, charges, moved, operating, phase, reach, responses, simulate, stored, supply_current

# Index of every delay table: input slew (20-80%) and output load, in s and F
SLEWS = (10e-12, 25e-12, 45e-12, 70e-12, 100e-12, 140e-12, 200e-12, 280e-12)
LOADS = (5e-15, 10e-15, 20e-15, 40e-15, 80e-15, 120e-15)
# Load of one ucml_buf_x1 input, rounded to the nearest index point
FANOUT_LOAD = 30e-15
HOLD_LOAD = 1e-18
# Share of the swing that a holding output may move; a tenth under half, because the move grows only slowly as D comes earlier
HOLD_MOVE = 0.45
# Index of the constraint tables: constrained pin and clock slew
CONSTRAINT_SLEWS = (10e-12, 30e-12, 70e-12, 160e-12)
RESOLUTION = 1e-12
LIMIT = 1e-9
JUDGE_AFTER = 0.4e-9
# Time for the supply to settle after a step, because the bias filter on VBN recovers slowly
SETTLE = 3e-9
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


# Search the least passing value of a monotonic check: doubling steps to a bracket, then halves
def boundary(check, start=0.0, step=16e-12, resolution=RESOLUTION, limit=LIMIT, what="constraint"):
    probe = start
    if check(start):
        low, high = None, start
        while low is None:
            probe -= step
            step *= 2
            if probe < -limit:
                raise CharacteriseError(f"{what}: the cell still works at {probe * 1e12:.1f} ps")
            if check(probe):
                high = probe
            else:
                low = probe
    else:
        low, high = start, None
        while high is None:
            probe += step
            step *= 2
            if probe > limit:
                raise CharacteriseError(f"{what}: the cell still fails at {probe * 1e12:.1f} ps")
            if check(probe):
                high = probe
            else:
                low = probe
    while high - low > resolution:
        middle = 0.5 * (low + high)
        if check(middle):
            high = middle
        else:
            low = middle
    return high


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
                for slew in SLEWS:
                    found.append(Task(cell.name, corner.name, "arc", (pin, state, slew)))
        found.append(Task(cell.name, corner.name, "states", ()))
        return found

    def run(self, task, cell, corner, folder):
        if task.kind == "states":
            return self.states(cell, corner, folder)
        pin, state, slew = task.args
        runs = []
        for load in task.loads:
            step = phase([slew], [load])
            drives = {name: Drive(value) for name, value in state}
            drives[pin] = Drive(0, [START, START + step], slew)
            runs.append((drives, load, START + step + reach(slew, load)))

        # Add a run that holds the input high, for the steady state between the two edges
        steady = {name: Drive(value) for name, value in state}
        steady[pin] = Drive(1)
        tables = simulate(folder, cell, corner, runs + [(steady, task.loads[0], QUIET)])
        high = operating(tables[-1], cell, 0.0)
        found, caps = [], None
        for (drives, load, stop), table in zip(runs, tables):
            low = operating(table, cell, 0.0)
            edges = drives[pin].edges
            windows = [Window(edges[0], edges[1], drives[pin].middle(edges[0]), edges[0] + reach(slew, load), low, high),
                       Window(edges[1], stop, drives[pin].middle(edges[1]), stop, high, low)]
            found += [{**response, "load": load} for response in responses(table, cell, corner, windows)]
            if caps is None:
                caps = [charges(table, cell, corner, pin, window.start, window.end) for window in windows]
        if not any(response["pin"] in cell.outputs for response in found):
            raise CharacteriseError(f"{task.label()}: no output switches")
        return {"responses": found, "rise_cap": caps[0], "fall_cap": caps[1]}

    # Read the supply at the operating point of every input vector
    def states(self, cell, corner, folder):
        vectors = list(itertools.product((0, 1), repeat=len(cell.inputs)))
        runs = [({pin: Drive(value) for pin, value in zip(cell.inputs, vector)}, LOADS[0], QUIET) for vector in vectors]
        tables = simulate(folder, cell, corner, runs)
        return {"states": [{"state": dict(zip(cell.inputs, vector)), "current": supply_current(table, 0.0)}
                           for vector, table in zip(vectors, tables)]}


class Latch:
    """A level-sensitive latch: the output follows data while enable is 1 and holds while it is 0."""

    def __init__(self, data, enable):
        self.data = data
        self.enable = enable

    def tasks(self, cell, corner):
        found = []
        for slew in SLEWS:
            found.append(Task(cell.name, corner.name, "clock", (slew,)))
            found.append(Task(cell.name, corner.name, "data", (slew,)))
        for kind in ("setup", "hold"):
            for value in (1, 0):
                found.append(Task(cell.name, corner.name, kind, (value, CONSTRAINT_SLEWS, CONSTRAINT_SLEWS)))
        for value in (1, 0):
            found.append(Task(cell.name, corner.name, "pulse", (value, CONSTRAINT_SLEWS)))
        found.append(Task(cell.name, corner.name, "states", ()))
        return found

    def run(self, task, cell, corner, folder):
        if task.kind == "states":
            return self.states(cell, corner, folder)
        if task.kind == "clock":
            return self.clock(cell, corner, folder, task.args[0], task.loads)
        if task.kind == "data":
            return self.transparent(cell, corner, folder, task.args[0], task.loads)
        return self.constraint(task, cell, corner, folder)

    # Store 1, close, take 0 at the next rising clock, then 1 again; D moves only while the latch holds
    def clock(self, cell, corner, folder, slew, loads):
        runs = []
        for load in loads:
            step = phase([slew], [load])
            # Let the bias settle after each D step, so that the clock edges start from a steady hold
            data_edges = [START + SHORT, START + 2 * SHORT + SETTLE + step]
            clock_edges = [START, data_edges[0] + SETTLE, data_edges[0] + SETTLE + step, data_edges[1] + SETTLE]
            drives = {self.enable: Drive(1, clock_edges, slew), self.data: Drive(1, data_edges, 30e-12)}
            runs.append((drives, load, clock_edges[-1] + reach(slew, load)))
        steady = {self.enable: Drive(1), self.data: Drive(0)}
        tables = simulate(folder, cell, corner, runs + [(steady, loads[0], QUIET)])
        low = operating(tables[-1], cell, 0.0)
        found = []
        for (drives, load, stop), table in zip(runs, tables):
            clock = drives[self.enable]
            edges = clock.edges
            start = operating(table, cell, 0.0)
            windows = [Window(edges[1], edges[2], clock.middle(edges[1]), edges[1] + reach(slew, load), after=low),
                       Window(edges[3], stop, clock.middle(edges[3]), stop, after=start)]
            found += [{**response, "load": load} for response in responses(table, cell, corner, windows)]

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
        tables = simulate(folder, cell, corner, runs)
        return {"states": [{"state": state, "current": supply_current(table, at)}
                           for (state, at), table in zip(marks, tables)]}

    def transparent(self, cell, corner, folder, slew, loads):
        runs = []
        for load in loads:
            step = phase([slew], [load])
            drives = {self.enable: Drive(1), self.data: Drive(0, [START, START + step], slew)}
            runs.append((drives, load, START + step + reach(slew, load)))
        steady = {self.enable: Drive(1), self.data: Drive(1)}
        tables = simulate(folder, cell, corner, runs + [(steady, loads[0], QUIET)])
        high = operating(tables[-1], cell, 0.0)
        found, caps = [], None
        for (drives, load, stop), table in zip(runs, tables):
            data = drives[self.data]
            edges = data.edges
            low = operating(table, cell, 0.0)
            windows = [Window(edges[0], edges[1], data.middle(edges[0]), edges[0] + reach(slew, load), low, high),
                       Window(edges[1], stop, data.middle(edges[1]), stop, high, low)]
            found += [{**response, "load": load} for response in responses(table, cell, corner, windows)]
            if caps is None:
                caps = [charges(table, cell, corner, self.data, window.start, window.end) for window in windows]
        return {"responses": found, "rise_cap": caps[0], "fall_cap": caps[1]}

    # Search each grid point in turn, starting from the last point's result
    def constraint(self, task, cell, corner, folder):
        value = task.args[0]
        if task.kind == "pulse":
            points = [(30e-12, slew) for slew in task.args[1]]
        else:
            points = [(data, clock) for data in task.args[1] for clock in task.args[2]]
        start = {"setup": 50e-12, "hold": -40e-12, "pulse": 90e-12}[task.kind]
        step = 16e-12
        resolution = RESOLUTION / 2 if task.kind == "hold" else RESOLUTION
        found = {}
        for data_slew, clock_slew in points:
            check = self.check(task.kind, value, data_slew, clock_slew, cell, corner, folder)
            start = boundary(check, start, step, resolution, what=f"{task.label()} at {data_slew * 1e12:g}/{clock_slew * 1e12:g} ps")
            step = 4e-12
            found[clock_slew if task.kind == "pulse" else (data_slew, clock_slew)] = start
        return {"values": found}

    # Build the pass or fail run of one constraint at one offset
    def check(self, kind, value, data_slew, clock_slew, cell, corner, folder):
        clock_ramp = clock_slew / SLEW_SHARE
        data_ramp = data_slew / SLEW_SHARE
        first = START + max(clock_ramp, data_ramp)
        # Judge a hold at no load, where the outputs move most, and the rest at a fan-out of one
        load = HOLD_LOAD if kind == "hold" else FANOUT_LOAD

        def run(offset):
            # Fail a pulse of no width without a run, because its closing edge would come before its opening one
            if kind == "pulse" and offset <= 0:
                return False
            if kind == "pulse":
                opening = first + SHORT
                closing = opening + offset
                clock = Drive(1, [START, opening - clock_ramp / 2, closing - clock_ramp / 2], clock_slew)
                data = Drive(value ^ 1, [first + SHORT / 2], data_slew)
                expected, stop = value, closing + JUDGE_AFTER
            else:
                # Place the clock's closing edge and the data edge by their middles, the earlier one first
                later = offset if kind == "hold" else -offset
                closing = first + max(0.0, -later)
                moving = closing + later
                clock = Drive(1, [closing - clock_ramp / 2], clock_slew)
                data = Drive(value ^ 1, [moving - data_ramp / 2], data_slew)
                expected = value if kind == "setup" else value ^ 1
                stop = max(closing, moving) + JUDGE_AFTER
            (table,) = simulate(folder, cell, corner, [({self.enable: clock, self.data: data}, load, stop)])
            start = stored(table, cell, START - 1e-12)
            final = stored(table, cell, stop - 1e-12)
            wanted = 1 if expected else -1
            if kind == "hold":
                return final * wanted >= 0.5 * abs(start) and moved(table, cell, START - 1e-12) <= HOLD_MOVE * abs(start)
            return final * wanted >= 0.5 * abs(start)

        return run


# ucml_bias and ucml_tap have no timing and stay out of the libraries; their benches judge them
KINDS = {
    "ucml_buf_x1": Combinational({"Y": "A"}),
    "ucml_mux2": Combinational({"Y": "(S & A1) | (!S & A0)"}),
    "ucml_latch": Latch("D", "CLK"),
}
