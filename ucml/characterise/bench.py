# Decks and measurements of one cell at one corner
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import CharacteriseError
from . import spice
from ..upset import strike_current
from .waves import crossing, edge, integral, value_at

SLEW_SHARE = 0.6
TSTEP = "10p"
TMAX = "40p"
OPTIONS = ".option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1e-9"
START = 100e-12
EXTRACTED = Path("build/extracted")
# Strike waveform points after its start, closer together where the current rises
STRIKE_POINTS = sorted({0.0} | {1.5e-9 * (step / 48) ** 2 for step in range(1, 49)})


@dataclass
class Drive:
    """A differential input: its value at 0 and the times of its later edges, each toggling it."""
    initial: int
    edges: list = field(default_factory=list)
    slew: float = 30e-12

    @property
    def ramp(self):
        return self.slew / SLEW_SHARE

    # Return the time at which the edge starting at t crosses the middle of the window
    def middle(self, start):
        return start + 0.5 * self.ramp


def netlists(cell, extracted=EXTRACTED):
    names = [cell.name] + [line.split()[-1] for line in cell.fixture.splitlines()
                           if line.strip().lower().startswith("x")]
    paths = []
    for name in dict.fromkeys(names):
        path = Path(extracted) / f"{name}.spice"
        if not path.is_file():
            raise CharacteriseError(f"{path}: no extracted netlist (run make cells)")
        paths.append(path.resolve())
    first = ("\n" + paths[0].read_text().lower()).split("\n.subckt ", 1)
    if len(first) != 2 or first[1].split("\n", 1)[0].split()[1:] != [port.lower() for port in cell.ports]:
        raise CharacteriseError(f"{paths[0]}: the subcircuit's ports are not {' '.join(cell.ports)}")
    return paths


def _points(levels, drive, stop):
    low, high = levels
    slope = (high - low) / drive.ramp
    points = [(0.0, levels[drive.initial])]
    value = drive.initial
    for start in drive.edges:
        # Turn an edge that starts before the last one ends from where that one got to
        time, level = points[-1]
        if start > time:
            points.append((start, level))
        else:
            level = level + (start - time) * (slope if value else -slope) if len(points) > 1 else level
            points[-1] = (start, level)
        value ^= 1
        target = levels[value]
        points.append((start + abs(target - level) / slope, target))
    points.append((max(stop, points[-1][0] + 1e-12), levels[value]))

    # Drop a point that prints at the time of the one before, because ngspice only warns of it
    kept = []
    for time, level in points:
        if not kept or f"{time * 1e12:.4f}" != f"{kept[-1][0] * 1e12:.4f}":
            kept.append((time, level))
    return kept


def _pwl(levels, drive, stop):
    return " ".join(f"{time * 1e12:.4f}p {level:.6f}" for time, level in _points(levels, drive, stop))


def _vector(levels, drive, stop):
    return " ".join(f"{time * 1e12:.4f}e-12 {level:.6f}" for time, level in _points(levels, drive, stop))


def _sources(cell, drives):
    for pin in cell.inputs:
        drive = drives[pin]
        yield pin, drive
        yield cell.complement[pin], Drive(drive.initial ^ 1, drive.edges, drive.slew)


# Write a deck that runs once for each set of drives, load and stop time, every output loaded alike; a run may add a
# strike (net, time, charge in C) drawn out of one output into ground
def deck(cell, corner, paths, runs, header=True):
    levels = (corner.low, corner.high)
    lines = [f"* {cell.name} at {corner.name}"] + ([spice.header(corner)] if header else [])
    lines += [f".include {path}" for path in paths]
    lines += [f"vdd VDD 0 {corner.vdd:g}", "vss VSS 0 0", cell.fixture, OPTIONS]
    drives, load, stop = runs[0][:3]
    for pin, drive in _sources(cell, drives):
        lines.append(f"v{pin.lower()} {pin} 0 pwl({_pwl(levels, drive, stop)})")
    lines.append(f"xdut {' '.join(cell.ports)} {cell.name}")
    pins = [pin for true in cell.outputs for pin in (true, cell.complement[true])]
    lines += [f"c{pin.lower()} {pin} 0 {load:.6g}" for pin in pins]

    # Strike sources, each through a meter so that the delivered charge can be read back
    struck = sorted({run[3][0] for run in runs if len(run) > 3 and run[3]})
    unknown = [net for net in struck if net not in pins]
    if unknown:
        raise CharacteriseError(f"{cell.name}: cannot strike {unknown[0]}, which is not an output")
    for net in struck:
        lines += [f"istrike_{net.lower()} {net} strike_{net.lower()} pwl(0 0 1e-9 0)",
                  f"vstrike_{net.lower()} strike_{net.lower()} 0 0"]
    vectors = ["v(" + pin + ")" for pin in pins] + ["i(vdd)"]
    vectors += [f"i(v{pin.lower()})" for pin, _ in _sources(cell, drives)]
    vectors += [f"i(vstrike_{net.lower()})" for net in struck]
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    tables = []
    for index, run in enumerate(runs):
        drives, load, stop = run[:3]
        strike = run[3] if len(run) > 3 else None
        if index:
            lines += [f"alter @v{pin.lower()}[pwl] = [ {_vector(levels, drive, stop)} ]"
                      for pin, drive in _sources(cell, drives)]
            lines += [f"alter c{pin.lower()} {load:.6g}" for pin in pins]
        for net in struck:
            points = strike_points(strike[2], strike[1]) if strike and strike[0] == net else [(0.0, 0.0), (1e-9, 0.0)]
            lines.append(f"alter @istrike_{net.lower()}[pwl] = [ "
                         + " ".join(f"{time * 1e12:.4f}e-12 {value:.6g}" for time, value in points) + " ]")
        lines += [f"tran {TSTEP} {stop * 1e12:.4f}p 0 {TMAX}", f"wrdata run{index}.txt {' '.join(vectors)}",
                  "destroy all"]
        tables.append(f"run{index}.txt")
    lines += [".endc", ".end", ""]
    return "\n".join(lines), tables


