# Kit bench tests

import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import kit
import mux2_rate
from bitstream import BenchError

DECK = ROOT / "benches" / "kit.sp"
VDD = 1.2
LEVELS = {"SIGNOFF_LEVEL_LOW": "0.35", "SIGNOFF_LEVEL_HIGH": "0.03"}

# Delays in ps and currents in A of a clean delay run
DELAYS = {
    "ub_r": 21.1, "ub_rn": 19.0, "ub_f": 19.1, "ub_fn": 21.2, "kb_r": 63.3, "kb_f": 65.6,
    "ul_r": 110.3, "ul_rn": 118.3, "ul_f": 118.2, "ul_fn": 110.2, "kl_r": 178.3, "kl_f": 189.3,
    "umd_r": 60.8, "umd_rn": 55.0, "umd_f": 59.4, "umd_fn": 56.0, "kmd_r": 93.7, "kmd_f": 116.0,
    "umd1_r": 60.1, "umd1_rn": 55.5, "umd1_f": 58.9, "umd1_fn": 57.0, "kmd1_r": 93.1, "kmd1_f": 115.2,
    "ums_rr": 119.8, "ums_rrn": 112.0, "ums_ff": 120.5, "ums_ffn": 111.0,
    "ums_fr": 119.0, "ums_frn": 113.0, "ums_rf": 120.4, "ums_rfn": 110.0,
    "kms_rr": 91.9, "kms_ff": 117.5, "kms_fr": 135.6, "kms_rf": 159.0,
}
TAILS = {"iub": 312e-6, "iul": 306e-6, "ium": 316e-6}
KIT_POWER_UW = {"ikb": 9.4, "ikl": 41.5, "ikm": 17.2}

# The deck averages three whole cycles from the middle of the second bit, or from the middle of the latch's second
# hold, and counts eight output crossings in a run, or seven for a latch, whose first D change waits for the second
# clock
FIRST_SAMPLE = {"bit": 1.5, "latch": 1.875}
CROSSINGS = {"bit": 8, "latch": 7}


def delay_values(**changes):
    values = {"mode": "delay"}
    for name, picoseconds in DELAYS.items():
        values[name] = f"{picoseconds * 1e-12:.6e}"
    for key, tail in TAILS.items():
        for rate in (0,) + kit.POWER_RATES:
            values[f"{key}{rate}"] = f"{tail:.6e}"
    for key, power in KIT_POWER_UW.items():
        for rate in kit.POWER_RATES:
            values[f"{key}{rate}"] = f"{-power * rate * 1e-6 / VDD:.6e}"
    for key in list(TAILS) + list(KIT_POWER_UW):
        for rate in kit.POWER_RATES:
            start, end = kit.RUNS[rate]
            values[f"t{key[1:]}{rate}"] = f"{start + 7.5e-9 / rate:.6e}"
    values.update(changes)
    return values


def log_text(values):
    return "\n".join(f"kit_raw {name} {value}".rstrip() for name, value in values.items()) + "\n"


def figures(lines):
    found = {}
    for line in lines:
        name, value = line.split(" = ")
        found[name] = float(value)
    return found


# Reading the deck's raw lines

def test_raw_lines_are_read():
    values = kit.read_raw("noise\nkit_raw mode delay\nkit_raw ub_r 2.1e-11\nkit_raw kb_r \n")
    assert values == {"mode": "delay", "ub_r": "2.1e-11", "kb_r": ""}


def test_raw_line_twice_fails():
    with pytest.raises(BenchError, match="printed ub_r twice"):
        kit.read_raw("kit_raw mode delay\nkit_raw ub_r 1e-11\nkit_raw ub_r 2e-11\n")


def test_run_that_stopped_names_the_simulator_error():
    with pytest.raises(BenchError, match="unknown subckt.*sg13g2_dlhq_1"):
        kit.read_raw("Error: unknown subckt: xkl klq kd kc vddkl vss sg13g2_dlhq_1\n")


