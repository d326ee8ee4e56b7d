# Upset study tests
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ucml.characterise import spice
from ucml.upset import (CHARGE_TOLERANCE, Bisection, bisect_charge, charge_passes, check_delivered, least_charge,
                        static_upset, storage_upset, strike_charge, strike_current)
from ucml.upset import nets, strikes, study
from ucml.upset.errors import UpsetError
from ucml.upset.hold import Library

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "ucml.toml"
EXTRACTED = ROOT / "build" / "extracted"
LIBERTY = ROOT / "lib" / "ucml_typ_1p20V_25C.lib"
CORNER = "typ_1p20V_25C"
OTHER_CORNER = "slow_1p08V_125C"
JOBS = 2
PS = 1e-12
FC = 1e-15

# Hand estimate of the buffer's critical charge
ITAIL = 300e-6
ESTIMATE_TIME = 112e-12

PAIR = """\
* hand netlist of a differential pair
.subckt pair A A_N
+ Y Y_N VBN VDD VSS
X0 Y A
+ tail VSS sg13_lv_nmos w=2u l=0.13u
X1 Y_N A_N tail VSS sg13_lv_nmos w=2u l=0.13u
X2 tail VBN VSS VSS sg13_hv_nmos w=2u l=0.5u
X3 VDD VBN rep VSS sg13_lv_nmos w=1u l=0.5u
X4 VDD Y VSS rppd w=0.8u l=4.4u
X5 VDD Y_N VSS rppd w=0.8u l=4.4u
X6 VDD mid VSS rppd w=0.8u l=4.4u
X7 mid rep VSS rppd w=0.8u l=4.4u
C0 Y VSS 1f
R0 Y_N far 1
.ends pair
"""


def case(cell, net, state, time="", data="", corner=CORNER):
    return strikes.Case(cell, corner, net, tuple(state.items()), time, data)


def target(setup, name):
    (found,) = [item for item in setup.targets if item.name == name]
    return found


@pytest.fixture(scope="module")
def netlists(config):
    return [EXTRACTED / f"{name}.spice" for name in config["library"]["cells"]]


@pytest.fixture(scope="module")
def setup(netlists):
    return study.load(CONFIG, netlists, [CORNER], root=ROOT)


# Judging and bisection

def test_least_charge_keeps_the_least():
    for results in ([("at", 20.0), ("at", 40.0)], [("at", 40.0), ("at", 20.0)]):
        assert least_charge(results) == ("at", 20.0)
    mixed = [("above", 1000.0), ("pass", 30.0), ("at", 42.6), ("below", 1.03), ("fail", 30.0)]
    for results in (mixed, mixed[::-1]):
        assert least_charge(results) == ("below", 1.03)
    for results in ([("pass", 30.0), ("fail", 30.0)], [("fail", 30.0), ("pass", 30.0)]):
        assert least_charge(results) == ("fail", 30.0)
    for results in ([("above", 1000.0), ("pass", 30.0)], [("pass", 30.0), ("above", 1000.0)]):
        assert least_charge(results) == ("pass", 30.0)
    assert least_charge(iter([("fail", 30.0), ("at", 25.0)])) == ("at", 25.0)


def test_least_charge_of_nothing_fails():
    with pytest.raises(UpsetError):
        least_charge([])


def counted(threshold):
    calls = []

    def upset(charge):
        calls.append(charge)
        return charge >= threshold
    return upset, calls


def test_bisection_never_upset_is_above_the_range():
    upset, calls = counted(float("inf"))
    assert bisect_charge(upset) == ("above", 1000.0)
    assert calls == [1000.0]


def test_bisection_always_upset_is_below_the_range():
    upset, calls = counted(0.0)
    kind, value = bisect_charge(upset)
    assert kind == "below"
    assert 1.0 < value < 1.05
    assert len(calls) == 9
    assert calls == sorted(calls, reverse=True)


def test_bisection_finds_a_threshold():
    upset, calls = counted(36.7)
    kind, value = bisect_charge(upset)
    assert kind == "at"
    assert 36.7 <= value <= 36.7 * 1.03
    assert calls[0] == 1000.0
    assert len(calls) == 9


# The first middle upsets here, so every later step must search below it
def test_bisection_converges_downward():
    upset, calls = counted(10.0)
    kind, value = bisect_charge(upset)
    assert kind == "at"
    assert 10.0 <= value <= 10.0 * 1.03
    assert calls[1] == pytest.approx(1000 ** 0.5)
    assert all(charge < calls[1] for charge in calls[2:])
    assert len(calls) == 9


