# Liberty contents from the characterisation results
from dataclasses import dataclass, field

from . import CharacteriseError, hardened
from .arcs import CONSTRAINT_SLEWS, LOADS, SLEWS, Combinational, Latch, Plain, condition, worst


@dataclass
class Timing:
    pin: str
    related: str
    kind: str
    sense: str = ""
    tables: dict = field(default_factory=dict)


@dataclass
class CellModel:
    name: str
    area: float
    pins: dict = field(default_factory=dict)
    timings: list = field(default_factory=list)
    power: list = field(default_factory=list)
    leakage: list = field(default_factory=list)
    latch: tuple = ()
    plain: bool = False


def _grid(responses, pin, rising, slews=SLEWS, loads=LOADS, what=""):
    delay, transition, energy = [], [], []
    for slew in slews:
        rows = ([], [], [])
        for load in loads:
            found = [item for item in responses
                     if item["pin"] == pin and item["rising"] == rising and item["slew_in"] == slew
                     and item["load"] == load]
            if not found:
                sense = "rise" if rising else "fall"
                raise CharacteriseError(f"{what}: no {pin} {sense} at {slew * 1e12:g} ps and {load * 1e15:g} fF")
            # Take the delay and energy of the slowest side state, and the slowest slew of any
            pick = worst(found)
            rows[0].append(pick["delay"])
            rows[1].append(worst(found, "slew")["slew"])
            rows[2].append(pick["energy"])
        delay.append(rows[0])
        transition.append(rows[1])
        energy.append(rows[2])
    return delay, transition, energy


def _sense(responses, pin, input_edge_rising):
    senses = set()
    for item in responses:
        if item["pin"] != pin:
            continue
        rose_with_input = item["rising"] == input_edge_rising(item)
        senses.add("positive_unate" if rose_with_input else "negative_unate")
    return senses.pop() if len(senses) == 1 else "non_unate"


def _arc_timings(cell, responses, related, kind, rising_input, what):
    timings, power = [], []
    for true in cell.outputs:
        for pin in (true, cell.complement[true]):
            rise = _grid(responses, pin, True, what=what)
            fall = _grid(responses, pin, False, what=what)
            sense = _sense(responses, pin, rising_input) if kind == "combinational" else "non_unate"
            timings.append(Timing(pin, related, kind, sense, {
                "cell_rise": rise[0], "rise_transition": rise[1],
                "cell_fall": fall[0], "fall_transition": fall[1]}))
            if pin == true:
                power.append(Timing(pin, related, "power", "", {"rise_power": rise[2], "fall_power": fall[2]}))
    return timings, power


def _capacitance(model, cell, results):
    for pin in cell.inputs:
        partner = cell.complement[pin]
        rises = {pin: [], partner: []}
        falls = {pin: [], partner: []}
        for result in results:
            if pin not in result.get("rise_cap", {}):
                continue
            rises[pin].append(result["rise_cap"][pin])
            falls[pin].append(result["fall_cap"][pin])
            rises[partner].append(result["fall_cap"][partner])
            falls[partner].append(result["rise_cap"][partner])
        for name in (pin, partner):
            if not rises[name]:
                raise CharacteriseError(f"{cell.name}: no capacitance measured on {name}")
            rise, fall = max(rises[name]), max(falls[name])
            model.pins[name].update(capacitance=0.5 * (rise + fall), rise_capacitance=rise, fall_capacitance=fall)


def _leakage(model, corner, states):
    for entry in states:
        model.leakage.append((condition(entry["state"]), corner.vdd * entry["current"]))


# Top of the slew index of each pin of a timing group: the related pin's, and a constraint's own pin too
def _slew_tops(timing):
    if timing.kind in ("combinational", "rising_edge"):
        return {timing.related: SLEWS[-1]}
    if timing.kind == "min_pulse_width":
        return {timing.related: CONSTRAINT_SLEWS["pulse"][-1]}
    kind = timing.kind.split("_")[0]
    return {timing.pin: CONSTRAINT_SLEWS[kind][-1], timing.related: CONSTRAINT_SLEWS[kind][-1]}


# Limit every input to the lowest slew top among its tables, and every output to the top load, so no table is read past its grid
def _limits(model, cell):
    tops = {}
    for timing in model.timings:
        for pin, top in _slew_tops(timing).items():
            tops[pin] = min(top, tops.get(pin, top))
    for pin in cell.inputs:
        if pin not in tops:
            raise CharacteriseError(f"{cell.name}: no table uses {pin}")
        for name in (pin, cell.complement[pin]):
            model.pins[name]["max_transition"] = tops[pin]
    for pin in cell.outputs:
        for name in (pin, cell.complement[pin]):
            if not any(timing.pin == name and timing.kind in ("combinational", "rising_edge") for timing in model.timings):
                raise CharacteriseError(f"{cell.name}: no delay table drives {name}")
            model.pins[name]["max_capacitance"] = LOADS[-1]


