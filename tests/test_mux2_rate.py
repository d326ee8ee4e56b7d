# mux2 rate bench tests

import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import mux2_rate
from bitstream import BenchError

DECK = ROOT / "benches" / "mux2.sp"
STREAM_SOURCES = ROOT / "benches" / "stream.inc"
LEVELS = {"SIGNOFF_LEVEL_LOW": "0.35", "SIGNOFF_LEVEL_HIGH": "0.03"}
CORNER = {"vdd": 1.2, "level_low": 0.35, "level_high": 0.03}
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


# Synthetic waveforms

def slot_level(bits, index, amplitude, special):
    if special and index in special:
        return special[index]
    return amplitude if bits[max(index, 0)] == "1" else -amplitude


def output_at(at, unit, bits, amplitude, lag, special):
    # Each bit holds flat after a ramp of a fifth of a slot, starting lag slots after its edge
    position = at / unit - lag
    index = math.floor(position)
    level = slot_level(bits, index, amplitude, special)
    previous = slot_level(bits, index - 1, amplitude, special)
    fraction = position - index
    if index > 0 and fraction < 0.2:
        return previous + (level - previous) * fraction / 0.2
    return level


def select_at(at, unit):
    # The select source is high in the odd slots, with ramps of a tenth of a slot centred on the edges
    position = at / unit
    edge = round(position)
    offset = position - edge
    if edge >= 1 and abs(offset) < 0.05:
        before = 0.3 if (edge - 1) % 2 else -0.3
        return before * (1 - 2 * (offset + 0.05) / 0.1)
    return 0.3 if math.floor(position) % 2 else -0.3


def waveform_text(gbps, bits=None, amplitude=0.3, lag=0.3, special=None, slots=None, select_gbps=None):
    bits = mux2_rate.STREAM if bits is None else bits
    unit = 1e-9 / gbps
    select_unit = 1e-9 / (select_gbps or gbps)
    count = len(mux2_rate.STREAM) if slots is None else slots
    steps = 40
    lines = ["time v(y) v(y_n) v(is) v(is_n)"]
    for index in range(count * steps + 1):
        at = index * unit / steps
        output = output_at(at, unit, bits, amplitude, lag, special)
        select = select_at(at, select_unit)
        values = (at, 0.9 + output / 2, 0.9 - output / 2, 0.9 + select / 2, 0.9 - select / 2)
        lines.append(" ".join(f"{value:.10e}" for value in values))
    return "\n".join(lines) + "\n"


def write_run(folder, rates, waveforms):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text("* run\n.control\nset rates = ( " + " ".join(rates) + " )\n.endc\n.end\n")
    for label, text in waveforms.items():
        (folder / mux2_rate.WAVEFORM.format(rate=label)).write_text(text)
    return dict(LEVELS, SIGNOFF_DIR=str(folder))


def judge(text, gbps=4):
    window = mux2_rate.corner_window(LEVELS)
    return mux2_rate.judge_waveform(text, gbps, window)


# Deck

def spice_value(text, names):
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        text = text[1:-1]
    text = re.sub(r"(?<![\w.])(\d+(?:\.\d*)?(?:e[+-]?\d+)?)([fpnumk])\b",
                  lambda match: f"({match.group(1)}*{SUFFIXES[match.group(2)]})", text)
    return eval(text, {"__builtins__": {}}, names)


def deck_lines(path=DECK):
    lines = []
    for line in path.read_text().splitlines():
        if line.lower().startswith(".include"):
            lines.extend(deck_lines(ROOT / line.split()[1]))
        elif line.startswith("+"):
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    return lines


def deck_names(ut):
    names = dict(CORNER, ut=ut)
    for line in deck_lines():
        if line.lower().startswith(".param"):
            for key, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", line[len(".param"):]):
                if key != "ut":
                    names[key] = spice_value(value, names)
        elif line.lower().startswith(".func"):
            match = re.match(r"\.func\s+(\w+)\((\w+)\)\s*(\{.*\})\s*$", line, re.IGNORECASE)
            name, argument, body = match.groups()
            names[name] = lambda value, body=body, argument=argument: spice_value(body, dict(names, **{argument: value}))
    return names


def deck_source(name, names):
    for line in deck_lines():
        fields = line.split()
        if fields[0].lower() == name:
            match = re.search(r"(pwl|pulse)\((.*)\)\s*$", line, re.IGNORECASE)
            assert match, f"source {name} has no pwl or pulse"
            tokens = re.findall(r"\{[^}]*\}|[^\s{}]+", match.group(2))
            return match.group(1).lower(), [spice_value(token, names) for token in tokens]
    raise AssertionError(f"deck has no source {name}")