def test_finished_bisection_gives_no_charge():
    search = Bisection()
    search.record(False)
    assert search.finished
    with pytest.raises(UpsetError):
        search.charge()

    search = Bisection()
    while not search.finished:
        search.record(search.charge() >= 36.7)
    with pytest.raises(UpsetError):
        search.charge()


def test_charge_passes_just_past_the_stated_charge():
    assert charge_passes(("at", 30.01), 30.0)
    assert not charge_passes(("at", 30.0), 30.0)
    assert not charge_passes(("at", 29.99), 30.0)
    assert charge_passes(("above", 1000.0), 30.0)
    assert not charge_passes(("below", 1.03), 30.0)
    assert charge_passes(("pass", 30.0), 30.0)
    assert not charge_passes(("fail", 30.0), 30.0)


def test_charge_passes_refuses_a_strike_that_cannot_judge():
    with pytest.raises(UpsetError, match="pass at 29 fC cannot judge 30 fC"):
        charge_passes(("pass", 29.0), 30.0)
    with pytest.raises(UpsetError, match="fail at 31 fC cannot judge 30 fC"):
        charge_passes(("fail", 31.0), 30.0)


def test_storage_upset_at_half_the_swing():
    swing = 0.4
    assert not storage_upset(0.201, 1, swing)
    assert storage_upset(0.199, 1, swing)
    assert not storage_upset(-0.201, -1, swing)
    assert storage_upset(-0.199, -1, swing)

    # Flip the stored value
    assert storage_upset(0.3, -1, swing)
    assert storage_upset(-0.3, 1, swing)


def test_static_upset_at_half_the_swing():
    swing = 0.4
    assert not static_upset(0.201, swing)
    assert static_upset(0.199, swing)
    assert static_upset(-0.199, swing)
    assert static_upset(-0.3, swing)


# Strike charge

def test_delivered_charge_within_tolerance():
    charge, duration = 30 * FC, 1.01e-9
    expected = strike_charge(charge, duration)
    for share in (0.99, 1.01):
        check_delivered(expected * share, charge, duration)
    for share in (0.97, 1.03):
        with pytest.raises(UpsetError, match="strike delivered"):
            check_delivered(expected * share, charge, duration)


def test_strike_current_integrates_to_the_charge():
    charge = 30 * FC
    times = np.linspace(0.0, 3e-9, 300001)
    current = np.array([strike_current(charge, at) for at in times])
    assert np.trapezoid(current, times) / FC == pytest.approx(30.0, rel=1e-4)

    # Check the partial charges too
    for duration in (30e-12, 150e-12, 1e-9):
        inside = times <= duration
        delivered = np.trapezoid(current[inside], times[inside])
        assert delivered / FC == pytest.approx(strike_charge(charge, duration) / FC, rel=1e-3)
    assert strike_current(charge, 0.0) == 0.0
    assert strike_current(charge, -1e-12) == 0.0


# The deck's points sample the double exponential, so their area must still match it
def test_strike_points_deliver_the_charge():
    charge, at, duration = 30 * FC, strikes.STRIKE_AT, 1.01e-9
    points = strikes.strike_points(charge, at)
    times = np.linspace(at, at + duration, 100001)
    current = np.interp(times, [point[0] for point in points], [point[1] for point in points])
    delivered = np.trapezoid(current, times)
    assert abs(delivered - strike_charge(charge, duration)) < CHARGE_TOLERANCE * charge / 4


def test_delivered_charge_is_read_on_the_struck_net(setup):
    buffer = target(setup, "ucml_buf_x1")
    struck = case("ucml_buf_x1", "Y", {"A": 1})
    plan = strikes.combinational_plan(buffer, setup.buffer, struck)
    times = np.arange(0.0, plan.stop + PS / 2, PS)
    wave = np.array([strike_current(30 * FC, at - plan.strike) for at in times])
    table = {"time": times}
    for number, net in enumerate(buffer.struck):
        table[f"i(vstrike{number})"] = wave if net == "Y" else np.zeros_like(times)
    strikes.check_charge(table, buffer, struck, 30.0, plan)

    # Strike another net, then deliver too little
    with pytest.raises(UpsetError, match="strike delivered 0.000 fC"):
        strikes.check_charge(table, buffer, case("ucml_buf_x1", "Y_N", {"A": 1}), 30.0, plan)
    table[f"i(vstrike{buffer.struck.index('Y')})"] = 0.95 * wave
    with pytest.raises(UpsetError, match="strike delivered"):
        strikes.check_charge(table, buffer, struck, 30.0, plan)


