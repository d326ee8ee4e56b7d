# Schematic bench driver tests

import importlib.util
import math
import subprocess
import sys
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches" / "schematic"
spec = importlib.util.spec_from_file_location("schematic_run", BENCHES / "run.py")
run = importlib.util.module_from_spec(spec)
sys.modules["schematic_run"] = run
spec.loader.exec_module(run)
BenchError = run.BenchError


def wrdata(columns, rows):
    lines = [" ".join(["time"] + list(columns))]
    lines += [" ".join(f"{value:.8e}" for value in row) for row in rows]
    return "\n".join(lines) + "\n"


def ramp_rows(count=20):
    return [(index * 1e-12, index * 0.01) for index in range(count)]


def bit_stream(bits, unit, lag, amplitude, edge=None, special=None):
    # Differential output holding each bit flat between transitions of width unit / 5
    edge = unit / 5 if edge is None else edge
    times, values = [], []
    steps = 50
    for index, bit in enumerate(bits):
        level = amplitude if bit == "1" else -amplitude
        if special and index in special:
            level = special[index]
        start = index * unit + lag
        previous = values[-1] if values else level
        for step in range(steps):
            at = start + unit * step / steps
            if at - start < edge:
                value = previous + (level - previous) * (at - start) / edge
            else:
                value = level
            times.append(at)
            values.append(value)
    return times, values


# Waveform parsing

def test_wrdata_parses_named_columns():
    table = run.read_wrdata(wrdata(["v(a)"], ramp_rows()), ["v(a)"])
    assert table["v(a)"][3] == pytest.approx(0.03)
    assert len(table["time"]) == 20


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (wrdata(["v(b)"], ramp_rows()), "columns"),
    (wrdata(["v(a)"], ramp_rows()).replace("1.00000000e-02", "1.0000000e-0x", 1), "unparsed"),
    (wrdata(["v(a)"], ramp_rows()).replace("1.00000000e-02", "nan", 1), "not finite"),
    (wrdata(["v(a)"], ramp_rows(5)), "only 5 points"),
    (wrdata(["v(a)"], ramp_rows())[:-20], "fields"),
    (wrdata(["v(a)"], list(reversed(ramp_rows()))), "backwards"),
])
def test_wrdata_rejects_garbled(text, message):
    with pytest.raises(BenchError, match=message):
        run.read_wrdata(text, ["v(a)"])


@pytest.mark.parametrize("returncode, stdout, stderr", [
    (1, "No. of Data Rows : 5", ""),
    (0, "No. of Data Rows : 5", "Error: no such vector v(x)"),
    (0, "doAnalyses: TRAN:  Timestep too small\nNo. of Data Rows : 5", ""),
    (0, "Note: Simulation executed from .control section", ""),
    (0, "No. of Data Rows : 5\nsimulation(s) aborted", ""),
])
def test_log_faults_fail(returncode, stdout, stderr):
    with pytest.raises(BenchError, match="deck"):
        run.check_log("deck", returncode, stdout, stderr)


def test_clean_log_passes():
    run.check_log("deck", 0, "OSDI(debug) WARNING: vmax\nNo. of Data Rows : 4023", "Note: gmin stepping")


def test_sample_outside_run_fails():
    with pytest.raises(BenchError, match="outside"):
        run.value_at([0.0, 1.0], [0.0, 1.0], 1.5)


# Judging

@pytest.mark.parametrize("rise, fall", [(30e-12, 41e-12), (41e-12, 30e-12)])
def test_worst_delay_takes_the_slower_edge(rise, fall):
    assert run.worst_delay(rise, fall) == 41e-12


def test_edge_delay_both_directions():
    times = [index * 1e-12 for index in range(400)]
    source = [-1 if at < 100e-12 else 1 if at < 250e-12 else -1 for at in times]
    target = [-1 if at < 130e-12 else 1 if at < 290e-12 else -1 for at in times]
    assert run.edge_delay(times, source, target, 0.0, 1, 1) == pytest.approx(30e-12, abs=1e-12)
    assert run.edge_delay(times, source, target, 200e-12, -1, -1) == pytest.approx(40e-12, abs=1e-12)


def test_edge_delay_without_response_fails():
    times = [index * 1e-12 for index in range(200)]
    source = [-1 if at < 100e-12 else 1 for at in times]
    with pytest.raises(BenchError, match="no output crossing"):
        run.edge_delay(times, source, [-1.0] * len(times), 0.0, 1, 1)


@pytest.mark.parametrize("held, upset", [(0.199, True), (0.201, False), (-0.3, True)])
def test_storage_upset_at_half_swing(held, upset):
    assert run.storage_upset(held, 1, 0.4) is upset
    assert run.storage_upset(-held, -1, 0.4) is upset