# Worst edges and ratios

@pytest.mark.parametrize("rise, fall", [(70.0, 50.0), (50.0, 70.0)])
def test_worst_edge_of_each_cell(rise, fall):
    worst = kit.worst_edges(delay_values(kb_r=f"{rise}e-12", kb_f=f"{fall}e-12"))
    assert worst["sg13g2_buf_1"] == pytest.approx(70e-12)


@pytest.mark.parametrize("slowest", ["ums_rr", "ums_ffn", "ums_fr", "ums_rfn"])
def test_worst_select_edge_of_four(slowest):
    worst = kit.worst_edges(delay_values(**{slowest: "130e-12"}))
    assert worst["ucml_mux2_select"] == pytest.approx(130e-12)


@pytest.mark.parametrize("ucml, other", [(("ul_r", 150.0), ("ul_fn", 100.0)), (("ul_fn", 150.0), ("ul_r", 100.0))])
def test_latch_ratio_takes_both_worst_edges(ucml, other):
    values = delay_values(**{ucml[0]: f"{ucml[1]}e-12", other[0]: f"{other[1]}e-12",
                             "kl_r": "200e-12", "kl_f": "250e-12"})
    found = figures(kit.delay_figures(values, VDD))
    assert found["latch_delay_ratio"] == pytest.approx(150 / 250, rel=1e-4)
    assert found["ucml_latch_ps"] == pytest.approx(150, rel=1e-4)
    assert found["sg13g2_dlhq_1_ps"] == pytest.approx(250, rel=1e-4)


def test_every_ratio_is_printed():
    found = figures(kit.delay_figures(delay_values(), VDD))
    assert found["buf_x1_delay_ratio"] == pytest.approx(21.2 / 65.6, rel=1e-4)
    assert found["mux2_data_delay_ratio"] == pytest.approx(60.8 / 116.0, rel=1e-4)
    assert found["mux2_select_delay_ratio"] == pytest.approx(120.5 / 159.0, rel=1e-4)


def test_kit_cell_that_never_switches_fails():
    with pytest.raises(BenchError, match="kl_r has no value: its measure failed"):
        kit.delay_figures(delay_values(kl_r=""), VDD)


def test_missing_edge_fails():
    values = delay_values()
    del values["kms_rf"]
    with pytest.raises(BenchError, match="printed no kms_rf"):
        kit.delay_figures(values, VDD)


@pytest.mark.parametrize("text", ["2.1x-11", "nan", "inf"])
def test_garbled_measurement_fails(text):
    with pytest.raises(BenchError, match="ub_f"):
        kit.delay_figures(delay_values(ub_f=text), VDD)


@pytest.mark.parametrize("picoseconds, passed", [(1999.0, True), (2001.0, False), (0.01, True), (-0.01, False)])
def test_delay_just_inside_and_past_its_range(picoseconds, passed):
    values = delay_values(umd_f=f"{picoseconds}e-12")
    if passed:
        kit.worst_edges(values)
    else:
        with pytest.raises(BenchError, match="umd_f took"):
            kit.worst_edges(values)


# Power and cross-over

def test_power_figures_by_hand():
    found = figures(kit.delay_figures(delay_values(), VDD))
    assert found["ucml_buf_x1_uw"] == pytest.approx(312e-6 * VDD * 1e6, rel=1e-4)
    assert found["sg13g2_dlhq_1_uw_2g"] == pytest.approx(83.0, rel=1e-4)
    # A kit power of 9.4 uW a Gb/s reaches 374.4 uW at 39.8 Gb/s
    assert found["buf_x1_crossover_gbps"] == pytest.approx(312e-6 * VDD * 1e6 / 9.4, rel=1e-4)
    assert found["latch_crossover_ghz"] == pytest.approx(306e-6 * VDD * 1e6 / 41.5, rel=1e-4)


