#!/usr/bin/env python3
# Kit comparison figures

import math
import os
import re
import sys
from pathlib import Path

from bitstream import BenchError, difference, finite, highest_passing, judge_stream, read_wrdata, setting
from mux2_rate import JUDGED, LATENCIES, STREAM, corner_window, listed_rates, slot_edges

RAW = re.compile(r"^kit_raw (\w+)(?: (.*))?$")
WAVEFORM = "kit_rate_{rate}.txt"
COLUMNS = ("v(fs)", "v(half)", "v(umd)", "v(kmx)", "v(ubd)", "v(uld)")


def both_pins(*edges):
    return tuple(name for edge in edges for name in (edge, edge + "n"))


# Edges of each delay, as the deck names them, with both pins of each ucml pair
EDGES = {
    "ucml_buf_x1": both_pins("ub_r", "ub_f"),
    "sg13g2_buf_1": ("kb_r", "kb_f"),
    "ucml_latch": both_pins("ul_r", "ul_f"),
    "sg13g2_dlhq_1": ("kl_r", "kl_f"),
    "ucml_mux2_data": both_pins("umd_r", "umd_f", "umd1_r", "umd1_f"),
    "sg13g2_mux2_1_data": ("kmd_r", "kmd_f", "kmd1_r", "kmd1_f"),
    "ucml_mux2_select": both_pins("ums_rr", "ums_ff", "ums_fr", "ums_rf"),
    "sg13g2_mux2_1_select": ("kms_rr", "kms_ff", "kms_fr", "kms_rf"),
}
RATIOS = {
    "buf_x1_delay_ratio": ("ucml_buf_x1", "sg13g2_buf_1"),
    "latch_delay_ratio": ("ucml_latch", "sg13g2_dlhq_1"),
    "mux2_data_delay_ratio": ("ucml_mux2_data", "sg13g2_mux2_1_data"),
    "mux2_select_delay_ratio": ("ucml_mux2_select", "sg13g2_mux2_1_select"),
}
LONGEST_DELAY = 2e-9

# Supply currents: the ucml cells' static tails, the kit cells' supplies at each rate
POWER_RATES = (1, 2, 4)
TAIL_DRIFT = 0.05

# Each power run of the deck starts with its first input edge and ends where the next run starts
RUNS = {1: (20e-9, 30e-9), 2: (30e-9, 36e-9), 4: (36e-9, 40e-9)}
UNITS = {"gbps": "Gb/s", "ghz": "GHz"}
PAIRS = {
    "buf_x1": ("ucml_buf_x1", "iub", "sg13g2_buf_1", "ikb", "gbps"),
    "latch": ("ucml_latch", "iul", "sg13g2_dlhq_1", "ikl", "ghz"),
    "mux2": ("ucml_mux2", "ium", "sg13g2_mux2_1", "ikm", "gbps"),
}


def read_raw(text):
    values = {}
    for line in text.splitlines():
        match = RAW.match(line.strip())
        if not match:
            continue
        name, value = match.group(1), (match.group(2) or "").strip()
        if name in values:
            raise BenchError(f"the deck printed {name} twice")
        values[name] = value
    if "mode" not in values:
        errors = [line.strip() for line in text.splitlines() if line.strip().lower().startswith("error")]
        said = f"; ngspice said: {errors[0]}" if errors else ""
        raise BenchError(f"the deck printed no mode line, so the run did not reach its measurements{said}")
    return values


def number(values, name):
    if name not in values:
        raise BenchError(f"the deck printed no {name}")
    text = values[name]
    if not text:
        raise BenchError(f"{name} has no value: its measure failed, so that cell never made the edge")
    return finite(text, name)


def supply(environment):
    value = setting(environment, "SIGNOFF_VDD", "the supply power is unknown")
    if value <= 0:
        raise BenchError(f"SIGNOFF_VDD is {value:g} V, not a positive number")
    return value


# Delay runs

def worst_edges(values):
    worst = {}
    for cell, edges in EDGES.items():
        delays = []
        for edge in edges:
            delay = number(values, edge)
            if not 0 < delay < LONGEST_DELAY:
                raise BenchError(f"{cell} edge {edge} took {delay * 1e12:.1f} ps, outside 0 to "
                                 f"{LONGEST_DELAY * 1e12:.0f} ps, so it crossed at another edge")
            delays.append(delay)
        worst[cell] = max(delays)
    return worst


