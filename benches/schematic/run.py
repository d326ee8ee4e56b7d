#!/usr/bin/env python3
# Schematic bench driver

import argparse
import math
import os
import shutil
import subprocess
import sys
import threading
import time
from functools import partial
from pathlib import Path
from string import Template

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))

import bitstream
from bitstream import PATTERN, BenchError, crossings, difference, highest_passing, read_wrdata, value_at

sys.path.insert(0, str(HERE.parent.parent))
from ucml.upset import (BISECT_HIGH_FC, BISECT_LOW_FC, BISECT_STEPS, SCHEMATIC_AFTER as STRIKE_AFTER,
                        STRIKE_FALL, STRIKE_RISE, UpsetError, bisect_charge, charge_order, charge_passes,
                        check_delivered, format_charge, least_charge, stated_swing, static_upset, storage_upset,
                        strike_charge, strike_once)
from ucml.upset.strikes import run_pool

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
PDK = "ihp-sg13g2"

CORNERS = {
    "typ_1p20V_25C": {"mos": "mos_tt", "res": "res_typ", "vdd": 1.20, "temp": 25},
    "slow_1p08V_125C": {"mos": "mos_ss", "res": "res_wcs", "vdd": 1.08, "temp": 125},
    "slowlowres_1p08V_125C": {"mos": "mos_ss", "res": "res_bcs", "vdd": 1.08, "temp": 125},
}
LEVEL_LOW = 0.35
LEVEL_HIGH = 0.03

# Widths and lengths in um
SIZES = {
    "buf_w": 12.0, "buf_ng": 4, "buf_l": 0.13,
    "latch_wd": 15.0, "latch_ngd": 6, "latch_wh": 20.0, "latch_ngh": 8,
    "latch_wc": 15.0, "latch_ngc": 6, "latch_l": 0.13,
    "mux_wd": 30.0, "mux_ngd": 10, "mux_ws": 30.0, "mux_ngs": 10, "mux_l": 0.13,
}

LIMITS = {
    "swing_mv": 320.0,
    "swing_ratio": 0.95,
    "itail_ua": (270.0, 330.0),
    "held_mv": 320.0,
    "delay_ps": 45.0,
    "toggle_ghz": 4.0,
    "rate_gbps": 4.0,
    "storage_fc": 30.0,
    "high_below_vdd_mv": LEVEL_HIGH * 1e3,
    "low_below_vdd_mv": LEVEL_LOW * 1e3,
}
WINDOW_V = 0.160


TOGGLE_GHZ = (2, 3, 4, 5, 6, 7, 8)
TOGGLE_PERIODS = 26
TOGGLE_JUDGED = range(8, 24)
RATES_GBPS = (4, 5, 6, 7, 8, 10)
RATE_START = 0.5e-9
RATE_JUDGED = range(32, 64)

# Sample and strike times in seconds, matched to the sources in the decks
BUF_SAMPLE = 0.9e-9
BUF_STRIKE = 1.0e-9
BUF_EDGES = (0.95e-9, 1.95e-9)
LATCH_TRANSPARENT = 0.95e-9
LATCH_HOLD_EDGE = 1.01e-9
LATCH_STRIKES = {"t20p": LATCH_HOLD_EDGE + 20e-12, "t500p": LATCH_HOLD_EDGE + 0.5e-9}
LATCH_HELD = LATCH_STRIKES["t500p"] + STRIKE_AFTER
LATCH_STOP = 4.6e-9
LATCH_CLOCK_AFTER = 1.5e-9
MUX_SAMPLE = 0.9e-9
MUX_STRIKE = 1.0e-9

STRIKE_NETS = {
    "buf_x1": ("Y", "Y_N", "TAIL", "IREF"),
    "latch": ("Q", "Q_N", "SD", "SH", "TAIL"),
    "mux2": ("Y", "Y_N", "S0", "S1", "TAIL"),
}
STORAGE_NETS = {"latch": ("Q", "Q_N")}
BIAS_NETS = ("IREF",)
BENCHES = ("buf_x1", "latch", "dff_toggle", "mux2", "mux2_rate")