# Struck nets

def test_struck_nets_of_a_hand_netlist():
    found = nets.subcircuits(PAIR)
    pair = found["pair"]
    assert pair.ports == ["A", "A_N", "Y", "Y_N", "VBN", "VDD", "VSS"]
    assert pair.struck() == ["Y", "Y_N", "rep", "tail"]
    assert [model for model, _ in pair.devices] == ["sg13_lv_nmos"] * 2 + ["sg13_hv_nmos", "sg13_lv_nmos"]
    assert len(pair.resistors) == 4


def test_struck_nets_of_the_extracted_cells():
    expected = {"ucml_latch": ["Q", "Q_N", "sd", "sh", "tail"], "ucml_bias": ["IREF", "x"], "ucml_tap": []}
    for name, struck in expected.items():
        assert nets.read(EXTRACTED / f"{name}.spice")[name].struck() == struck


def test_missing_netlist_is_named(tmp_path):
    path = tmp_path / "nokit_cell.spice"
    with pytest.raises(UpsetError, match=re.escape(str(path))):
        nets.read(path)


def test_subcircuit_without_ends_fails():
    text = PAIR.replace(".ends pair\n", "")
    with pytest.raises(UpsetError, match="pair has no .ends"):
        nets.subcircuits(text)


def test_mos_line_with_three_nodes_fails():
    text = PAIR.replace("X1 Y_N A_N tail VSS", "X1 Y_N A_N tail")
    with pytest.raises(UpsetError, match="four nodes"):
        nets.subcircuits(text)


def test_cell_must_be_in_the_netlists_with_its_ports():
    found = nets.read(EXTRACTED / "ucml_buf_x1.spice")
    ports = "A A_N Y Y_N VBN VDD VSS".split()
    assert nets.cell(found, "ucml_buf_x1", ports) is found["ucml_buf_x1"]
    with pytest.raises(UpsetError, match="cell nokit_cell is not in the extracted netlists"):
        nets.cell(found, "nokit_cell", ports)
    for wrong in (ports[:-1], ports[1:] + ports[:1], ["A", "A_N", "Y", "Y_N", "VBN", "VDD", "GND"]):
        with pytest.raises(UpsetError, match="ucml_buf_x1: the netlist's ports"):
            nets.cell(found, "ucml_buf_x1", wrong)


# Hold from the Liberty

def hold_group(text):
    cell = text.index("cell (ucml_latch)")
    marker = text.index("timing_type : hold_falling;", cell)
    begin = text.rindex("timing () {", cell, marker)
    depth = 0
    for at in range(text.index("{", begin), len(text)):
        depth += {"{": 1, "}": -1}.get(text[at], 0)
        if depth == 0:
            return marker, begin, at + 1
    raise AssertionError("unclosed hold_falling group")


# Replace the latch's hold_falling tables, five rows of five
def with_hold(text, rise, fall):
    marker, _, _ = hold_group(text)
    for sense, rows in (("rise_constraint", rise), ("fall_constraint", fall)):
        begin = text.index("values (", text.index(sense, marker))
        end = text.index(");", begin) + 2
        body = ", \\\n".join('"' + ", ".join(f"{value:g}" for value in row) + '"' for row in rows)
        text = text[:begin] + f"values ( \\\n{body} \\\n);" + text[end:]
    return text


def flat(value):
    return [[value] * 5 for _ in range(5)]