@pytest.mark.parametrize("least, upset", [(0.199, True), (0.201, False), (-0.05, True)])
def test_static_upset_at_half_swing(least, upset):
    assert run.static_upset(least, 0.4) is upset


@pytest.mark.parametrize("states", [
    [(1.075, 0.70), (1.065, 0.72)],
    [(1.065, 0.72), (1.075, 0.70)],
])
def test_levels_take_the_worst_state(states):
    figures = run.levels(states, 1.08)
    assert figures["high_below_vdd_mv"] == pytest.approx(15.0)
    assert figures["low_below_vdd_mv"] == pytest.approx(360.0)
    assert figures["swing_mv"] == pytest.approx(345.0)


def test_swing_ratio_takes_the_least_state():
    states = [(1.0, 0.6), (1.0, 0.62)]
    assert run.swing_ratio(states, [300e-6, 300e-6], 1400.0) == pytest.approx(0.38 / 0.42)
    assert run.swing_ratio(list(reversed(states)), [300e-6, 300e-6], 1400.0) == pytest.approx(0.38 / 0.42)


@pytest.mark.parametrize("value, passed", [(0.161, True), (0.159, False), (-0.2, False)])
def test_stream_bit_at_its_centre(value, passed):
    unit = 100e-12
    bits = run.PATTERN * 3
    times, diff = bit_stream(bits, unit, 40e-12, 0.3, special={45: value if bits[45] == "1" else -value})
    edges = [index * unit for index in range(64)]
    outcome = run.judge_stream(times, diff, edges, unit, run.RATE_JUDGED, run.PATTERN, (0, 1, 2, 3))
    assert outcome["passed"] is passed
    assert outcome["latency"] == 0


def test_stream_finds_the_latency():
    unit = 100e-12
    bits = "0" + run.PATTERN * 3
    times, diff = bit_stream(bits, unit, 30e-12, 0.3)
    edges = [index * unit for index in range(64)]
    outcome = run.judge_stream(times, diff, edges, unit, run.RATE_JUDGED, run.PATTERN, (0, 1, 2, 3))
    assert outcome["passed"] and outcome["latency"] == 1


def test_stream_that_does_not_divide_fails():
    unit = 100e-12
    times, diff = bit_stream("1100" * 8, unit, 30e-12, 0.3)
    edges = [index * unit for index in range(26)]
    outcome = run.judge_stream(times, diff, edges, unit, run.TOGGLE_JUDGED, "10", (0, 1))
    assert not outcome["passed"]


def test_stuck_stream_fails():
    times = [index * 1e-12 for index in range(8000)]
    outcome = run.judge_stream(times, [0.3] * len(times), [index * 100e-12 for index in range(64)], 100e-12,
                               run.RATE_JUDGED, run.PATTERN, (0, 1))
    assert not outcome["passed"] and outcome["margin_mv"] is None


@pytest.mark.parametrize("results, highest", [
    ({4: True, 5: True, 6: False}, 5),
    ({6: False, 5: True, 4: True}, 5),
    ({4: True, 5: False, 6: True}, 4),
    ({6: True, 4: False, 5: True}, None),
    ({2: True, 8: True}, 8),
])
def test_highest_passing_rate(results, highest):
    assert run.highest_passing(results) == highest


def test_bisection_finds_the_threshold():
    result = run.bisect_charge(lambda charge: charge >= 36.7)
    assert result[0] == "at"
    assert 36.7 <= result[1] <= 36.7 * 1.03


def test_bisection_ends():
    assert run.bisect_charge(lambda charge: False) == ("above", 1000.0)
    assert run.bisect_charge(lambda charge: True)[0] == "below"


@pytest.mark.parametrize("results", [
    [("at", 35.2), ("at", 41.4), ("above", 1000.0)],
    [("above", 1000.0), ("at", 41.4), ("at", 35.2)],
])
def test_least_charge_is_kept(results):
    assert min(results, key=run.charge_order) == ("at", 35.2)


@pytest.mark.parametrize("results, least", [
    ([("pass", 30.0), ("fail", 30.0)], ("fail", 30.0)),
    ([("fail", 30.0), ("pass", 30.0)], ("fail", 30.0)),
    ([("at", 31.0), ("below", 1.03)], ("below", 1.03)),
    ([("below", 1.03), ("at", 31.0)], ("below", 1.03)),
    ([("pass", 30.0), ("at", 29.1)], ("at", 29.1)),
])
def test_least_charge_ranks_failures_first(results, least):
    assert min(results, key=run.charge_order) == least


@pytest.mark.parametrize("result, passed", [
    (("at", 30.9), True), (("at", 29.1), False), (("above", 1000.0), True), (("below", 1.03), False),
    (("pass", 30.0), True), (("fail", 30.0), False),
])
def test_charge_against_the_stated_charge(result, passed):
    assert run.charge_passes(result, 30.0) is passed