def crossover(rates, powers, level):
    # Straight line through the kit cell's power against rate, by least squares
    count = len(rates)
    mean_rate = sum(rates) / count
    mean_power = sum(powers) / count
    spread = sum((rate - mean_rate) ** 2 for rate in rates)
    slope = sum((rate - mean_rate) * (power - mean_power) for rate, power in zip(rates, powers)) / spread
    if slope <= 0:
        raise BenchError(f"the kit cell's power does not rise with its rate ({', '.join(f'{p:.2f}' for p in powers)} uW)")
    return mean_rate + (level - mean_power) / slope


# An output toggled every bit when its last crossing of the power run came before the next run
def toggled(values, key, rate):
    name = f"t{key[1:]}{rate}"
    if name not in values:
        raise BenchError(f"the deck printed no {name}")
    if not values[name]:
        return False
    _, end = RUNS[rate]
    return number(values, name) < end


def delay_figures(values, vdd):
    lines = []
    worst = worst_edges(values)
    for cell, delay in worst.items():
        lines.append(f"{cell}_ps = {delay * 1e12:.4f}")
    for name, (ucml, kit) in RATIOS.items():
        lines.append(f"{name} = {worst[ucml] / worst[kit]:.5f}")

    for short, (ucml, ucml_key, kit, kit_key, unit) in PAIRS.items():
        tail = number(values, f"{ucml_key}0")
        if tail <= 0:
            raise BenchError(f"{ucml} draws {tail:g} A from its VSS source, so its tail is off")
        ucml_power = tail * vdd * 1e6
        lines.append(f"{ucml}_uw = {ucml_power:.3f}")
        # A ucml cell that toggles must draw its static tail, or the comparison would not hold at any rate
        for rate in POWER_RATES:
            running = number(values, f"{ucml_key}{rate}")
            if abs(running - tail) > TAIL_DRIFT * tail:
                raise BenchError(f"{ucml} draws {running * 1e6:.1f} uA at {rate} {UNITS[unit]} against its static "
                                 f"{tail * 1e6:.1f} uA, more than {TAIL_DRIFT:.0%} apart")
        if not toggled(values, ucml_key, POWER_RATES[-1]):
            raise BenchError(f"{ucml} did not toggle every bit at {POWER_RATES[-1]} {UNITS[unit]}")
        rates, powers = [], []
        for rate in POWER_RATES:
            current = number(values, f"{kit_key}{rate}")
            if current >= 0:
                raise BenchError(f"{kit} draws {-current:g} A from its VDD source at {rate} {UNITS[unit]}, "
                                 "so it is not supplied")
            if not toggled(values, kit_key, rate):
                print(f"note: {kit} did not toggle every bit at {rate} {UNITS[unit]}, so its power there is left out")
                continue
            rates.append(rate)
            powers.append(-current * vdd * 1e6)
            lines.append(f"{kit}_uw_{rate}{unit[0]} = {powers[-1]:.4f}")
        if len(rates) < 2:
            print(f"note: {kit} toggled every bit at fewer than two rates, so it has no cross-over")
            continue
        lines.append(f"{short}_crossover_{unit} = {crossover(rates, powers, ucml_power):.4f}")
    return lines


# Rate run

def static_level(values, cell):
    high, low = number(values, f"{cell}_high"), number(values, f"{cell}_low")
    if high <= low:
        raise BenchError(f"{cell} static output is {high:g} V for a 1 and {low:g} V for a 0")
    return (high + low) / 2, (high - low) / 2


def crossing_rate(outcomes, cell):
    # Rate at which the least bit's margin over its window reaches zero, between the last passing listed rate and
    # the first failing one, on a log scale
    rates = sorted(outcomes)
    passed = [rate for rate in rates if outcomes[rate][0] >= 0]
    failed = [rate for rate in rates if outcomes[rate][0] < 0]
    if not failed:
        raise BenchError(f"{cell} passes at every listed rate up to {rates[-1]:g} Gb/s, so its rate lies above the list")
    first = failed[0]
    below = [rate for rate in passed if rate < first]
    if not below:
        raise BenchError(f"{cell} fails at the lowest listed rate, {rates[0]:g} Gb/s")
    last = below[-1]
    high, low = outcomes[last][0], outcomes[first][0]
    fraction = high / (high - low)
    return math.exp(math.log(last) + fraction * (math.log(first) - math.log(last)))