@pytest.mark.parametrize("powers", [(10.0, 20.0, 40.0), (40.0, 20.0, 10.0)])
def test_crossover_needs_a_rising_power(powers):
    if powers[0] < powers[-1]:
        assert kit.crossover((1, 2, 4), powers, 100.0) == pytest.approx(10.0)
    else:
        with pytest.raises(BenchError, match="does not rise"):
            kit.crossover((1, 2, 4), powers, 100.0)


def test_crossover_of_an_offset_line():
    # 5 uW of leakage and 10 uW a Gb/s reach 105 uW at 10 Gb/s
    assert kit.crossover((1, 2, 4), (15.0, 25.0, 45.0), 105.0) == pytest.approx(10.0)


@pytest.mark.parametrize("late, counted", [(-1e-13, True), (1e-13, False)])
def test_kit_power_needs_every_bit_toggled(late, counted, capsys):
    _, end = kit.RUNS[4]
    found = figures(kit.delay_figures(delay_values(tkl4=f"{end + late:.9e}"), VDD))
    assert ("sg13g2_dlhq_1_uw_4g" in found) is counted
    if counted:
        assert found["latch_crossover_ghz"] == pytest.approx(306e-6 * VDD * 1e6 / 41.5, rel=1e-4)
    else:
        assert "sg13g2_dlhq_1 did not toggle every bit at 4 GHz" in capsys.readouterr().out
        # The line through 1 and 2 GHz alone still reaches the ucml power
        assert found["latch_crossover_ghz"] == pytest.approx(306e-6 * VDD * 1e6 / 41.5, rel=1e-4)


def test_kit_power_without_a_sixth_crossing_is_left_out(capsys):
    found = figures(kit.delay_figures(delay_values(tkb2="", tkb4=""), VDD))
    assert "sg13g2_buf_1_uw_2g" not in found and "buf_x1_crossover_gbps" not in found
    assert "fewer than two rates" in capsys.readouterr().out


def test_ucml_cell_that_does_not_toggle_fails():
    with pytest.raises(BenchError, match="ucml_mux2 did not toggle every bit at 4 Gb/s"):
        kit.delay_figures(delay_values(tum4=""), VDD)


def test_toggle_time_missing_from_the_deck_fails():
    values = delay_values()
    del values["tkm1"]
    with pytest.raises(BenchError, match="printed no tkm1"):
        kit.delay_figures(values, VDD)


def test_deck_windows_match_the_script():
    text = DECK.read_text()
    keys = {"ub": "bit", "um": "bit", "kb": "bit", "km": "bit", "ul": "latch", "kl": "latch"}
    for key, kind in keys.items():
        for rate in kit.POWER_RATES:
            start = kit.RUNS[rate][0] + FIRST_SAMPLE[kind] * 1e-9 / rate
            end = start + 6e-9 / rate
            average = re.search(rf"^meas tran i{key}{rate} avg \S+ from=(\S+)n to=(\S+)n$", text, re.M)
            toggle = re.search(rf"^meas tran t{key}{rate} when \S+=0 td=(\S+)n cross=(\d+)$", text, re.M)
            assert average and toggle, (key, rate)
            assert float(average.group(1)) * 1e-9 == pytest.approx(start)
            assert float(average.group(2)) * 1e-9 == pytest.approx(end)
            assert float(toggle.group(1)) * 1e-9 == pytest.approx(kit.RUNS[rate][0])
            assert int(toggle.group(2)) == CROSSINGS[kind]
            # Three whole cycles lie inside the run
            assert kit.RUNS[rate][0] < start < end < kit.RUNS[rate][1]


def test_unsupplied_kit_cell_fails():
    with pytest.raises(BenchError, match="sg13g2_mux2_1 draws .* at 4 Gb/s, so it is not supplied"):
        kit.delay_figures(delay_values(ikm4="1e-6"), VDD)