print_lock = threading.Lock()


def say(text):
    with print_lock:
        print(text, file=sys.stderr, flush=True)


# Waveform helpers

def edge_delay(times, source, target, after, source_direction, target_direction):
    edges = crossings(times, source, start=after, direction=source_direction)
    if not edges:
        raise BenchError(f"no input crossing after {after:.4g} s")
    responses = crossings(times, target, start=edges[0], direction=target_direction)
    if not responses:
        raise BenchError(f"no output crossing after the input edge at {edges[0]:.4g} s")
    return responses[0] - edges[0]


def minimum_between(times, values, start, stop):
    inside = [value for at, value in zip(times, values) if start <= at <= stop]
    inside += [value_at(times, values, start), value_at(times, values, stop)]
    return min(inside)


def integral(times, values, start, stop):
    total = 0.0
    for index in range(1, len(times)):
        low, high = max(times[index - 1], start), min(times[index], stop)
        if high <= low:
            continue
        total += (value_at(times, values, low) + value_at(times, values, high)) / 2 * (high - low)
    return total


def check_strike(table, charge, start, stop):
    delivered = integral(table["time"], table["i(vstrike)"], start, stop)
    try:
        check_delivered(delivered, charge, stop - start)
    except UpsetError as error:
        raise BenchError(str(error)) from None


# Judging

def worst_delay(*delays):
    return max(delays)








def levels(states, vdd):
    # Each state gives the voltages of the pin that must be high and the pin that must be low
    return {
        "high_below_vdd_mv": (vdd - min(high for high, _ in states)) * 1e3,
        "low_below_vdd_mv": (vdd - max(low for _, low in states)) * 1e3,
        "swing_mv": min(high - low for high, low in states) * 1e3,
    }


def swing_ratio(states, itails, rl):
    return min((high - low) / stated_swing(itail, rl) for (high, low), itail in zip(states, itails))


def judge_stream(times, diff, edges, unit, judged, expected, latencies):
    return bitstream.judge_stream(times, diff, edges, unit, judged, expected, latencies, WINDOW_V)










# ngspice runs

def check_log(name, returncode, stdout, stderr):
    if returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {returncode}")
    for line in (stdout + "\n" + stderr).splitlines():
        lowered = line.lower()
        if "error" in lowered or "aborted" in lowered or "too small" in lowered or "fatal" in lowered:
            raise BenchError(f"{name}: ngspice reported: {line.strip()}")
    if "No. of Data Rows" not in stdout:
        raise BenchError(f"{name}: ngspice ran no analysis")


def spice_number(value):
    return f"{value:.6g}"