def liberty(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_hold_picks_the_data_edge(tmp_path):
    text = LIBERTY.read_text()
    first = Library(liberty(tmp_path, "first.lib", with_hold(text, flat(-0.030), flat(0.025))))
    second = Library(liberty(tmp_path, "second.lib", with_hold(text, flat(0.025), flat(-0.030))))
    assert first.hold("ucml_latch", True, 60 * PS, 60 * PS) / PS == pytest.approx(-30)
    assert first.hold("ucml_latch", False, 60 * PS, 60 * PS) / PS == pytest.approx(25)
    assert second.hold("ucml_latch", True, 60 * PS, 60 * PS) / PS == pytest.approx(25)
    assert second.hold("ucml_latch", False, 60 * PS, 60 * PS) / PS == pytest.approx(-30)


# Rows follow the data slew and columns the clock slew, as the template's variables state
def test_hold_reads_the_data_slew_down_the_rows(tmp_path):
    rows = [[0.001 * (row + 1)] * 5 for row in range(5)]
    columns = [[0.001 * (column + 1) for column in range(5)] for _ in range(5)]
    text = with_hold(LIBERTY.read_text(), rows, columns)
    library = Library(liberty(tmp_path, "axes.lib", text))
    assert library.hold("ucml_latch", True, 30 * PS, 160 * PS) / PS == pytest.approx(2)
    assert library.hold("ucml_latch", False, 160 * PS, 30 * PS) / PS == pytest.approx(2)


def test_liberty_without_hold_fails(tmp_path):
    text = LIBERTY.read_text()
    _, begin, end = hold_group(text)
    library = Library(liberty(tmp_path, "nohold.lib", text[:begin] + text[end:]))
    assert library.storage("ucml_latch").data == "D"
    with pytest.raises(UpsetError, match="0 hold_falling tables"):
        library.hold("ucml_latch", True, 60 * PS, 60 * PS)


def test_truncated_liberty_fails(tmp_path):
    text = LIBERTY.read_text()
    path = liberty(tmp_path, "truncated.lib", text[:len(text) // 2])
    with pytest.raises(UpsetError, match=re.escape(str(path))):
        Library(path)


def test_missing_liberty_fails(tmp_path):
    path = tmp_path / "nokit.lib"
    with pytest.raises(UpsetError, match=re.escape(str(path))):
        Library(path)


def test_hold_outside_the_table_fails():
    library = Library(LIBERTY)
    for data_slew, clock_slew in ((400 * PS, 60 * PS), (60 * PS, 5 * PS)):
        with pytest.raises(UpsetError, match="outside the table"):
            library.hold("ucml_latch", True, data_slew, clock_slew)


def test_storage_of_the_library_cells():
    library = Library(LIBERTY)
    assert library.storage("ucml_buf_x1") is None
    latch = library.storage("ucml_latch")
    assert (latch.enable, latch.data, latch.closing_rises) == ("CLK", "D", False)
    with pytest.raises(UpsetError, match="no latch group"):
        library.hold("ucml_buf_x1", True, 60 * PS, 60 * PS)


# Figures

def test_figures_count_nets(setup):
    buffer, latch = target(setup, "ucml_buf_x1"), target(setup, "ucml_latch")
    results = {
        case("ucml_buf_x1", "Y", {"A": 1}): ("fail", 30.0),
        case("ucml_buf_x1", "Y", {"A": 0}): ("pass", 30.0),
        case("ucml_buf_x1", "Y_N", {"A": 0}): ("at", 30.01),
        case("ucml_buf_x1", "tail", {"A": 1}): ("above", 1000.0),
        case("ucml_latch", "Q", {"D": 1}, "t20p", "hold"): ("fail", 30.0),
        case("ucml_latch", "Q", {"D": 1}, "t500p", "hold"): ("fail", 30.0),
        case("ucml_latch", "Q", {"D": 0}, "t20p", "late"): ("pass", 30.0),
        case("ucml_latch", "Q_N", {"D": 0}, "t20p", "hold"): ("pass", 30.0),
        case("ucml_latch", "Q_N", {"D": 0}, "t20p", "hold", OTHER_CORNER): ("fail", 30.0),
        case("ucml_latch", "sd", {"D": 1}, "t20p", "hold"): ("at", 42.6),
        case("ucml_latch", "sh", {"D": 1}, "t20p", "hold"): ("at", 55.0),
        case("ucml_latch", "tail", {"D": 1}, "t20p", "hold"): ("above", 1000.0),
    }
    found = study.figures(results, [buffer, latch], CORNER)
    assert found["nets"] == 8
    assert found["fraction_pct"] == pytest.approx(75.0)
    assert found["storage_upsets"] == 1
    assert found["below"] == ["ucml_buf_x1 Y", "ucml_latch Q"]

    # Upset the other storage net too
    results[case("ucml_latch", "Q_N", {"D": 0}, "t500p", "late")] = ("fail", 30.0)
    found = study.figures(results, [buffer, latch], CORNER)
    assert found["storage_upsets"] == 2
    assert found["fraction_pct"] == pytest.approx(62.5)


def test_figures_need_every_net(setup):
    latch = target(setup, "ucml_latch")
    results = {case("ucml_latch", net, {"D": 1}, "t20p", "hold"): ("pass", 30.0) for net in latch.struck}
    assert study.figures(results, [latch], CORNER)["fraction_pct"] == pytest.approx(100.0)
    del results[case("ucml_latch", "sh", {"D": 1}, "t20p", "hold")]
    with pytest.raises(UpsetError, match=f"ucml_latch net sh has no strike result at {CORNER}"):
        study.figures(results, [latch], CORNER)
    with pytest.raises(UpsetError, match="ucml_latch net Q"):
        study.figures(results, [latch], OTHER_CORNER)


# Inputs of the study

def test_load_refuses_an_unknown_corner(netlists):
    with pytest.raises(UpsetError, match="corner nokit_corner is not a locked corner"):
        study.load(CONFIG, netlists, ["nokit_corner"], root=ROOT)


def test_load_refuses_an_unknown_cell(netlists):
    with pytest.raises(UpsetError, match="cell nokit_cell is not a cell of the library"):
        study.load(CONFIG, netlists, [CORNER], ["nokit_cell"], root=ROOT)


def test_load_refuses_a_missing_netlist(netlists, tmp_path):
    missing = tmp_path / "nokit_cell.spice"
    with pytest.raises(UpsetError, match=re.escape(str(missing))):
        study.load(CONFIG, [*netlists, missing], [CORNER], root=ROOT)


def test_load_refuses_a_corner_without_liberty(netlists, tmp_path, monkeypatch):
    with pytest.raises(UpsetError, match=re.escape(str(tmp_path / "lib" / f"ucml_{CORNER}.lib"))):
        study.load(CONFIG, netlists, [CORNER], root=tmp_path)

    # Drop the corner from the configuration's Liberty files
    paths = study.library_paths
    monkeypatch.setattr(study, "library_paths",
                        lambda config, root: {name: path for name, path in paths(config, root).items()
                                              if name != CORNER})
    with pytest.raises(UpsetError, match=f"corner {CORNER} has no Liberty file"):
        study.load(CONFIG, netlists, [CORNER], root=ROOT)


def command(*arguments, environment=None):
    return subprocess.run([sys.executable, "-m", "ucml.upset", *arguments], cwd=ROOT, capture_output=True,
                          text=True, env=environment, timeout=60)


def test_study_with_an_unknown_cell_leaves_the_document(tmp_path):
    doc = tmp_path / "upset.md"
    shutil.copy(ROOT / "README.md", doc)
    before = doc.read_bytes()
    done = command("study", "--cell", "nokit_cell", "--doc", str(doc), "--out", str(tmp_path / "out"))
    assert done.returncode == 2
    assert "upset study stopped" in done.stderr and "nokit_cell" in done.stderr
    assert doc.read_bytes() == before
    assert sorted(path.name for path in tmp_path.iterdir()) == ["upset.md"]


def test_bench_needs_the_signoff_corner():
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    done = command("bench", environment=environment)
    assert done.returncode == 2
    assert "SIGNOFF_CORNER is not set" in done.stderr


# Strike runs at the typical corner

@pytest.fixture(scope="module")
def includes(setup, netlists, tmp_path_factory):
    header = tmp_path_factory.mktemp("header") / "header.spice"
    header.write_text(spice.header(setup.corners[0]))
    return {CORNER: [header, *netlists]}


# Hold-time strike on Q first, with a charge well past what the hardened hold is stated for, so that the later runs
# of the batch start after an upset
LATCH_CASES = [
    case("ucml_latch", "Q", {"D": 1}, "t20p", "hold"),
    case("ucml_latch", "Q", {"D": 1}, "t20p", "late"),
    case("ucml_latch", "Q_N", {"D": 0}, "t500p", "hold"),
    case("ucml_latch", "tail", {"D": 1}, "t20p", "late"),
]
LATCH_CHARGES = [200.0, 30.0, 30.0, 30.0]


@pytest.fixture(scope="module")
def latch_runs(setup, includes, tmp_path_factory):
    runner = strikes.Runner(tmp_path_factory.mktemp("latch"), JOBS, includes)
    latch = target(setup, "ucml_latch")
    found = strikes.calibrations(runner, [latch], setup.buffer, setup.corners, setup.libraries)
    corner = setup.corners[0]
    processes = runner.processes
    batch = list(zip(LATCH_CASES, LATCH_CHARGES))
    batched = strikes.strike_batch(runner, latch, setup.buffer, corner, batch, found)
    processes = runner.processes - processes
    work = [(strikes.strike_batch, (runner, latch, setup.buffer, corner, [item], found)) for item in batch]
    alone = [outcome for outcomes in runner.map(work) for outcome in outcomes]
    return found, batched, alone, processes


def test_batched_strikes_match_lone_strikes(latch_runs):
    _, batched, alone, processes = latch_runs
    assert processes == 1
    assert [outcome.case for outcome in batched] == LATCH_CASES
    assert [outcome.case for outcome in alone] == LATCH_CASES
    for together, single in zip(batched, alone):
        assert together.upset == single.upset
        assert abs(together.margin - single.margin) < 1e-3
    assert batched[0].upset
    assert not all(outcome.upset for outcome in batched)


def test_data_edge_at_the_hold_and_late(latch_runs):
    found, batched, _, _ = latch_runs
    hold = found["ucml_latch", CORNER, 1].hold
    assert abs(batched[0].offset - hold) < 1 * PS
    assert abs(batched[1].offset - strikes.LATE) < 1 * PS


BUFFER_CASE = case("ucml_buf_x1", "Y", {"A": 1})


@pytest.fixture(scope="module")
def buffer_charge(setup, includes, tmp_path_factory):
    runner = strikes.Runner(tmp_path_factory.mktemp("buffer"), JOBS, includes)
    buffer = target(setup, "ucml_buf_x1")
    results, _ = strikes.bisect_all(runner, [buffer], setup.buffer, setup.corners, [BUFFER_CASE], {},
                                    report=lambda text: None)
    return results[BUFFER_CASE]


def test_buffer_charge_near_the_hand_estimate(buffer_charge):
    kind, charge = buffer_charge
    assert kind == "at"
    estimate = ITAIL * ESTIMATE_TIME / FC
    assert 0.7 < charge / estimate < 1.43


def test_fine_steps_give_the_same_verdicts(setup, includes, buffer_charge, tmp_path_factory):
    _, charge = buffer_charge
    buffer = target(setup, "ucml_buf_x1")
    batch = [(BUFFER_CASE, 0.9 * charge), (BUFFER_CASE, 1.1 * charge)]
    verdicts = []
    for fine in (False, True):
        runner = strikes.Runner(tmp_path_factory.mktemp("fine" if fine else "coarse"), JOBS, includes, fine=fine)
        outcomes = strikes.strike_batch(runner, buffer, setup.buffer, setup.corners[0], batch, {})
        verdicts.append([outcome.upset for outcome in outcomes])
    assert verdicts == [[False, True], [False, True]]


def test_failed_run_names_the_cell(setup, includes, tmp_path):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text("* garbled include\ngarbled ( line\n")
    header, *extracted = includes[CORNER]
    runner = strikes.Runner(tmp_path / "runs", JOBS, {CORNER: [header, garbled, *extracted]})
    buffer = target(setup, "ucml_buf_x1")
    with pytest.raises(UpsetError, match=f"ucml_buf_x1 at {CORNER}: .*ngspice failed"):
        strikes.strike_batch(runner, buffer, setup.buffer, setup.corners[0], [(BUFFER_CASE, 30.0)], {})


# A hold that moves with every reading never lets the data edge settle, and the bench must stop
def test_calibration_that_never_settles_fails(setup, includes, tmp_path):
    runner = strikes.Runner(tmp_path, JOBS, includes)
    latch = target(setup, "ucml_latch")
    calls = []

    class Wandering:
        def hold(self, name, rising, data_slew, clock_slew):
            calls.append(rising)
            return (-40 if calls.count(rising) % 2 else -20) * PS

    libraries = {corner.name: Wandering() for corner in setup.corners}
    with pytest.raises(UpsetError, match=f"did not settle within 0.5 ps of the hold in {strikes.CALIBRATION_ROUNDS} rounds"):
        strikes.calibrations(runner, [latch], setup.buffer, setup.corners, libraries)
    print(f"{len(calls)} hold readings")
