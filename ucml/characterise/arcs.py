# Arcs, constraints and states of each kind of cell
import itertools
from dataclasses import dataclass

from . import CharacteriseError
from .bench import SLEW_SHARE, START, Drive, charges, moved, phase, responses, simulate, stored, supply_current

# Index of every delay table: input slew (20-80%) and output load, in s and F
SLEWS = (10e-12, 40e-12, 90e-12, 160e-12, 280e-12)
LOADS = (5e-15, 15e-15, 30e-15, 60e-15, 120e-15)
# Load of one ucml_buf_x1 input, rounded to the nearest index point
FANOUT_LOAD = 30e-15
HOLD_LOAD = 1e-18
# Share of the swing that a holding output may move; a tenth under half, because the move grows only slowly as D comes earlier
HOLD_MOVE = 0.45
# Index of the constraint tables: constrained pin and clock slew
CONSTRAINT_SLEWS = (10e-12, 60e-12, 160e-12)
RESOLUTION = 1e-12
LIMIT = 1e-9
JUDGE_AFTER = 0.6e-9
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
        loads = task.loads
        step = phase([slew], loads)
        edges = [START, START + step]
        stop = START + 2 * step
        drives = {name: Drive(value) for name, value in state}
        drives[pin] = Drive(0, edges, slew)
        tables = simulate(folder, cell, corner, drives, loads, stop)
        windows = [(edges[0], edges[1], drives[pin].middle(edges[0])),
                   (edges[1], stop, drives[pin].middle(edges[1]))]
        found = []
        for load, table in zip(loads, tables):
            for response in responses(table, cell, corner, windows):
                found.append({**response, "load": load})
        if not any(response["pin"] in cell.outputs for response in found):
            raise CharacteriseError(f"{task.label()}: no output switches")
        caps = [charges(tables[0], cell, corner, pin, *windows[number][:2]) for number in (0, 1)]
        return {"responses": found, "rise_cap": caps[0], "fall_cap": caps[1]}

    # Step through every input vector in Gray order and read the settled supply current and outputs
    def states(self, cell, corner, folder):
        vectors = [tuple((index ^ (index >> 1)) >> bit & 1 for bit in range(len(cell.inputs)))
                   for index in range(2 ** len(cell.inputs))]
        drives = {pin: Drive(0, [], 30e-12) for pin in cell.inputs}
        times = []
        for number in range(1, len(vectors)):
            start = START + number * SHORT
            for bit, pin in enumerate(cell.inputs):
                if vectors[number][bit] != vectors[number - 1][bit]:
                    drives[pin].edges.append(start)
            times.append(start)
        stop = START + len(vectors) * SHORT
        (table,) = simulate(folder, cell, corner, drives, [LOADS[0]], stop)
        found = []
        for number, vector in enumerate(vectors):
            at = START + (number + 1) * SHORT - 1e-12
            found.append({"state": dict(zip(cell.inputs, vector)), "current": supply_current(table, at)})
        return {"states": found}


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
                for data_slew in CONSTRAINT_SLEWS:
                    for clock_slew in CONSTRAINT_SLEWS:
                        found.append(Task(cell.name, corner.name, kind, (value, data_slew, clock_slew)))
        for value in (1, 0):
            for slew in CONSTRAINT_SLEWS:
                found.append(Task(cell.name, corner.name, "pulse", (value, slew)))
        return found

    def run(self, task, cell, corner, folder):
        if task.kind == "clock":
            return self.clock(cell, corner, folder, *task.args, task.loads)
        if task.kind == "data":
            return self.transparent(cell, corner, folder, *task.args, task.loads)
        check = self.check(task, cell, corner, folder)
        start = {"setup": 50e-12, "hold": -40e-12, "pulse": 90e-12}[task.kind]
        return {"value": boundary(check, start, what=task.label())}

    # Store 1, close, take 0 at the next rising clock, then 1 again; D moves only while the latch holds
    def clock(self, cell, corner, folder, slew, loads):
        step = phase([slew], loads)
        clock_edges = [START, START + 2 * SHORT, START + 2 * SHORT + step, START + 4 * SHORT + step]
        data_edges = [START + SHORT, START + 3 * SHORT + step]
        stop = clock_edges[-1] + step
        drives = {self.enable: Drive(1, clock_edges, slew), self.data: Drive(1, data_edges, 30e-12)}
        tables = simulate(folder, cell, corner, drives, loads, stop)
        clock = drives[self.enable]
        windows = [(clock_edges[1], clock_edges[2], clock.middle(clock_edges[1])),
                   (clock_edges[3], stop, clock.middle(clock_edges[3]))]
        found = []
        for load, table in zip(loads, tables):
            for response in responses(table, cell, corner, windows):
                found.append({**response, "load": load})
        rise_cap = charges(tables[0], cell, corner, self.enable, clock_edges[1], clock_edges[2])
        fall_cap = charges(tables[0], cell, corner, self.enable, clock_edges[2], data_edges[1])
        caps = [rise_cap, fall_cap]

        # Read the supply at the end of each of the six states that the sequence visits
        ends = [(clock_edges[0], 1, 1, 1), (data_edges[0], 0, 1, 1), (clock_edges[1], 0, 0, 1),
                (clock_edges[2], 1, 0, 0), (data_edges[1], 0, 0, 0), (clock_edges[3], 0, 1, 0)]
        states = [{"state": {self.enable: enable, self.data: data, cell.outputs[0]: output},
                   "current": supply_current(tables[0], at - 1e-12)} for at, enable, data, output in ends]
        return {"responses": found, "rise_cap": caps[0], "fall_cap": caps[1], "states": states}

    def transparent(self, cell, corner, folder, slew, loads):
        step = phase([slew], loads)
        edges = [START, START + step]
        stop = START + 2 * step
        drives = {self.enable: Drive(1), self.data: Drive(0, edges, slew)}
        tables = simulate(folder, cell, corner, drives, loads, stop)
        data = drives[self.data]
        windows = [(edges[0], edges[1], data.middle(edges[0])), (edges[1], stop, data.middle(edges[1]))]
        found = []
        for load, table in zip(loads, tables):
            for response in responses(table, cell, corner, windows):
                found.append({**response, "load": load})
        caps = [charges(tables[0], cell, corner, self.data, *windows[number][:2]) for number in (0, 1)]
        return {"responses": found, "rise_cap": caps[0], "fall_cap": caps[1]}

    # Build the pass or fail run of one constraint at one offset
    def check(self, task, cell, corner, folder):
        kind = task.kind
        if kind == "pulse":
            value, clock_slew = task.args
            data_slew = 30e-12
        else:
            value, data_slew, clock_slew = task.args
        clock_ramp = clock_slew / SLEW_SHARE
        data_ramp = data_slew / SLEW_SHARE
        first = START + max(clock_ramp, data_ramp)
        # Judge a hold at the lightest load, where the outputs move most, and the rest at a fan-out of one
        load = HOLD_LOAD if kind == "hold" else FANOUT_LOAD

        def run(offset):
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
            (table,) = simulate(folder, cell, corner, {self.enable: clock, self.data: data}, [load], stop)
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