def judge_rate(path, gbps, signals):
    table = read_wrdata(path.read_text(), COLUMNS)
    times = table["time"]
    edges, unit = slot_edges(times, difference(table, "v(fs)", "v(half)"), len(STREAM))
    if abs(unit * gbps * 1e9 - 1) > 0.01:
        raise BenchError(f"the select fraction has slots of {unit * 1e12:.2f} ps, not those of {gbps:g} Gb/s")
    results = {}
    for cell, (column, centre, window) in signals.items():
        signal = [value - centre for value in table[column]]
        outcome = judge_stream(times, signal, edges, unit, JUDGED, STREAM, LATENCIES, window)
        if outcome["margin_mv"] is None:
            raise BenchError(f"{cell} output never crosses its centre at {gbps:g} Gb/s")
        results[cell] = (outcome["margin_mv"] / 1e3 / window - 1, outcome["margin_mv"], window, outcome["latency"])
    return results


def rate_figures(values, folder, window):
    ucml_centre, ucml_amplitude = static_level(values, "ucml_mux2")
    kit_centre, kit_amplitude = static_level(values, "kit_mux2")
    share = window / ucml_amplitude
    signals = {
        "ucml_mux2": ("v(umd)", ucml_centre, window),
        "sg13g2_mux2_1": ("v(kmx)", kit_centre, share * kit_amplitude),
        "ucml_buf_x1": ("v(ubd)", 0.0, window),
        "ucml_latch": ("v(uld)", 0.0, window),
    }
    print(f"share of the static amplitude: {share:.3f} ({window * 1e3:.0f} mV over {ucml_amplitude * 1e3:.1f} mV)")

    deck = folder / "run.sp"
    if not deck.is_file():
        raise BenchError(f"missing deck {deck}")
    outcomes = {cell: {} for cell in signals}
    for label, gbps in listed_rates(deck.read_text()).items():
        path = folder / WAVEFORM.format(rate=label)
        if not path.is_file():
            raise BenchError(f"no waveform for {label} Gb/s: missing {path}")
        try:
            results = judge_rate(path, gbps, signals)
        except BenchError as error:
            raise BenchError(f"{path.name}: {error}") from None
        for cell, (margin, least, needed, latency) in results.items():
            outcomes[cell][gbps] = (margin, least)
            verdict = "pass" if margin >= 0 else "FAIL"
            print(f"{label} Gb/s {cell}: {verdict}, least bit {least:.1f} mV against {needed * 1e3:.1f} mV "
                  f"at a latency of {latency} bits")

    lines = []
    ucml_rate = crossing_rate(outcomes["ucml_mux2"], "ucml_mux2")
    kit_rate = crossing_rate(outcomes["sg13g2_mux2_1"], "sg13g2_mux2_1")
    lines.append(f"ucml_mux2_gbps = {ucml_rate:.4f}")
    lines.append(f"sg13g2_mux2_1_gbps = {kit_rate:.4f}")
    lines.append(f"mux2_rate_ratio = {ucml_rate / kit_rate:.5f}")
    for cell, name in (("ucml_buf_x1", "buf_x1_toggle_gbps"), ("ucml_latch", "latch_toggle_gbps")):
        passed = {rate: margin >= 0 for rate, (margin, _) in outcomes[cell].items()}
        highest = highest_passing(passed)
        if highest is None:
            raise BenchError(f"{cell} fails at the lowest listed rate, {min(passed):g} Gb/s")
        if highest == max(passed):
            print(f"note: {cell} passes at the highest listed rate, so its toggle rate is at least {highest:g} Gb/s")
        lines.append(f"{name} = {highest:g}")
    return lines


def main(environment=None):
    environment = os.environ if environment is None else environment
    try:
        folder = environment.get("SIGNOFF_DIR")
        if not folder:
            raise BenchError("SIGNOFF_DIR is not set")
        folder = Path(folder)
        log = folder / "run.log"
        if not log.is_file():
            raise BenchError(f"missing {log}")
        values = read_raw(log.read_text(errors="replace"))
        mode = values["mode"]
        if mode == "delay":
            lines = delay_figures(values, supply(environment))
        elif mode == "rate":
            lines = rate_figures(values, folder, corner_window(environment))
        else:
            raise BenchError(f"unknown mode {mode!r}")
    except BenchError as error:
        print(f"kit: {error}", file=sys.stderr)
        return 2
    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