def test_ucml_cell_without_tail_fails():
    with pytest.raises(BenchError, match="ucml_latch draws -1e-09 A"):
        kit.delay_figures(delay_values(iul0="-1e-9"), VDD)


@pytest.mark.parametrize("scale, passed", [(1.049, True), (1.051, False), (0.951, True), (0.949, False)])
def test_ucml_tail_while_toggling_near_its_static_value(scale, passed):
    values = delay_values(ium2=f"{316e-6 * scale:.6e}")
    if passed:
        kit.delay_figures(values, VDD)
    else:
        with pytest.raises(BenchError, match="ucml_mux2 draws .* at 2 Gb/s against its static 316.0 uA"):
            kit.delay_figures(values, VDD)


# Serial rate from the least bit's margin

def outcomes(pairs):
    return {rate: (margin, 0.0) for rate, margin in pairs}


@pytest.mark.parametrize("order", [1, -1])
def test_crossing_rate_between_listed_rates(order):
    pairs = [(4, 0.5), (5, 0.2), (6, -0.2), (8, -0.6)][::order]
    rate = kit.crossing_rate(outcomes(pairs), "cell")
    assert rate == pytest.approx(math.exp((math.log(5) + math.log(6)) / 2))


def test_crossing_rate_on_a_listed_rate():
    assert kit.crossing_rate(outcomes([(4, 0.3), (5, 0.0), (6, -0.4)]), "cell") == pytest.approx(5.0)
    assert kit.crossing_rate(outcomes([(4, 0.3), (5, -1e-9), (6, -0.4)]), "cell") == pytest.approx(5.0, rel=1e-6)


def test_crossing_rate_takes_the_first_failure():
    rate = kit.crossing_rate(outcomes([(4, 0.2), (5, -0.2), (6, 0.1), (8, -0.6)]), "cell")
    assert 4 < rate < 5


def test_crossing_rate_above_the_list_fails():
    with pytest.raises(BenchError, match="passes at every listed rate up to 8 Gb/s"):
        kit.crossing_rate(outcomes([(4, 0.2), (8, 0.1)]), "cell")


def test_crossing_rate_below_the_list_fails():
    with pytest.raises(BenchError, match="fails at the lowest listed rate, 4 Gb/s"):
        kit.crossing_rate(outcomes([(4, -0.2), (8, -0.5)]), "cell")


# Whole rate runs from single-pole outputs

def stream_fraction(at, unit):
    # The ideal stream of the deck: bit k from the start of slot k, with ramps of a fifth of a slot
    position = at / unit
    index = math.floor(position)
    bits = mux2_rate.STREAM
    level = float(bits[min(index, len(bits) - 1)])
    previous = float(bits[max(index - 1, 0)])
    fraction = position - index
    if index > 0 and fraction < 0.1:
        return previous + (level - previous) * (fraction + 0.1) / 0.2
    if index + 1 < len(bits) and fraction > 0.9:
        following = float(bits[index + 1])
        return level + (following - level) * (fraction - 0.9) / 0.2
    return level


def select_fraction(at, unit):
    position = at / unit
    edge = round(position)
    offset = position - edge
    if edge >= 1 and abs(offset) < 0.1:
        before = float((edge - 1) % 2)
        return before + (1 - 2 * before) * (offset + 0.1) / 0.2
    return float(math.floor(position) % 2)


def single_pole(gbps, tau, steps=60):
    # First-order response to the stream, from rest at its first bit
    unit = 1e-9 / gbps
    count = len(mux2_rate.STREAM) * steps
    step = unit / steps
    state = 2 * stream_fraction(0, unit) - 1
    rows = []
    for index in range(count + 1):
        at = index * step
        target = 2 * stream_fraction(at, unit) - 1
        rows.append((at, select_fraction(at, unit), state))
        state += (target - state) * (1 - math.exp(-step / tau))
    return rows


