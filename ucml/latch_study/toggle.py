# Divide-by-two of two latches
import math
from pathlib import Path

import numpy as np

from ..characterise import CharacteriseError, spice
from ..characterise.bench import OPTIONS, SLEW_SHARE
from . import LatchStudyError, say

# Clock rates in GHz: the scan starts at START and moves in steps of STEP, never past FLOOR or CEILING
START = 3.5
STEP = 0.25
FLOOR = 1.0
CEILING = 8.0

# Input periods of settling before the judged output half-cycles, and their count
SETTLE = 12
JUDGED = 16
WINDOW = 0.160

# Ideal clock ramps of 30 ps from 20% to 80%, the first rising edge after a quiet start
SLEW = 30e-12
DELAY = 100e-12

BUFFERS = ("shared", "each")


def edges(ghz, count):
    """Times at which the ideal clock crosses its middle on its first count rising edges."""
    period = 1e-9 / ghz
    ramp = SLEW / SLEW_SHARE
    return [DELAY + ramp / 2 + number * period for number in range(count)]


def deck(latch, shared, corner, ghz, buffers):
    if buffers not in BUFFERS:
        raise LatchStudyError(f"clock buffers {buffers!r} are not one of {', '.join(BUFFERS)}")
    period = 1e-9 / ghz
    ramp = SLEW / SLEW_SHARE
    width = period / 2 - ramp
    if width <= 0:
        raise LatchStudyError(f"{ghz:g} GHz leaves no flat top on a {SLEW * 1e12:.0f} ps clock ramp")
    low, high = corner.low, corner.high
    stop = DELAY + (SETTLE + JUDGED + 2) * period
    pulse = f"{DELAY * 1e12:.4f}p {ramp * 1e12:.4f}p {ramp * 1e12:.4f}p {width * 1e12:.4f}p {period * 1e12:.4f}p"
    lines = [f"* divide-by-two of two ucml_latch at {corner.name}, {ghz:g} GHz, clock buffers {buffers}",
             spice.header(corner)]
    lines += [f".include {Path(path).resolve()}" for path in (latch, shared["ucml_bias"], shared["ucml_buf_x1"])]
    lines += [f"vdd VDD 0 {corner.vdd:g}", "vss VSS 0 0", "iref VDD IREF 50u", "xbias IREF VBN VDD VSS ucml_bias",
              f".nodeset v(VBN)=0.5 v(IREF)=0.5 v(QM)={low:g} v(QM_N)={high:g} v(QS)={high:g} v(QS_N)={low:g}",
              OPTIONS,
              f"vck ICK 0 pulse({low:.6g} {high:.6g} {pulse})",
              f"vckn ICK_N 0 pulse({high:.6g} {low:.6g} {pulse})"]

    # Master open while the clock is low, slave while it is high, the slave's outputs fed back crossed
    if buffers == "shared":
        lines += ["xclock ICK ICK_N CK CK_N VBN VDD VSS ucml_buf_x1",
                  "xmaster QS_N QS CK_N CK QM QM_N VBN VDD VSS ucml_latch",
                  "xslave QM QM_N CK CK_N QS QS_N VBN VDD VSS ucml_latch"]
    else:
        lines += ["xclockm ICK_N ICK CKM CKM_N VBN VDD VSS ucml_buf_x1",
                  "xclocks ICK ICK_N CKS CKS_N VBN VDD VSS ucml_buf_x1",
                  "xmaster QS_N QS CKM CKM_N QM QM_N VBN VDD VSS ucml_latch",
                  "xslave QM QM_N CKS CKS_N QS QS_N VBN VDD VSS ucml_latch"]
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"tran 5p {stop * 1e12:.4f}p 0 {min(40e-12, period / 20) * 1e12:.4f}p",
              "wrdata divide.txt v(qs) v(qs_n)", ".endc", ".end", ""]
    return "\n".join(lines)


def _lag(times, difference, start, stop, period, origin):
    """Mean delay of the output's crossings after the clock edges, on the circle of one period."""
    sign = np.sign(difference)
    index = np.nonzero(sign[1:] * sign[:-1] < 0)[0]
    found = []
    for at in index:
        t0, t1 = times[at], times[at + 1]
        v0, v1 = difference[at], difference[at + 1]
        when = t0 + (t1 - t0) * v0 / (v0 - v1)
        if start <= when <= stop:
            found.append(when)
    if not found:
        return 0.0
    angles = [2 * math.pi * (when - origin) / period for when in found]
    angle = math.atan2(sum(math.sin(a) for a in angles), sum(math.cos(a) for a in angles))
    return (angle / (2 * math.pi) % 1.0) * period