# Points of the double-exponential strike current from its start on, in s and A
def strike_points(charge, at):
    return [(0.0, 0.0), (at, 0.0)] + [(at + since, strike_current(charge, since)) for since in STRIKE_POINTS[1:]]


# Simulate runs on the extracted netlists with the kit's models, or on given files that hold both
def simulate(folder, cell, corner, runs, extracted=EXTRACTED, includes=None):
    if includes is None:
        text, tables = deck(cell, corner, netlists(cell, extracted), runs)
    else:
        text, tables = deck(cell, corner, includes, runs, header=False)
    return spice.run(folder, text, tables)


# Time for an output to pass 80% of its swing, when its final level is known from elsewhere
def reach(slew, load, spans=3.5):
    return slew / SLEW_SHARE + spans * 1.6e3 * (load + 40e-15) + 120e-12


# Read the levels of every output and the supply current of a run at a time
def operating(table, cell, at):
    time = table["time"]
    levels = {pin: value_at(time, table[f"v({pin})"], at)
              for true in cell.outputs for pin in (true, cell.complement[true])}
    return {**levels, "current": -value_at(time, table["i(vdd)"], at)}


@dataclass
class Window:
    """One input edge and what follows it, up to the next edge or the end of the run."""
    start: float
    end: float
    input_time: float
    closing: float = None
    before: dict = None
    after: dict = None


# Measure every output edge in each window: delay and slew between the steady levels, and the energy drawn
def responses(table, cell, corner, windows):
    time = table["time"]
    supply = -table["i(vdd)"]
    found = []
    for number, window in enumerate(windows):
        before = window.before or operating(table, cell, window.start - 1e-12)
        after = window.after or operating(table, cell, window.end - 1e-12)
        closing = window.closing or window.end
        charge = (integral(time, supply - before["current"], window.start, window.input_time)
                  + integral(time, supply - after["current"], window.input_time, closing))
        for true in cell.outputs:
            for pin in (true, cell.complement[true]):
                if abs(after[pin] - before[pin]) < 0.5 * (corner.high - corner.low):
                    continue
                rising, delay, slew = edge(time, table[f"v({pin})"], before[pin], after[pin], window.start,
                                           window.input_time, pin)
                found.append({"edge": number, "pin": pin, "rising": rising, "delay": delay, "slew": slew,
                              "energy": corner.vdd * charge, "swing": abs(after[pin] - before[pin])})
    return found


# Measure the charge that each input source delivers over one edge, as capacitance
def charges(table, cell, corner, pin, start, end):
    time = table["time"]
    window = corner.high - corner.low
    found = {}
    for name in (pin, cell.complement[pin]):
        charge = -integral(time, table[f"i(v{name.lower()})"], start, end)
        found[name] = abs(charge) / window
    return found


# Return the stored differential of a latch at a time, signed as the true output
def stored(table, cell, at):
    true = cell.outputs[0]
    time = table["time"]
    return value_at(time, table[f"v({true})"], at) - value_at(time, table[f"v({cell.complement[true]})"], at)


# Return the furthest that any output goes past its legal level towards the other one, from a time on
def excursion(table, cell, corner, since):
    time = table["time"]
    middle = 0.5 * (corner.low + corner.high)
    furthest = 0.0
    for true in cell.outputs:
        for pin in (true, cell.complement[true]):
            wave = table[f"v({pin})"][time >= since]
            if value_at(time, table[f"v({pin})"], since) > middle:
                furthest = max(furthest, corner.high - float(np.min(wave)))
            else:
                furthest = max(furthest, float(np.max(wave)) - corner.low)
    return furthest
