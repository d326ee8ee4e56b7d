# Decks and measurements of one cell at one corner
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import CharacteriseError
from . import spice
from .waves import crossing, edge, integral, value_at

SLEW_SHARE = 0.6
TSTEP = "5p"
TMAX = "10p"
OPTIONS = ".option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1e-9"
START = 100e-12
EXTRACTED = Path("build/extracted")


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
    first = paths[0].read_text().lower().split("\n.subckt ", 1)
    if len(first) != 2 or first[1].split("\n", 1)[0].split()[1:] != [port.lower() for port in cell.ports]:
        raise CharacteriseError(f"{paths[0]}: the subcircuit's ports are not {' '.join(cell.ports)}")
    return paths


def _pwl(levels, drive, stop):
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
    return " ".join(f"{time * 1e12:.4f}p {level:.6f}" for time, level in points)


# Write a deck that drives the cell's inputs and loads every output alike, once for each load
def deck(cell, corner, paths, drives, loads, stop):
    levels = (corner.low, corner.high)
    lines = [f"* {cell.name} at {corner.name}", spice.header(corner)]
    lines += [f".include {path}" for path in paths]
    lines += [f"vdd VDD 0 {corner.vdd:g}", "vss VSS 0 0", cell.fixture, OPTIONS]
    for pin in cell.inputs:
        drive = drives[pin]
        lines.append(f"v{pin.lower()} {pin} 0 pwl({_pwl(levels, drive, stop)})")
        inverse = Drive(drive.initial ^ 1, drive.edges, drive.slew)
        partner = cell.complement[pin]
        lines.append(f"v{partner.lower()} {partner} 0 pwl({_pwl(levels, inverse, stop)})")
    lines.append(f"xdut {' '.join(cell.ports)} {cell.name}")
    pins = [pin for true in cell.outputs for pin in (true, cell.complement[true])]
    lines += [f"c{pin.lower()} {pin} 0 {loads[0]:.6g}" for pin in pins]
    vectors = ["v(" + pin + ")" for pin in pins] + ["i(vdd)"]
    vectors += [f"i(v{pin.lower()})" for true in cell.inputs for pin in (true, cell.complement[true])]
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    tables = []
    for index, load in enumerate(loads):
        if index:
            lines += [f"alter c{pin.lower()} {load:.6g}" for pin in pins]
        lines += [f"tran {TSTEP} {stop * 1e12:.4f}p 0 {TMAX}", f"wrdata load{index}.txt {' '.join(vectors)}"]
        tables.append(f"load{index}.txt")
    lines += [".endc", ".end", ""]
    return "\n".join(lines), tables


def simulate(folder, cell, corner, drives, loads, stop, extracted=EXTRACTED):
    text, tables = deck(cell, corner, netlists(cell, extracted), drives, loads, stop)
    return spice.run(folder, text, tables)


# Settle time of a resistor-loaded output into a load
def settle(load):
    return 6 * 1.6e3 * (load + 25e-15) + 150e-12


def phase(slews, loads):
    return max(slews) / SLEW_SHARE + settle(max(loads))


# Measure every output edge in each window after an input edge: delay, slew and the energy drawn
def responses(table, cell, corner, windows):
    time = table["time"]
    supply = -table["i(vdd)"]
    found = []
    for number, (start, end, input_time) in enumerate(windows):
        quiet = end - 1e-12
        energy = corner.vdd * transition_charge(time, supply, start, end, input_time)
        for true in cell.outputs:
            for pin in (true, cell.complement[true]):
                wave = table[f"v({pin})"]
                before = value_at(time, wave, start - 1e-12)
                after = value_at(time, wave, quiet)
                if abs(after - before) < 0.5 * (corner.high - corner.low):
                    continue
                rising, delay, slew = edge(time, wave, before, after, start, input_time, pin)
                found.append({"edge": number, "pin": pin, "rising": rising, "delay": delay,
                              "slew": slew, "energy": energy, "swing": abs(after - before)})
    return found


# Integrate a supply current less its static level, taken before the input's middle and after it
def transition_charge(time, supply, start, end, middle):
    before = value_at(time, supply, start - 1e-12)
    after = value_at(time, supply, end - 1e-12)
    return integral(time, supply - before, start, middle) + integral(time, supply - after, middle, end)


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


# Return the largest move of any output away from its level at a time
def moved(table, cell, since):
    time = table["time"]
    largest = 0.0
    for true in cell.outputs:
        for pin in (true, cell.complement[true]):
            wave = table[f"v({pin})"]
            level = value_at(time, wave, since)
            largest = max(largest, float(np.max(np.abs(wave[time >= since] - level))))
    return largest


def supply_current(table, at):
    return -value_at(table["time"], table["i(vdd)"], at)


def checked(values, what):
    array = np.asarray(values, dtype=float)
    if array.size == 0 or not np.all(np.isfinite(array)):
        raise CharacteriseError(f"{what}: no finite value")
    return array