def source_at(kind, values, at):
    if kind == "pulse":
        low, high, delay, rise, fall, width, period = values
        if at <= delay:
            return low
        phase = (at - delay) % period
        if phase < rise:
            return low + (high - low) * phase / rise
        if phase < rise + width:
            return high
        if phase < rise + width + fall:
            return high + (low - high) * (phase - rise - width) / fall
        return low
    points = list(zip(values[::2], values[1::2]))
    assert all(later[0] > earlier[0] for earlier, later in zip(points, points[1:])), "pwl times must rise"
    if at >= points[-1][0]:
        return points[-1][1]
    for (start, first), (stop, second) in zip(points, points[1:]):
        if start <= at <= stop:
            return first + (second - first) * (at - start) / (stop - start)


@pytest.mark.parametrize("gbps", [2, 8])
def test_deck_carries_the_stream(gbps):
    ut = 1e-9 / gbps
    names = deck_names(ut)
    sources = {name: deck_source(name, names) for name in ("vfs", "vfa0", "vfa1")}
    stream = mux2_rate.STREAM
    print(f"checking {len(stream)} slots of {ut * 1e12:.0f} ps")
    for index, bit in enumerate(stream):
        centre = (index + 0.5) * ut
        assert source_at(*sources["vfs"], centre) == pytest.approx(index % 2), f"S in slot {index}"
        data = "vfa0" if index % 2 == 0 else "vfa1"
        # The selected input holds its bit from the middle of the slot before to the middle of the slot after
        for at in (max(index - 0.35, 0) * ut, centre, (index + 1.35) * ut):
            assert source_at(*sources[data], at) == pytest.approx(int(bit)), f"{data} for bit {index}"


def test_deck_drives_the_stream_at_the_legal_levels():
    lines = deck_lines()
    print("checking the select and data pins against their fractions")
    for net, fraction in (("IS", "FS"), ("IA0", "FA0"), ("IA1", "FA1")):
        assert any(line.split()[1:] == [net, "0", "v", "=", "{lo}", "+", "({hi}", "-", "{lo})", "*", f"v({fraction})"]
                   for line in lines), net
        assert any(line.split()[1:] == [f"{net}_N", "0", "v", "=", "{hi}", "-", "({hi}", "-", "{lo})", "*",
                                        f"v({fraction})"] for line in lines), f"{net}_N"


def test_deck_matches_the_judge():
    text = DECK.read_text()
    rates = mux2_rate.listed_rates(text)
    assert list(rates.values()) == [2, 3, 4, 5, 6, 7, 8]
    stop = re.search(r"let stop = (\d+)e-9 / \$gbps", text)
    assert stop and int(stop.group(1)) == len(mux2_rate.STREAM)
    write = re.search(r"wrdata (\S+) (.*)$", text, re.MULTILINE)
    assert write.group(1) == mux2_rate.WAVEFORM.format(rate="{$gbps}")
    assert tuple(write.group(2).split()) == mux2_rate.COLUMNS


def test_stream_starts_with_the_lead():
    assert mux2_rate.STREAM[mux2_rate.JUDGED[0]:mux2_rate.JUDGED[-1] + 1] == mux2_rate.PATTERN


# Judging one rate

def test_window_from_the_levels():
    assert mux2_rate.corner_window(LEVELS) == pytest.approx(0.160)


def test_clean_stream_passes():
    outcome = judge(waveform_text(4))
    assert outcome["passed"] and outcome["latency"] == 0
    assert outcome["margin_mv"] == pytest.approx(300, abs=0.5)


@pytest.mark.parametrize("bit", ["1", "0"])
@pytest.mark.parametrize("size, passed", [(0.161, True), (0.159, False)])
def test_bit_at_the_window(bit, size, passed):
    index = next(index for index in mux2_rate.JUDGED if mux2_rate.STREAM[index] == bit and index > 20)
    value = size if bit == "1" else -size
    outcome = judge(waveform_text(4, special={index: value}))
    assert outcome["passed"] is passed
    assert outcome["margin_mv"] == pytest.approx(size * 1e3, abs=0.5)


def test_wrong_sign_bit_fails():
    index = mux2_rate.JUDGED[17]
    value = -0.3 if mux2_rate.STREAM[index] == "1" else 0.3
    outcome = judge(waveform_text(4, special={index: value}))
    assert not outcome["passed"]
    assert outcome["margin_mv"] < 0


def test_latency_is_found():
    bits = mux2_rate.STREAM[0] * 2 + mux2_rate.STREAM
    outcome = judge(waveform_text(4, bits=bits, lag=0.6))
    assert outcome["passed"] and outcome["latency"] == 2


def test_stuck_output_fails():
    outcome = judge(waveform_text(4, bits="1" * len(mux2_rate.STREAM)))
    assert not outcome["passed"]


