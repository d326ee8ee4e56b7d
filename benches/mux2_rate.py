#!/usr/bin/env python3
# mux2 data rate

import math
import os
import re
import sys
from pathlib import Path

from bitstream import PATTERN, BenchError, crossings, difference, highest_passing, judge_stream, read_wrdata, setting

# Lead with the last byte of the pattern, so the judged bits see the history of a repeated pattern
LEAD = PATTERN[-8:]
STREAM = LEAD + PATTERN + PATTERN[:2]
JUDGED = range(len(LEAD), len(LEAD) + len(PATTERN))
LATENCIES = (0, 1, 2, 3)

COLUMNS = ("v(y)", "v(y_n)", "v(is)", "v(is_n)")
WAVEFORM = "mux2_rate_{rate}.txt"
RATES_LINE = re.compile(r"^\s*set\s+rates\s*=\s*\((.*)\)\s*$", re.IGNORECASE)
LEVELS = ("SIGNOFF_LEVEL_LOW", "SIGNOFF_LEVEL_HIGH")


def corner_window(environment):
    levels = [setting(environment, name, "the legal levels of the corner are unknown") for name in LEVELS]
    low, high = levels
    if low <= high:
        raise BenchError(f"level_low {low:g} V is not above level_high {high:g} V")
    return (low - high) / 2


def listed_rates(deck_text):
    found = [match.group(1) for line in deck_text.splitlines() if (match := RATES_LINE.match(line))]
    if len(found) != 1:
        raise BenchError(f"the deck sets its rates {len(found)} times, expected once")
    rates = {}
    for label in found[0].split():
        try:
            value = float(label)
        except ValueError:
            raise BenchError(f"rate {label!r} in the deck is not a number") from None
        if not math.isfinite(value) or value <= 0:
            raise BenchError(f"rate {label!r} in the deck is not a positive number")
        if value in rates.values():
            raise BenchError(f"rate {label} is listed twice in the deck")
        rates[label] = value
    if not rates:
        raise BenchError("the deck lists no rates")
    return rates


def slot_edges(times, select, count):
    # The select source crosses at the start of every slot but the first, in the middle of its ramp
    found = crossings(times, select)
    if len(found) < count - 1:
        raise BenchError(f"select source crosses {len(found)} times, expected {count - 1}; the waveform is too short")
    found = found[:count - 1]
    unit = (found[-1] - found[0]) / (count - 2)
    start = found[0] - unit
    for index, at in enumerate(found, start=1):
        if abs(at - start - index * unit) > 0.02 * unit:
            raise BenchError(f"select edge {index} at {at:.4g} s is off the slot grid of {unit:.4g} s")
    return [start + index * unit for index in range(count)], unit


def judge_waveform(text, gbps, window):
    table = read_wrdata(text, COLUMNS)
    times = table["time"]
    edges, unit = slot_edges(times, difference(table, "v(is)", "v(is_n)"), len(STREAM))
    if abs(unit * gbps * 1e9 - 1) > 0.01:
        raise BenchError(f"the select source has slots of {unit * 1e12:.2f} ps, not those of {gbps:g} Gb/s")
    output = difference(table, "v(y)", "v(y_n)")
    return judge_stream(times, output, edges, unit, JUDGED, STREAM, LATENCIES, window)


def judge_folder(folder, window):
    deck = folder / "run.sp"
    if not deck.is_file():
        raise BenchError(f"missing deck {deck}")
    rates = listed_rates(deck.read_text())
    results = {}
    for label, gbps in rates.items():
        path = folder / WAVEFORM.format(rate=label)
        if not path.is_file():
            raise BenchError(f"no waveform for {label} Gb/s: missing {path}")
        try:
            outcome = judge_waveform(path.read_text(), gbps, window)
        except BenchError as error:
            raise BenchError(f"{path.name}: {error}") from None
        results[gbps] = outcome
        if outcome["margin_mv"] is None:
            print(f"{label} Gb/s: FAIL, {outcome['note']}", flush=True)
        else:
            verdict = "pass" if outcome["passed"] else "FAIL"
            print(f"{label} Gb/s: {verdict}, least bit {outcome['margin_mv']:.1f} mV "
                  f"against {window * 1e3:.1f} mV at a latency of {outcome['latency']} bits", flush=True)
    return results


def summary(results):
    passed = {gbps: outcome["passed"] for gbps, outcome in results.items()}
    highest = highest_passing(passed)
    lines = []
    failing = [gbps for gbps in sorted(passed) if not passed[gbps]]
    if failing:
        above = [gbps for gbps in sorted(passed) if gbps > failing[0] and passed[gbps]]
        if above:
            names = ", ".join(f"{gbps:g}" for gbps in above)
            lines.append(f"note: {names} Gb/s passed above {failing[0]:g} Gb/s, which failed, and are not counted")
    lines.append(f"rate_gbps = {0 if highest is None else highest:g}")
    return lines


def main(environment=None):
    environment = os.environ if environment is None else environment
    try:
        window = corner_window(environment)
        folder = environment.get("SIGNOFF_DIR")
        if not folder:
            raise BenchError("SIGNOFF_DIR is not set")
        results = judge_folder(Path(folder), window)
    except BenchError as error:
        print(f"mux2_rate: {error}", file=sys.stderr)
        return 2
    for line in summary(results):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