def judge(times, difference, ghz, settle=SETTLE, count=JUDGED, window=WINDOW):
    """Judge the output half-cycles after settle input periods: each sample at its half-cycle's centre must take
    the alternating sign with at least window volts. Returns (passed, margin in V, samples)."""
    times = np.asarray(times, dtype=float)
    difference = np.asarray(difference, dtype=float)
    if times.ndim != 1 or times.shape != difference.shape or times.size < 10:
        raise LatchStudyError("divide-by-two waveform is empty or ragged")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(difference))) or np.any(np.diff(times) < 0):
        raise LatchStudyError("divide-by-two waveform holds a value that is not a finite, ordered number")
    period = 1e-9 / ghz
    clock = edges(ghz, settle + count + 1)
    lag = _lag(times, difference, clock[settle], clock[settle + count], period, clock[0])
    samples = []
    for number in range(settle, settle + count):
        at = clock[number] + lag + period / 2
        if not times[0] <= at <= times[-1]:
            raise LatchStudyError(f"divide-by-two sample at {at * 1e12:.1f} ps lies outside the run of "
                                  f"{times[-1] * 1e12:.1f} ps")
        samples.append(float(np.interp(at, times, difference)))
    alternating = [(-1) ** number for number in range(count)]
    least = max(min(sign * flip * value for flip, value in zip(alternating, samples)) for sign in (1, -1))
    return least >= window, least - window, samples


def next_rate(outcomes, start=START, step=STEP, floor=FLOOR, ceiling=CEILING):
    """Next rate of a scan that climbs from start while it passes, or falls from it while it fails; None when done."""
    if not outcomes:
        return round(start, 2)
    if start not in outcomes:
        raise LatchStudyError(f"the scan holds no result at its start of {start:g} GHz")
    if outcomes[start]:
        top = max(outcomes)
        following = round(top + step, 2)
        return following if outcomes[top] and following <= ceiling else None
    bottom = min(outcomes)
    following = round(bottom - step, 2)
    return following if not outcomes[bottom] and following >= floor else None


def highest_rate(outcomes):
    """Highest passing rate below the lowest failing one, as (rate, kind): "at", "above" with no failure,
    or "below" the lowest rate run when every rate fails."""
    if not outcomes:
        raise LatchStudyError("no divide-by-two result to take the highest passing rate of")
    ordered = sorted(outcomes)
    failed = [rate for rate in ordered if not outcomes[rate]]
    if not failed:
        return ordered[-1], "above"
    passed = [rate for rate in ordered if rate < failed[0] and outcomes[rate]]
    if not passed:
        return ordered[0], "below"
    return passed[-1], "at"


def format_rate(result):
    rate, kind = result
    return {"at": f"{rate:.2f}", "above": f"≥ {rate:.2f}", "below": f"< {rate:.2f}"}[kind]


def rate_reaches(result, limit):
    rate, kind = result
    return kind != "below" and rate >= limit


def run_rate(folder, latch, shared, corner, ghz, buffers):
    text = deck(latch, shared, corner, ghz, buffers)
    try:
        (table,) = spice.run(folder, text, ["divide.txt"])
    except CharacteriseError as error:
        raise LatchStudyError(f"divide-by-two at {corner.name}, {ghz:g} GHz, buffers {buffers}: {error}") from None
    for column in ("v(qs)", "v(qs_n)"):
        if column not in table:
            raise LatchStudyError(f"divide-by-two at {corner.name}, {ghz:g} GHz: the table has no {column}")
    return judge(table["time"], table["v(qs)"] - table["v(qs_n)"], ghz)


def scan(folder, latch, shared, corner, buffers, report=say, label=""):
    """Run the divide-by-two rate by rate until the scan ends; return the highest passing rate and every outcome."""
    outcomes, margins = {}, {}
    while (ghz := next_rate(outcomes)) is not None:
        passed, margin, _ = run_rate(folder, latch, shared, corner, ghz, buffers)
        outcomes[ghz], margins[ghz] = passed, margin
        report(f"{label} divide-by-two {buffers} at {ghz:.2f} GHz: {'pass' if passed else 'fail'}, "
               f"least sample {(margin + WINDOW) * 1e3:.0f} mV")
    return highest_rate(outcomes), outcomes, margins