# Gather the results of every task of one cell at one corner into its Liberty model
def build(cell, corner, kind, area, results):
    model = CellModel(cell.name, area)
    if isinstance(kind, Plain):
        (result,) = results.values()
        model.plain = True
        for pin in kind.drives:
            model.pins[pin] = {"direction": "input", "capacitance": result["capacitance"][pin]}
        for pin in kind.outputs:
            model.pins[pin] = {"direction": "output"}
        return model

    for pin in cell.inputs:
        model.pins[pin] = {"direction": "input"}
        model.pins[cell.complement[pin]] = {"direction": "input"}
    for pin in cell.outputs:
        model.pins[pin] = {"direction": "output"}
        model.pins[cell.complement[pin]] = {"direction": "output"}
    model.pins["VBN"] = {"direction": "input"}

    if isinstance(kind, Combinational):
        for pin in cell.inputs:
            responses = [item for task, result in results.items()
                         if task.kind == "arc" and task.args[0] == pin for item in result["responses"]]
            timings, power = _arc_timings(cell, responses, pin, "combinational",
                                          lambda item: item["edge"] == 0, f"{cell.name} {pin}")
            model.timings += timings
            model.power += power
        for true, function in kind.functions.items():
            model.pins[true]["function"] = function
            model.pins[cell.complement[true]]["function"] = f"!({function})"
        _capacitance(model, cell, [result for task, result in results.items() if task.kind == "arc"])
        (states,) = [result["states"] for task, result in results.items() if task.kind == "states"]
        _leakage(model, corner, states)
    elif isinstance(kind, Latch):
        true = cell.outputs[0]
        model.latch = ("IQ", "IQN", kind.enable, kind.data)
        model.pins[true]["function"] = "IQ"
        model.pins[cell.complement[true]]["function"] = "IQN"
        model.pins[kind.enable]["clock"] = True
        for task_kind, related, timing_type in (("data", kind.data, "combinational"),
                                                 ("clock", kind.enable, "rising_edge")):
            responses = [item for task, result in results.items()
                         if task.kind == task_kind for item in result["responses"]]
            timings, power = _arc_timings(cell, responses, related, timing_type,
                                          lambda item: item["edge"] == 0, f"{cell.name} {related}")
            if task_kind == "clock":
                for timing in timings:
                    timing.sense = "non_unate"
            model.timings += timings
            model.power += power
        for task_kind, timing_type in (("setup", "setup_falling"), ("hold", "hold_falling")):
            slews = CONSTRAINT_SLEWS[task_kind]
            values = results[_find(results, task_kind, (slews, slews))]["values"]
            if task_kind == "hold":
                values = hardened.fill(values, _hardened(results), slews, slews)
            tables = {name: [[values[(value, data_slew, clock_slew)] for clock_slew in slews] for data_slew in slews]
                      for value, name in ((1, "rise_constraint"), (0, "fall_constraint"))}
            model.timings.append(Timing(kind.data, kind.enable, timing_type, "", tables))
        pulses = results[_find(results, "pulse", (CONSTRAINT_SLEWS["pulse"],))]["values"]
        widths = [max(pulses[(value, slew)] for value in (1, 0)) for slew in CONSTRAINT_SLEWS["pulse"]]
        model.timings.append(Timing(kind.enable, kind.enable, "min_pulse_width", "", {"rise_constraint": [widths]}))
        _capacitance(model, cell, [result for task, result in results.items() if task.kind in ("data", "clock")])
        (states,) = [result["states"] for task, result in results.items() if task.kind == "states"]
        _leakage(model, corner, states)
    else:
        raise CharacteriseError(f"{cell.name}: no way to characterise a {type(kind).__name__}")
    _limits(model, cell)
    return model


# Every hardened hold that was measured, over the clock slews of its tasks
def _hardened(results):
    found = {}
    for task, result in results.items():
        if task.kind == "hardened":
            found.update(result["values"])
    if not found:
        raise CharacteriseError("no hardened hold was measured")
    return found


def _find(results, kind, args):
    for task in results:
        if task.kind == kind and task.args == args:
            return task
    raise CharacteriseError(f"no {kind} result for {args}")