# Whole runs

@pytest.mark.parametrize("order", [("2", "3", "4"), ("4", "3", "2")])
def test_highest_rate_in_either_order(tmp_path, capsys, order):
    environment = write_run(tmp_path, order, {label: waveform_text(int(label)) for label in order})
    assert mux2_rate.main(environment) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[-1] == "rate_gbps = 4"
    assert not any(line.startswith("note") for line in lines)


def test_rate_above_a_failing_one_is_named(tmp_path, capsys):
    waveforms = {"2": waveform_text(2), "3": waveform_text(3, amplitude=0.1), "4": waveform_text(4)}
    environment = write_run(tmp_path, ["2", "3", "4"], waveforms)
    assert mux2_rate.main(environment) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[-1] == "rate_gbps = 2"
    assert any(line.startswith("note: 4 Gb/s passed above 3 Gb/s") for line in lines)


def test_failing_lowest_rate_gives_zero(tmp_path, capsys):
    waveforms = {"2": waveform_text(2, amplitude=0.1), "3": waveform_text(3)}
    environment = write_run(tmp_path, ["2", "3"], waveforms)
    assert mux2_rate.main(environment) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "rate_gbps = 0"


def broken_run(folder, case):
    clean = {"2": waveform_text(2), "3": waveform_text(3)}
    if case == "missing rate":
        return write_run(folder, ["2", "3"], {"2": clean["2"]})
    if case == "empty waveform":
        return write_run(folder, ["2", "3"], dict(clean, **{"3": ""}))
    if case == "garbled waveform":
        return write_run(folder, ["2", "3"], dict(clean, **{"3": clean["3"].replace("e-", "x-", 1)}))
    if case == "short waveform":
        return write_run(folder, ["2", "3"], dict(clean, **{"3": waveform_text(3, slots=30)}))
    if case == "wrong slot":
        return write_run(folder, ["2", "3"], dict(clean, **{"3": waveform_text(3, select_gbps=4)}))
    if case == "no deck":
        environment = write_run(folder, ["2", "3"], clean)
        (folder / "run.sp").unlink()
        return environment
    if case == "no rates":
        environment = write_run(folder, ["2", "3"], clean)
        (folder / "run.sp").write_text("* run\n.end\n")
        return environment
    if case == "garbled rate":
        return write_run(folder, ["2", "3x"], clean)
    if case == "no level":
        environment = write_run(folder, ["2", "3"], clean)
        del environment["SIGNOFF_LEVEL_HIGH"]
        return environment
    if case == "garbled level":
        return dict(write_run(folder, ["2", "3"], clean), SIGNOFF_LEVEL_LOW="0.35V")
    if case == "no folder":
        environment = write_run(folder, ["2", "3"], clean)
        del environment["SIGNOFF_DIR"]
        return environment
    raise AssertionError(case)


@pytest.mark.parametrize("case, message", [
    ("missing rate", "no waveform for 3 Gb/s"),
    ("empty waveform", "mux2_rate_3.txt: empty waveform"),
    ("garbled waveform", "mux2_rate_3.txt: waveform line 2: unparsed"),
    ("short waveform", "mux2_rate_3.txt: select source crosses 29 times"),
    ("wrong slot", "not those of 3 Gb/s"),
    ("no deck", "missing deck"),
    ("no rates", "sets its rates 0 times"),
    ("garbled rate", "rate '3x' in the deck is not a number"),
    ("no level", "SIGNOFF_LEVEL_HIGH is not set"),
    ("garbled level", "SIGNOFF_LEVEL_LOW is '0.35V', not a number"),
    ("no folder", "SIGNOFF_DIR is not set"),
])
def test_broken_input_fails(tmp_path, capsys, case, message):
    environment = broken_run(tmp_path, case)
    assert mux2_rate.main(environment) != 0
    captured = capsys.readouterr()
    assert message in captured.err
    assert "rate_gbps" not in captured.out


def test_script_exit_status(tmp_path):
    environment = write_run(tmp_path, ["2", "3"], {"2": waveform_text(2), "3": waveform_text(3)})
    script = ROOT / "benches" / "mux2_rate.py"
    done = subprocess.run([sys.executable, str(script)], env=environment, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines()[-1] == "rate_gbps = 3"
    (tmp_path / "mux2_rate_3.txt").write_text("time v(y)\n")
    done = subprocess.run([sys.executable, str(script)], env=environment, capture_output=True, text=True)
    assert done.returncode != 0
    assert "mux2_rate_3.txt" in done.stderr


def test_bench_error_is_shared():
    with pytest.raises(BenchError):
        mux2_rate.listed_rates("")
