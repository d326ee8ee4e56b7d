# Bit stream judging

import math

PATTERN = "10101010" "11100010" "00001101" "11110100"


class BenchError(Exception):
    pass


# Read a finite number, naming what it is where it is not one
def finite(text, what):
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"{what} is {text!r}, not a number") from None
    if not math.isfinite(value):
        raise BenchError(f"{what} is {text!r}, not a finite number")
    return value


# Read a number that signoff passes to the post script in its environment
def setting(environment, name, unknown):
    text = environment.get(name)
    if text is None or not text.strip():
        raise BenchError(f"{name} is not set, so {unknown}")
    return finite(text, name)


# Waveforms

def read_wrdata(text, columns):
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise BenchError("empty waveform file")
    header = lines[0].split()
    expected = ["time"] + [column.lower() for column in columns]
    if header != expected:
        raise BenchError(f"waveform columns {header} differ from {expected}")
    table = {name: [] for name in expected}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(expected):
            raise BenchError(f"waveform line {number} has {len(fields)} fields, expected {len(expected)}")
        for name, field in zip(expected, fields):
            try:
                value = float(field)
            except ValueError:
                raise BenchError(f"waveform line {number}: unparsed value {field!r}") from None
            if not math.isfinite(value):
                raise BenchError(f"waveform line {number}: value {field!r} is not finite")
            table[name].append(value)
    times = table["time"]
    if len(times) < 10:
        raise BenchError(f"waveform has only {len(times)} points")
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise BenchError("waveform time runs backwards")
    return table


def value_at(times, values, at):
    if not times[0] <= at <= times[-1]:
        raise BenchError(f"sample time {at:.4g} s outside the simulated {times[0]:.4g} to {times[-1]:.4g} s")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= at:
            low = middle
        else:
            high = middle
    span = times[high] - times[low]
    if span <= 0:
        return values[low]
    return values[low] + (values[high] - values[low]) * (at - times[low]) / span


def difference(table, true, complement):
    return [a - b for a, b in zip(table[true], table[complement])]


def crossings(times, values, start=None, stop=None, direction=0):
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1], values[index]
        rising = before < 0 <= after
        falling = before >= 0 > after
        if not (rising or falling):
            continue
        if direction > 0 and not rising or direction < 0 and not falling:
            continue
        at = times[index - 1] + (times[index] - times[index - 1]) * before / (before - after)
        if (start is None or at >= start) and (stop is None or at <= stop):
            found.append(at)
    return found


# Judging

def circular_lag(times, edges_start, unit):
    if not times:
        return None
    x = sum(math.cos(2 * math.pi * (at - edges_start) / unit) for at in times)
    y = sum(math.sin(2 * math.pi * (at - edges_start) / unit) for at in times)
    return (math.atan2(y, x) / (2 * math.pi) % 1.0) * unit


def judge_stream(times, diff, edges, unit, judged, expected, latencies, window):
    # Each bit sits between two launching edges and is sampled at its centre, one mean output lag after its edge
    first, last = edges[judged[0]], edges[judged[-1]] + unit
    lag = circular_lag(crossings(times, diff, start=first, stop=last), edges[0], unit)
    if lag is None:
        return {"passed": False, "margin_mv": None, "latency": None, "note": "no output crossings"}
    samples = {index: value_at(times, diff, edges[index] + lag + unit / 2) for index in judged}
    best = None
    for latency in latencies:
        margin = min(
            samples[index] * (1 if expected[(index - latency) % len(expected)] == "1" else -1)
            for index in judged
        )
        if best is None or margin > best[0]:
            best = (margin, latency)
    margin, latency = best
    return {"passed": margin >= window, "margin_mv": margin * 1e3, "latency": latency, "note": ""}


def highest_passing(results):
    highest = None
    for rate in sorted(results):
        if not results[rate]:
            break
        highest = rate
    return highest