def rate_folder(folder, rates, ucml_tau, kit_tau, amplitude=0.4656, buffer_scale=1.0, latch_scale=1.0):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text("* run\n.control\nset rates = ( " + " ".join(rates) + " )\n.endc\n.end\n")
    (folder / "run.log").write_text(log_text({
        "mode": "rate", "ucml_mux2_high": f"{amplitude}", "ucml_mux2_low": f"{-amplitude}",
        "kit_mux2_high": f"{VDD}", "kit_mux2_low": "1e-7"}))
    for label in rates:
        ucml_rows = single_pole(float(label), ucml_tau)
        kit_rows = single_pole(float(label), kit_tau)
        lines = ["time v(fs) v(half) v(umd) v(kmx) v(ubd) v(uld)"]
        for (at, select, ucml), (_, _, other) in zip(ucml_rows, kit_rows):
            values = (at, select, 0.5, amplitude * ucml, VDD / 2 * (1 + other),
                      buffer_scale * amplitude * ucml, latch_scale * amplitude * ucml)
            lines.append(" ".join(f"{value:.10e}" for value in values))
        (folder / kit.WAVEFORM.format(rate=label)).write_text("\n".join(lines) + "\n")
    return dict(LEVELS, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD))


RATES = ["2", "3", "4", "5", "6", "7", "8", "9", "10", "12", "16"]


def test_equal_single_poles_read_a_ratio_of_one(tmp_path, capsys):
    environment = rate_folder(tmp_path, RATES, 150e-12, 150e-12)
    assert kit.main(environment) == 0
    found = figures(line for line in capsys.readouterr().out.splitlines() if " = " in line)
    print(f"rates {found['ucml_mux2_gbps']:.2f} and {found['sg13g2_mux2_1_gbps']:.2f} Gb/s")
    assert found["mux2_rate_ratio"] == pytest.approx(1.0, abs=0.1)
    assert 4 < found["ucml_mux2_gbps"] < 16


def test_rate_rule_tracks_the_time_constant(tmp_path, capsys):
    # A kit mux twice as slow reads about half the rate
    environment = rate_folder(tmp_path, RATES, 100e-12, 200e-12)
    assert kit.main(environment) == 0
    found = figures(line for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert found["mux2_rate_ratio"] == pytest.approx(2.0, rel=0.15)


def test_toggle_rates_are_the_highest_passing(tmp_path, capsys):
    environment = rate_folder(tmp_path, RATES, 150e-12, 150e-12, latch_scale=0.7)
    assert kit.main(environment) == 0
    found = figures(line for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert found["buf_x1_toggle_gbps"] > found["latch_toggle_gbps"]
    assert found["latch_toggle_gbps"] in [float(rate) for rate in RATES]


def broken_rate_run(folder, case):
    environment = rate_folder(folder, ["3", "5", "16"], 150e-12, 150e-12)
    if case == "missing waveform":
        (folder / "kit_rate_5.txt").unlink()
    elif case == "garbled waveform":
        path = folder / "kit_rate_5.txt"
        path.write_text(path.read_text().replace("e-", "x-", 1))
    elif case == "wrong columns":
        path = folder / "kit_rate_5.txt"
        path.write_text(path.read_text().replace("v(kmx)", "v(kmy)", 1))
    elif case == "flat kit output":
        log = (folder / "run.log").read_text().replace("kit_mux2_high 1.2", "kit_mux2_high 1e-7")
        (folder / "run.log").write_text(log)
    elif case == "no static level":
        log = (folder / "run.log").read_text().replace("kit_raw ucml_mux2_low -0.4656\n", "")
        (folder / "run.log").write_text(log)
    elif case == "no level":
        del environment["SIGNOFF_LEVEL_LOW"]
    elif case == "no log":
        (folder / "run.log").unlink()
    elif case == "unknown mode":
        (folder / "run.log").write_text("kit_raw mode fast\n")
    else:
        raise AssertionError(case)
    return environment


@pytest.mark.parametrize("case, message", [
    ("missing waveform", "no waveform for 5 Gb/s"),
    ("garbled waveform", "kit_rate_5.txt: waveform line 2: unparsed"),
    ("wrong columns", "kit_rate_5.txt: waveform columns"),
    ("flat kit output", "kit_mux2 static output is 1e-07 V for a 1"),
    ("no static level", "printed no ucml_mux2_low"),
    ("no level", "SIGNOFF_LEVEL_LOW is not set"),
    ("no log", "missing"),
    ("unknown mode", "unknown mode 'fast'"),
])
def test_broken_rate_run_fails(tmp_path, capsys, case, message):
    environment = broken_rate_run(tmp_path, case)
    assert kit.main(environment) != 0
    captured = capsys.readouterr()
    assert message in captured.err
    assert "mux2_rate_ratio" not in captured.out


def test_delay_run_through_the_script(tmp_path):
    (tmp_path / "run.log").write_text(log_text(delay_values()))
    environment = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": str(VDD)}
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "kit.py")], env=environment,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "latch_delay_ratio = 0.62" in done.stdout
    (tmp_path / "run.log").write_text(log_text(delay_values(kb_f="")))
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "kit.py")], env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "kb_f has no value" in done.stderr