class Runner:
    def __init__(self, out, timeout, sizes, parts):
        self.out = out
        self.parts = parts
        self.timeout = timeout
        self.sizes = sizes
        self.count = 0
        self.started = time.monotonic()
        self.spiceinit = Path(PDK_ROOT) / PDK / "libs.tech" / "ngspice" / ".spiceinit"
        if not self.spiceinit.is_file():
            raise BenchError(f"missing {self.spiceinit}")
        if not self.parts.is_file():
            raise BenchError(f"missing {self.parts}")
        if not shutil.which("ngspice"):
            raise BenchError("ngspice is not on PATH")

    def fields(self, corner):
        values = CORNERS[corner]
        fields = {
            "mos": values["mos"], "res": values["res"], "temp": values["temp"],
            "vdd": spice_number(values["vdd"]),
            "vlow": spice_number(values["vdd"] - LEVEL_LOW),
            "vhigh": spice_number(values["vdd"] - LEVEL_HIGH),
            "parts": str(self.parts),
            "cells": str(HERE / "cells.inc"),
        }
        for key, value in self.sizes.items():
            fields[key] = str(value) if isinstance(value, int) else f"{value:g}u"
        return fields

    def run(self, name, deck, corner, columns, **fields):
        folder = self.out / name
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        text = Template((HERE / deck).read_text()).substitute(self.fields(corner), **fields)
        (folder / "deck.sp").write_text(text)
        (folder / ".spiceinit").write_text(self.spiceinit.read_text() + "\nset num_threads=1\n")
        environment = dict(os.environ, PDK_ROOT=PDK_ROOT, PDK=PDK, OMP_NUM_THREADS="1")
        begin = time.monotonic()
        try:
            done = subprocess.run(
                ["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                capture_output=True, text=True, timeout=self.timeout,
            )
        except subprocess.TimeoutExpired:
            raise BenchError(f"{name}: ngspice timed out after {self.timeout} s") from None
        (folder / "stdout.txt").write_text(done.stdout)
        (folder / "stderr.txt").write_text(done.stderr)
        check_log(name, done.returncode, done.stdout, done.stderr)
        data = folder / "data.txt"
        if not data.is_file():
            raise BenchError(f"{name}: ngspice wrote no waveform")
        try:
            table = read_wrdata(data.read_text(), columns)
        except BenchError as error:
            raise BenchError(f"{name}: {error}") from None
        with print_lock:
            self.count += 1
            print(f"[{self.count} runs, {time.monotonic() - self.started:.0f} s] {name} "
                  f"({time.monotonic() - begin:.1f} s)", file=sys.stderr, flush=True)
        return table


# Benches

STRIKE_COLUMNS = ("i(vstrike)",)
BUF_COLUMNS = ("v(y)", "v(y_n)", "v(db)", "v(db_n)", "v(dy)", "v(dy_n)", "i(vtail)", "i(vrl)") + STRIKE_COLUMNS
LATCH_COLUMNS = ("v(q)", "v(q_n)", "v(tc)", "v(tc_n)", "v(tq)", "v(tq_n)", "i(vtail)", "i(vrl)") + STRIKE_COLUMNS
MUX_COLUMNS = ("v(y)", "v(y_n)", "i(vtail)", "i(vrl)") + STRIKE_COLUMNS
TOGGLE_COLUMNS = ("v(sq)", "v(sq_n)", "v(clk)", "v(clk_n)")
RATE_COLUMNS = ("v(y)", "v(y_n)", "v(s)", "v(s_n)")
RL_VOLTAGE = 0.45


def strike_fields(net, charge_fc, at):
    if net is None:
        return {"strike_net": "VSS", "strike_q": "0", "strike_t": spice_number(at)}
    return {"strike_net": net, "strike_q": f"{charge_fc:.6g}f", "strike_t": spice_number(at)}


def run_name(*parts):
    return "-".join(str(part) for part in parts if part is not None)


def charge_label(net, charge_fc):
    return None if net is None else f"{net}-{charge_fc:.4g}fC"


# Run a deck that may carry a strike at strike_at, and check the charge it delivered up to stop
def struck_run(runner, name, deck, corner, columns, net, charge_fc, strike_at, stop, **fields):
    table = runner.run(name, deck, corner, columns, stop=spice_number(stop), max_step="1p",
                       **strike_fields(net, charge_fc, strike_at), **fields)
    try:
        check_strike(table, charge_fc * 1e-15, strike_at, stop)
    except BenchError as error:
        raise BenchError(f"{name}: {error}") from None
    return table


def operating_point(table, at):
    times = table["time"]
    itail = value_at(times, table["i(vtail)"], at)
    load_current = value_at(times, table["i(vrl)"], at)
    if itail <= 0 or load_current <= 0:
        raise BenchError(f"tail or load current not positive at {at:.4g} s")
    return itail, RL_VOLTAGE / load_current


def pins(table, true, complement, at, sign):
    high = value_at(table["time"], table[true], at)
    low = value_at(table["time"], table[complement], at)
    return (high, low) if sign > 0 else (low, high)


def signed_difference(table, true, complement, sign):
    return [sign * value for value in difference(table, true, complement)]


def state_label(state):
    return "1" if state > 0 else "0"


def buf_run(runner, corner, state, net=None, charge_fc=0.0):
    name = run_name("buf_x1", corner, "s" + state_label(state), charge_label(net, charge_fc))
    return name, struck_run(runner, name, "buf_x1.sp", corner, BUF_COLUMNS, net, charge_fc,
                            BUF_STRIKE, BUF_STRIKE + STRIKE_AFTER, state=state)


def buf_measure(runner, corner, state):
    name, table = buf_run(runner, corner, state)
    try:
        itail, rl = operating_point(table, BUF_SAMPLE)
        times = table["time"]
        source = difference(table, "v(db)", "v(db_n)")
        target = difference(table, "v(dy)", "v(dy_n)")
        rise = edge_delay(times, source, target, BUF_EDGES[0], 1, 1)
        fall = edge_delay(times, source, target, BUF_EDGES[1], -1, -1)
        return {"pins": [pins(table, "v(y)", "v(y_n)", BUF_SAMPLE, state)], "itail": [itail], "rl": rl,
                "delays": (rise, fall)}
    except BenchError as error:
        raise BenchError(f"{name}: {error}") from None


# Upset of a cell that only drives: its output through the strike, against half the stated swing
def output_upset(name, table, sample, strike_at, state):
    try:
        itail, rl = operating_point(table, sample)
        least = minimum_between(table["time"], signed_difference(table, "v(y)", "v(y_n)", state),
                                strike_at, strike_at + STRIKE_AFTER)
    except BenchError as error:
        raise BenchError(f"{name}: {error}") from None
    return static_upset(least, stated_swing(itail, rl))


def buf_upset(runner, corner, state, net, charge_fc):
    name, table = buf_run(runner, corner, state, net, charge_fc)
    return output_upset(name, table, BUF_SAMPLE, BUF_STRIKE, state)


def latch_run(runner, corner, state, net=None, charge_fc=0.0, at=None):
    at_label = None if net is None else at
    strike_at = LATCH_STRIKES[at] if at else LATCH_STRIKES["t500p"]
    name = run_name("latch", corner, "s" + state_label(state), charge_label(net, charge_fc), at_label)
    return name, struck_run(runner, name, "latch.sp", corner, LATCH_COLUMNS, net, charge_fc,
                            strike_at, LATCH_STOP, state=state)


def latch_measure(runner, corner, state):
    name, table = latch_run(runner, corner, state)
    try:
        times = table["time"]
        transparent_itail, rl = operating_point(table, LATCH_TRANSPARENT)
        held_itail, _ = operating_point(table, LATCH_HELD)
        transparent = pins(table, "v(q)", "v(q_n)", LATCH_TRANSPARENT, state)
        held = pins(table, "v(q)", "v(q_n)", LATCH_HELD, state)
        clock = difference(table, "v(tc)", "v(tc_n)")
        output = difference(table, "v(tq)", "v(tq_n)")
        rise = edge_delay(times, clock, output, LATCH_CLOCK_AFTER, 1, 1)
        fall = edge_delay(times, clock, output, LATCH_CLOCK_AFTER + 2e-9, 1, -1)
    except BenchError as error:
        raise BenchError(f"{name}: {error}") from None
    return {"pins": [transparent, held], "held": held[0] - held[1], "itail": [transparent_itail, held_itail],
            "rl": rl, "delays": (rise, fall)}


def latch_upset(runner, corner, state, net, charge_fc, at):
    name, table = latch_run(runner, corner, state, net, charge_fc, at)
    try:
        itail, rl = operating_point(table, LATCH_TRANSPARENT)
        after = value_at(table["time"], difference(table, "v(q)", "v(q_n)"), LATCH_STRIKES[at] + STRIKE_AFTER)
    except BenchError as error:
        raise BenchError(f"{name}: {error}") from None
    return storage_upset(after, state, stated_swing(itail, rl))


def mux_run(runner, corner, select, state, net=None, charge_fc=0.0):
    name = run_name("mux2", corner, "S" + state_label(select) + "Y" + state_label(state),
                    charge_label(net, charge_fc))
    return name, struck_run(runner, name, "mux2.sp", corner, MUX_COLUMNS, net, charge_fc,
                            MUX_STRIKE, MUX_STRIKE + STRIKE_AFTER, select=select, state=state)


def mux_measure(runner, corner, select, state):
    name, table = mux_run(runner, corner, select, state)
    try:
        itail, rl = operating_point(table, MUX_SAMPLE)
        return {"pins": [pins(table, "v(y)", "v(y_n)", MUX_SAMPLE, state)], "itail": [itail], "rl": rl}
    except BenchError as error:
        raise BenchError(f"{name}: {error}") from None


def mux_upset(runner, corner, select, state, net, charge_fc):
    name, table = mux_run(runner, corner, select, state, net, charge_fc)
    return output_upset(name, table, MUX_SAMPLE, MUX_STRIKE, state)


def toggle_edges(period):
    # Slave launches on the falling clock, whose crossing sits five eighths into each period
    return [period * (5 / 8 + index) for index in range(TOGGLE_PERIODS)]


def toggle_measure(runner, corner, ghz):
    period = 1e-9 / ghz
    name = run_name("dff_toggle", corner, f"{ghz}GHz")
    table = runner.run(name, "dff_toggle.sp", corner, TOGGLE_COLUMNS, period=spice_number(period),
                       stop=spice_number(TOGGLE_PERIODS * period), max_step=spice_number(period / 200))
    try:
        return judge_stream(table["time"], difference(table, "v(sq)", "v(sq_n)"), toggle_edges(period), period,
                            TOGGLE_JUDGED, "10", (0, 1))
    except BenchError as error:
        raise BenchError(f"{name}: {error}") from None


def pwl_points(initial, changes, ramp):
    points = [(0.0, initial)]
    level = initial
    for at, new in changes:
        if new == level:
            continue
        points += [(at - ramp / 2, level), (at + ramp / 2, new)]
        level = new
    return points


def pwl_text(points, high, low, invert=False):
    values = [(at, (high if (bit == "1") != invert else low)) for at, bit in points]
    pairs = [f"{at * 1e12:.3f}p {spice_number(value)}" for at, value in values]
    return "\n+ ".join(" ".join(pairs[index:index + 6]) for index in range(0, len(pairs), 6))


def rate_waves(unit, high, low):
    bits = PATTERN * 3
    select = pwl_points("0", [(RATE_START + index * unit, "1" if index % 2 else "0")
                              for index in range(1, len(bits))], unit / 2)
    even = pwl_points(bits[0], [(RATE_START + (index - 0.5) * unit, bits[index])
                                for index in range(2, len(bits), 2)], unit / 2)
    odd = pwl_points(bits[1], [(RATE_START + (index - 0.5) * unit, bits[index])
                               for index in range(3, len(bits), 2)], unit / 2)
    waves = {}
    for key, points in (("s", select), ("a0", even), ("a1", odd)):
        waves[f"{key}_wave"] = pwl_text(points, high, low)
        waves[f"{key}_n_wave"] = pwl_text(points, high, low, invert=True)
    return waves


def rate_measure(runner, corner, gbps):
    unit = 1e-9 / gbps
    vdd = CORNERS[corner]["vdd"]
    name = run_name("mux2_rate", corner, f"{gbps}Gbps")
    stop = RATE_START + (RATE_JUDGED[-1] + 5) * unit
    table = runner.run(name, "mux2_rate.sp", corner, RATE_COLUMNS, stop=spice_number(stop),
                       max_step=spice_number(unit / 100), **rate_waves(unit, vdd - LEVEL_HIGH, vdd - LEVEL_LOW))
    edges = [RATE_START + index * unit for index in range(RATE_JUDGED[-1] + 1)]
    try:
        return judge_stream(table["time"], difference(table, "v(y)", "v(y_n)"), edges, unit, RATE_JUDGED,
                            PATTERN, (0, 1, 2, 3))
    except BenchError as error:
        raise BenchError(f"{name}: {error}") from None


# Tasks

def strike_cases(bench, nets):
    if bench == "buf_x1":
        return [((net, state_label(state)), (state, net)) for net in nets for state in (1, -1)]
    if bench == "latch":
        return [((net, state_label(state), at), (state, net, at))
                for net in nets for state in (1, -1) for at in LATCH_STRIKES]
    return [((net, f"S={state_label(select)} Y={state_label(state)}"), (select, state, net))
            for net in nets for select in (1, -1) for state in (1, -1)]


def upset_function(runner, bench, corner, case):
    if bench == "buf_x1":
        state, net = case
        return lambda charge: buf_upset(runner, corner, state, net, charge)
    if bench == "latch":
        state, net, at = case
        return lambda charge: latch_upset(runner, corner, state, net, charge, at)
    select, state, net = case
    return lambda charge: mux_upset(runner, corner, select, state, net, charge)


def struck_nets(bench, mode):
    if mode == "all":
        return STRIKE_NETS.get(bench, ())
    if mode == "storage":
        return STORAGE_NETS.get(bench, ())
    return ()


def build_tasks(runner, benches, corners, strikes, bisect, charge):
    tasks = []
    for corner in corners:
        if "buf_x1" in benches:
            for state in (1, -1):
                tasks.append((("buf_x1", corner, "measure", state), partial(buf_measure, runner, corner, state)))
        if "latch" in benches:
            for state in (1, -1):
                tasks.append((("latch", corner, "measure", state), partial(latch_measure, runner, corner, state)))
        if "mux2" in benches:
            for select in (1, -1):
                for state in (1, -1):
                    tasks.append((("mux2", corner, "measure", (select, state)),
                                  partial(mux_measure, runner, corner, select, state)))
        if "dff_toggle" in benches:
            for ghz in TOGGLE_GHZ:
                tasks.append((("dff_toggle", corner, "rate", ghz), partial(toggle_measure, runner, corner, ghz)))
        if "mux2_rate" in benches:
            for gbps in RATES_GBPS:
                tasks.append((("mux2_rate", corner, "rate", gbps), partial(rate_measure, runner, corner, gbps)))
        for bench in ("buf_x1", "latch", "mux2"):
            if bench not in benches:
                continue
            for label, case in strike_cases(bench, struck_nets(bench, strikes)):
                upset = upset_function(runner, bench, corner, case)
                work = partial(bisect_charge, upset) if bisect else partial(strike_once, upset, charge)
                tasks.append(((bench, corner, "strike", label), work))
    return tasks


def run_tasks(tasks, jobs):
    return dict(zip([key for key, _ in tasks], run_pool([(work, ()) for _, work in tasks], jobs)))


# Tables

def pick(results, bench, corner, kind):
    return {key[3]: value for key, value in results.items() if key[:3] == (bench, corner, kind)}


def static_figures(measures, vdd):
    states = [pair for measure in measures for pair in measure["pins"]]
    itails = [itail for measure in measures for itail in measure["itail"]]
    rl = measures[0]["rl"]
    figures = levels(states, vdd)
    figures["itail_min_ua"] = min(itails) * 1e6
    figures["itail_max_ua"] = max(itails) * 1e6
    figures["rl_ohm"] = rl
    figures["stated_mv"] = stated_swing(sum(itails) / len(itails), rl) * 1e3
    figures["swing_ratio"] = swing_ratio(states, itails, rl)
    return figures


def corner_figures(results, bench, corner, charge):
    vdd = CORNERS[corner]["vdd"]
    figures = {}
    measures = pick(results, bench, corner, "measure")
    if measures:
        ordered = [measures[key] for key in sorted(measures, key=str)]
        figures.update(static_figures(ordered, vdd))
        if bench in ("buf_x1", "latch"):
            rise, fall = ordered[0]["delays"]
            figures["rise_ps"] = rise * 1e12
            figures["fall_ps"] = fall * 1e12
            figures["delay_ps"] = worst_delay(rise, fall) * 1e12
        if bench == "latch":
            figures["held_mv"] = min(measure["held"] for measure in ordered) * 1e3
    rates = pick(results, bench, corner, "rate")
    if rates:
        for rate in sorted(rates):
            figures[f"margin_{rate}"] = rates[rate]["margin_mv"]
        best = highest_passing({rate: outcome["passed"] for rate, outcome in rates.items()})
        figures["rate"] = best
    strikes = pick(results, bench, corner, "strike")
    if strikes:
        figures["strikes"] = strikes
        passed = [label for label, result in strikes.items() if charge_passes(result, charge)]
        figures["struck_pass_pct"] = 100.0 * len(passed) / len(strikes)
        storage = [result for label, result in strikes.items() if label[0] in STORAGE_NETS.get(bench, ())]
        if storage:
            figures["storage_least"] = least_charge(storage)
    return figures




def within(limit):
    return lambda value: limit[0] <= value <= limit[1]


def at_least(limit):
    return lambda value: value is not None and value >= limit


def at_most(limit):
    return lambda value: value <= limit


def rows_for(bench, charge):
    static = [
        ("itail_min_ua", "tail current, least (uA)", "{:.1f}", within(LIMITS["itail_ua"])),
        ("itail_max_ua", "tail current, greatest (uA)", "{:.1f}", within(LIMITS["itail_ua"])),
        ("rl_ohm", "load RL (Ohm)", "{:.0f}", None),
        ("stated_mv", "Itail x RL (mV)", "{:.1f}", None),
        ("high_below_vdd_mv", "high level below VDD (mV)", "{:.1f}", at_most(LIMITS["high_below_vdd_mv"])),
        ("low_below_vdd_mv", "low level below VDD (mV)", "{:.1f}", at_least(LIMITS["low_below_vdd_mv"])),
        ("swing_mv", "swing, least (mV)", "{:.1f}", at_least(LIMITS["swing_mv"])),
        ("swing_ratio", "swing / (Itail x RL)", "{:.3f}", at_least(LIMITS["swing_ratio"])),
    ]
    if bench == "buf_x1":
        return static + [
            ("rise_ps", "delay, rising (ps)", "{:.1f}", None),
            ("fall_ps", "delay, falling (ps)", "{:.1f}", None),
            ("delay_ps", "delay, worst edge (ps)", "{:.1f}", at_most(LIMITS["delay_ps"])),
        ]
    if bench == "latch":
        return static + [
            ("held_mv", "held, D opposite (mV)", "{:.1f}", at_least(LIMITS["held_mv"])),
            ("rise_ps", "CLK to Q, rising (ps)", "{:.1f}", None),
            ("fall_ps", "CLK to Q, falling (ps)", "{:.1f}", None),
            ("delay_ps", "CLK to Q, worst edge (ps)", "{:.1f}", None),
        ]
    if bench == "mux2":
        return static
    if bench == "dff_toggle":
        return [(f"margin_{ghz}", f"least half-cycle at {ghz} GHz (mV)", "{:.1f}", None) for ghz in TOGGLE_GHZ] + [
            ("rate", "highest input clock (GHz)", "{}", at_least(LIMITS["toggle_ghz"]))]
    return [(f"margin_{gbps}", f"least bit at {gbps} Gb/s (mV)", "{:.1f}", None) for gbps in RATES_GBPS] + [
        ("rate", "highest data rate (Gb/s)", "{}", at_least(LIMITS["rate_gbps"]))]


def show(value, pattern):
    if value is None:
        return "none passes"
    return pattern.format(value)


def print_tables(results, benches, corners, charge):
    failed = []
    for bench in benches:
        figures = {corner: corner_figures(results, bench, corner, charge) for corner in corners}
        print(f"\n### {bench}\n")
        print("| figure | " + " | ".join(corners) + " | verdict |")
        print("|---|" + "---|" * len(corners) + "---|")
        for key, label, pattern, judge in rows_for(bench, charge):
            present = [corner for corner in corners if key in figures[corner]]
            if not present:
                continue
            cells = [show(figures[corner][key], pattern) if key in figures[corner] else "" for corner in corners]
            verdict = ""
            if judge:
                good = all(judge(figures[corner][key]) for corner in present)
                verdict = "pass" if good else "FAIL"
                if not good:
                    failed.append(f"{bench} {label}")
            print(f"| {label} | " + " | ".join(cells) + f" | {verdict} |")
        strikes = [figures[corner].get("strikes", {}) for corner in corners]
        if any(strikes):
            labels = sorted({label for table in strikes for label in table}, key=str)
            print(f"\n{bench} strikes ({charge:g} fC stated)\n")
            print("| net | state | " + ("time | " if bench == "latch" else "") + " | ".join(corners) + " |")
            print("|---|---|" + ("---|" if bench == "latch" else "") + "---|" * len(corners))
            for label in labels:
                cells = []
                for corner, table in zip(corners, strikes):
                    if label not in table:
                        cells.append("")
                        continue
                    result = table[label]
                    mark = "pass" if charge_passes(result, charge) else "FAIL"
                    cells.append(mark if result[0] in ("pass", "fail") else f"{format_charge(result)} {mark}")
                    if mark == "FAIL" and label[0] not in BIAS_NETS:
                        failed.append(f"{bench} strike {' '.join(label)} at {corner}")
                print("| " + " | ".join(label) + " | " + " | ".join(cells) + " |")
            least = [figures[corner].get("storage_least") for corner in corners]
            if any(least):
                cells = [format_charge(result) if result else "" for result in least]
                good = all(charge_passes(result, charge) for result in least if result)
                print(f"\nleast storage-net charge: " + ", ".join(
                    f"{corner} {cell}" for corner, cell in zip(corners, cells)) + (" (pass)" if good else " (FAIL)"))
            for corner in corners:
                if "struck_pass_pct" in figures[corner]:
                    print(f"nets above {charge:g} fC at {corner}: {figures[corner]['struck_pass_pct']:.0f}%")
    return failed


# Command line

def parse_sizes(pairs):
    sizes = dict(SIZES)
    for pair in pairs:
        key, _, value = pair.partition("=")
        if key not in sizes:
            raise SystemExit(f"unknown size {key!r}; known: {', '.join(sizes)}")
        try:
            sizes[key] = int(value) if isinstance(SIZES[key], int) else float(value)
        except ValueError:
            raise SystemExit(f"size {key} needs a number, got {value!r}") from None
    for key, value in sizes.items():
        if value <= 0:
            raise SystemExit(f"{key} must be positive")
    return sizes


def main(argv=None):
    parser = argparse.ArgumentParser(description="Schematic benches of the template step")
    parser.add_argument("--bench", nargs="+", choices=BENCHES, default=list(BENCHES))
    parser.add_argument("--corner", nargs="+", choices=list(CORNERS), default=list(CORNERS))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--strikes", choices=("all", "storage", "none"), default="all")
    parser.add_argument("--bisect", action="store_true", help="find each critical charge between 1 and 1000 fC")
    parser.add_argument("--charge", type=float, default=LIMITS["storage_fc"], help="stated charge in fC")
    parser.add_argument("--size", nargs="*", default=[], metavar="KEY=VALUE", help="widths and lengths in um")
    parser.add_argument("--out", type=Path, default=HERE.parent.parent / "build" / "schematic")
    parser.add_argument("--parts", type=Path, default=HERE / "parts.inc", help="shared bias, tail and load parts")
    parser.add_argument("--timeout", type=float, default=900.0, help="seconds allowed to one ngspice run")
    args = parser.parse_args(argv)
    if not 1 <= args.jobs <= 4:
        parser.error("--jobs must be 1 to 4")

    sizes = parse_sizes(args.size)
    benches = [bench for bench in BENCHES if bench in args.bench]
    corners = [corner for corner in CORNERS if corner in args.corner]
    print("sizes: " + " ".join(f"{key}={value}" for key, value in sizes.items()))
    begin = time.monotonic()
    try:
        runner = Runner(args.out, args.timeout, sizes, args.parts.resolve())
        tasks = build_tasks(runner, benches, corners, args.strikes, args.bisect, args.charge)
        say(f"{len(tasks)} tasks on {args.jobs} workers into {args.out}")
        results = run_tasks(tasks, args.jobs)
        failed = print_tables(results, benches, corners, args.charge)
    except BenchError as error:
        print(f"\nBENCH ERROR: {error}", file=sys.stderr)
        return 2
    print(f"\n{runner.count} ngspice runs in {time.monotonic() - begin:.0f} s")
    if failed:
        print(f"{len(failed)} rows fail:")
        for row in failed:
            print(f"  {row}")
        return 1
    print("every judged row passes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
