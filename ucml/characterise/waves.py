# Waveform measurements
import numpy as np

from . import CharacteriseError


def value_at(time, wave, at):
    if at < time[0] or at > time[-1]:
        raise CharacteriseError(f"no point at {at * 1e12:.1f} ps in a run of {time[-1] * 1e12:.1f} ps")
    return float(np.interp(at, time, wave))


# Find the first time after start at which a wave crosses a level in the given sense
def crossing(time, wave, level, rising, start=0.0, what="output"):
    above = wave >= level if rising else wave <= level
    index = np.nonzero((time >= start) & above)[0]
    if index.size == 0:
        sense = "rise" if rising else "fall"
        raise CharacteriseError(f"{what} never crosses {level:.4f} V ({sense}) after {start * 1e12:.1f} ps")
    last = index[0]
    if last == 0:
        return float(time[0])
    if above[last - 1]:
        return float(start)
    t0, t1 = time[last - 1], time[last]
    v0, v1 = wave[last - 1], wave[last]
    return float(max(start, t0 + (level - v0) * (t1 - t0) / (v1 - v0)))


# Measure one output edge between two settled levels: delay from a known input time, and 20-80% slew
def edge(time, wave, before, after, start, input_time, what="output"):
    swing = after - before
    rising = swing > 0
    middle = crossing(time, wave, before + 0.5 * swing, rising, start, what)
    lower = crossing(time, wave, before + 0.2 * swing, rising, start, what)
    upper = crossing(time, wave, before + 0.8 * swing, rising, start, what)
    return rising, middle - input_time, upper - lower


def integral(time, wave, start, stop):
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, wave)
    return float(np.trapezoid(values, points))