@pytest.mark.parametrize("text, message", [
    ("1.2V", "SIGNOFF_VDD is '1.2V', not a number"),
    ("nan", "SIGNOFF_VDD is 'nan', not a finite number"),
    ("0", "SIGNOFF_VDD is 0 V, not a positive number"),
    ("-1e-6", "SIGNOFF_VDD is -1e-06 V, not a positive number"),
])
def test_garbled_supply_fails(tmp_path, capsys, text, message):
    (tmp_path / "run.log").write_text(log_text(delay_values()))
    assert kit.main({"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": text}) != 0
    assert message in capsys.readouterr().err


def test_delay_run_without_supply_fails(tmp_path, capsys):
    (tmp_path / "run.log").write_text(log_text(delay_values()))
    assert kit.main({"SIGNOFF_DIR": str(tmp_path)}) != 0
    assert "SIGNOFF_VDD is not set" in capsys.readouterr().err


# The deck

def test_deck_matches_the_script():
    text = DECK.read_text()
    rates = mux2_rate.listed_rates(text)
    assert min(rates.values()) <= 2 and max(rates.values()) >= 16
    stop = re.search(r"let stop = (\d+)e-9 / \$gbps", text)
    assert stop and int(stop.group(1)) == len(mux2_rate.STREAM)
    write = re.search(r"wrdata (\S+) (.*)$", text, re.MULTILINE)
    assert write.group(1) == kit.WAVEFORM.format(rate="{$gbps}")
    assert tuple(write.group(2).split()) == kit.COLUMNS
    printed = set(re.findall(r'echo "kit_raw (\w+) ', text))
    needed = {edge for edges in kit.EDGES.values() for edge in edges}
    for _, ucml_key, _, kit_key, _ in kit.PAIRS.values():
        needed |= {f"{key}{rate}" for key in (ucml_key, kit_key) for rate in kit.POWER_RATES}
    needed |= {"ucml_mux2_high", "ucml_mux2_low", "kit_mux2_high", "kit_mux2_low", "iub0", "iul0", "ium0"}
    assert needed <= printed, sorted(needed - printed)
    assert ".include benches/stream.inc" in text


def test_only_the_toggle_measures_may_fail():
    config = tomllib.loads((ROOT / "signoff" / "ucml.toml").read_text())
    bench = next(bench for bench in config["bench"] if bench["name"] == "kit")
    toggles = set(re.findall(r"^meas tran (t\w+) when", DECK.read_text(), re.M))
    assert set(bench["may_fail"]) == toggles and len(toggles) == 18