def test_pass_at_a_smaller_charge_cannot_judge():
    with pytest.raises(run.UpsetError):
        run.charge_passes(("pass", 20.0), 30.0)


def strike_table(scale):
    start = 1e-9
    times = [index * 1e-12 for index in range(4001)]
    charge = 30e-15
    current = [
        scale * charge / (run.STRIKE_FALL - run.STRIKE_RISE)
        * (math.exp(-(at - start) / run.STRIKE_FALL) - math.exp(-(at - start) / run.STRIKE_RISE))
        if at > start else 0.0
        for at in times
    ]
    return {"time": times, "i(vstrike)": current}, charge, start


def test_strike_charge_is_checked():
    table, charge, start = strike_table(1.0)
    run.check_strike(table, charge, start, start + 3e-9)
    table, charge, start = strike_table(0.9)
    with pytest.raises(BenchError, match="delivered"):
        run.check_strike(table, charge, start, start + 3e-9)


# Runs

def fake_runner(tmp_path):
    return run.Runner(tmp_path / "runs", 10, dict(run.SIZES), run.HERE / "parts.inc")


def fake_ngspice(monkeypatch, stdout, data=None, timeout=False):
    def fake(command, cwd, **options):
        if timeout:
            raise subprocess.TimeoutExpired(command, options["timeout"])
        if data is not None:
            (Path(cwd) / "data.txt").write_text(data)
        return subprocess.CompletedProcess(command, 0, stdout, "")
    monkeypatch.setattr(run.subprocess, "run", fake)


def test_missing_waveform_fails(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, "No. of Data Rows : 5")
    with pytest.raises(BenchError, match="mux2-typ_1p20V_25C-S1Y1: ngspice wrote no waveform"):
        run.mux_measure(fake_runner(tmp_path), "typ_1p20V_25C", 1, 1)


def test_garbled_waveform_fails(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, "No. of Data Rows : 5", data="time v(y)\n0 1\n")
    with pytest.raises(BenchError, match="buf_x1-typ_1p20V_25C-s1: waveform columns"):
        run.buf_measure(fake_runner(tmp_path), "typ_1p20V_25C", 1)


def test_timeout_fails(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, "", timeout=True)
    with pytest.raises(BenchError, match="timed out"):
        run.toggle_measure(fake_runner(tmp_path), "typ_1p20V_25C", 4)


def test_missing_measurement_fails(tmp_path, monkeypatch):
    # A waveform that ends before the sample time must not read as zero
    columns = run.MUX_COLUMNS
    rows = [(index * 1e-12,) + (1.0,) * len(columns) for index in range(20)]
    fake_ngspice(monkeypatch, "No. of Data Rows : 20", data=wrdata(columns, rows))
    with pytest.raises(BenchError, match="mux2-typ_1p20V_25C-S1Y1: sample time"):
        run.mux_measure(fake_runner(tmp_path), "typ_1p20V_25C", 1, 1)


def test_error_in_a_worker_stops_the_driver(tmp_path, monkeypatch, capsys):
    fake_ngspice(monkeypatch, "Error: unknown subckt")
    status = run.main(["--bench", "dff_toggle", "--corner", "typ_1p20V_25C", "--out", str(tmp_path)])
    assert status == 2
    assert "dff_toggle-typ_1p20V_25C-" in capsys.readouterr().err


def test_operating_point_on_the_kit(tmp_path):
    deck = tmp_path / "op.sp"
    deck.write_text(
        "* kit operating point\n"
        ".lib cornerMOSlv.lib ${mos}\n.lib cornerRES.lib ${res}\n.include ${parts}\n.temp ${temp}\n"
        "vdd VDD 0 ${vdd}\nvss VSS 0 0\niref VDD IREF 50u\nxbias IREF VBN VDD VSS sch_bias\n"
        "xtail TAIL_M VBN VSS sch_tail_x1\nvtail TAIL TAIL_M 0\nvpair TAIL 0 0.4\n"
        "xrl RL VDD VSS sch_load_x1\nvrl RL 0 {${vdd}-0.45}\n"
        ".control\ntran 1p 10p\nset wr_singlescale\nset wr_vecnames\nwrdata data.txt i(vtail) i(vrl)\n"
        ".endc\n.end\n"
    )
    runner = fake_runner(tmp_path)
    table = runner.run("op", deck, "typ_1p20V_25C", ("i(vtail)", "i(vrl)"))
    itail, rl = run.operating_point(table, 5e-12)
    print(f"typical tail {itail * 1e6:.1f} uA, load {rl:.0f} Ohm")
    assert 200e-6 < itail < 400e-6
    assert 1300 < rl < 1700
