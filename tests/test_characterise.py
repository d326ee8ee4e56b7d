# Characteriser tests
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ucml.characterise import CharacteriseError, arcs, bench, corners, lef_area, libread, model, plain_cells
from ucml.characterise import search, spice, verilog, waves
from ucml.characterise.__main__ import COMMAND

ROOT = Path(__file__).resolve().parent.parent
TYPICAL = "typ_1p20V_25C"
LIBRARY_CELLS = ["ucml_bias", "ucml_buf_x1", "ucml_latch", "ucml_mux2", "ucml_tap"]
MUX = "(S & A1) | (!S & A0)"
PS = 1e-12


def subcircuit(name, ports):
    return f"* {name}, written by hand\n.subckt {name} {ports}\nr0 VDD VSS 1k\n.ends {name}\n"


def pwl_points(text):
    words = text.split()
    return [(float(time[:-1]), float(level)) for time, level in zip(words[0::2], words[1::2])]


def library_bytes():
    return {path.name: path.read_bytes() for path in sorted((ROOT / "lib").glob("*.lib"))}


# Missing and garbled input

def test_missing_netlist(cells, tmp_path):
    with pytest.raises(CharacteriseError, match=r"ucml_buf_x1\.spice: no extracted netlist") as error:
        bench.netlists(cells["ucml_buf_x1"], tmp_path)
    print(error.value)


def test_missing_fixture_netlist(cells, tmp_path):
    (tmp_path / "ucml_buf_x1.spice").write_text(subcircuit("ucml_buf_x1", "A A_N Y Y_N VBN VDD VSS"))
    with pytest.raises(CharacteriseError, match=r"ucml_bias\.spice: no extracted netlist") as error:
        bench.netlists(cells["ucml_buf_x1"], tmp_path)
    print(error.value)


def test_netlist_with_the_configured_ports(cells, tmp_path):
    (tmp_path / "ucml_buf_x1.spice").write_text(subcircuit("ucml_buf_x1", "A A_N Y Y_N VBN VDD VSS"))
    (tmp_path / "ucml_bias.spice").write_text(subcircuit("ucml_bias", "IREF VBN VDD VSS"))
    paths = bench.netlists(cells["ucml_buf_x1"], tmp_path)
    print("netlists:", " ".join(path.name for path in paths))
    assert [path.name for path in paths] == ["ucml_buf_x1.spice", "ucml_bias.spice"]


@pytest.mark.parametrize("ports", ["A_N A Y Y_N VBN VDD VSS", "A A_N Y Y_N VDD VSS", "A A_N Y Y_N VBN VDD VSS X"])
def test_netlist_with_other_ports(cells, tmp_path, ports):
    (tmp_path / "ucml_buf_x1.spice").write_text(subcircuit("ucml_buf_x1", ports))
    (tmp_path / "ucml_bias.spice").write_text(subcircuit("ucml_bias", "IREF VBN VDD VSS"))
    with pytest.raises(CharacteriseError, match=r"ucml_buf_x1\.spice: the subcircuit's ports are not") as error:
        bench.netlists(cells["ucml_buf_x1"], tmp_path)
    print(error.value)


def test_netlist_opening_with_its_subcircuit(cells, tmp_path):
    text = subcircuit("ucml_buf_x1", "A A_N Y Y_N VBN VDD VSS").split("\n", 1)[1]
    (tmp_path / "ucml_buf_x1.spice").write_text(text)
    (tmp_path / "ucml_bias.spice").write_text(subcircuit("ucml_bias", "IREF VBN VDD VSS"))
    assert len(bench.netlists(cells["ucml_buf_x1"], tmp_path)) == 2


DIVIDER = """* divider
v1 in 0 pwl(0 0 10p 1)
r1 in out 1k
r2 out 0 1k
{extra}
.control
set wr_singlescale
set wr_vecnames
tran 1p 20p
wrdata out.txt v(out) i(v1)
.endc
.end
"""


def test_ngspice_run_reads_its_table(tmp_path):
    (table,) = spice.run(tmp_path, DIVIDER.format(extra=""), ["out.txt"])
    print(f"divider: {len(table['time'])} points, v(out) ends at {table['v(out)'][-1]:.4f} V")
    assert sorted(table) == ["i(v1)", "time", "v(out)"]
    assert table["v(out)"][-1] == pytest.approx(0.5, abs=1e-6)


def test_ngspice_run_with_a_broken_line(tmp_path):
    with pytest.raises(CharacteriseError, match=r"run\.sp: ngspice failed") as error:
        spice.run(tmp_path, DIVIDER.format(extra="r3 out 0 abc"), ["out.txt"])
    print(error.value)


def test_ngspice_run_with_an_ignored_line(tmp_path):
    with pytest.raises(CharacteriseError, match=r"run\.sp: ngspice failed"):
        spice.run(tmp_path, DIVIDER.format(extra="r3 out 0"), ["out.txt"])


def test_ngspice_missing(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(CharacteriseError, match="ngspice is not on PATH"):
        spice.run(tmp_path, DIVIDER.format(extra=""), ["out.txt"])


def test_ngspice_time_out(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "RUN_LIMIT_S", 1e-3)
    with pytest.raises(CharacteriseError, match=r"run\.sp: ngspice ran past") as error:
        spice.run(tmp_path, DIVIDER.format(extra=""), ["out.txt"])
    print(error.value)


TABLES = {
    "non-number": (" time v(out)\n 0 0\n 1e-12 abc\n", "garbled table line"),
    "short line": (" time v(out)\n 0 0\n 1e-12\n 2e-12 1\n", "garbled table line"),
    "long line": (" time v(out)\n 0 0 0\n 1e-12 1 1\n", "garbled table"),
    "not finite": (" time v(out)\n 0 0\n 1e-12 nan\n", "garbled table"),
    "no points": (" time v(out)\n", "table holds no points"),
    "empty": ("", "table holds no points"),
}


@pytest.mark.parametrize("case", sorted(TABLES))
def test_garbled_table(tmp_path, case):
    text, reason = TABLES[case]
    path = tmp_path / "load0.txt"
    path.write_text(text)
    with pytest.raises(CharacteriseError, match=re.escape(f"{path}: {reason}")):
        spice.read_table(path)
    print(f"{case}: {reason}")


def test_missing_table(tmp_path):
    with pytest.raises(CharacteriseError, match=r"load0\.txt: ngspice wrote no table"):
        spice.read_table(tmp_path / "load0.txt")


LIBERTY = {
    "unclosed group": ("library (x) {\n  cell (a) {\n    area : 1;\n  }\n", "unclosed group library"),
    "stray word": ("library (x) {\n  cell (a) {\n    area 1;\n  }\n}\n", "unexpected '1' after area"),
    "no library": ("/* nothing */\n", "0 library groups"),
    "two libraries": ("library (x) {\n}\nlibrary (y) {\n}\n", "2 library groups"),
    "cut short": (None, "unclosed group"),
}
LIBERTY_MORE = {
    "no value": ("library (x) {\n  cell (a) {\n    area : ;\n  }\n}\n", "no value for area"),
    "extra brace": ("library (x) {\n  cell (a) {\n  }\n}\n}\ncell (b) {\n}\n", "unmatched }"),
    "open quote": ('library (x) {\n  cell (a) {\n    when : "A;\n  }\n}\n', "unclosed string"),
    "ends in an attribute": ("library (x) {\n  area :", "no value for area"),
}


def liberty_cases():
    for name, (text, reason) in sorted(LIBERTY.items()):
        yield pytest.param(text, reason, id=name)
    for name, (text, reason) in sorted(LIBERTY_MORE.items()):
        yield pytest.param(text, reason, id=name)


@pytest.mark.parametrize("text, reason", list(liberty_cases()))
def test_garbled_liberty(tmp_path, text, reason):
    if text is None:
        lines = (ROOT / "lib" / f"ucml_{TYPICAL}.lib").read_text().splitlines()
        text = "\n".join(lines[: len(lines) // 2]) + "\n"
    path = tmp_path / "garbled.lib"
    path.write_text(text)
    with pytest.raises(CharacteriseError, match=re.escape(str(path))) as error:
        libread.read(path)
    print(error.value)
    assert reason in str(error.value)


def test_missing_liberty(tmp_path):
    with pytest.raises(CharacteriseError, match=r"nolib\.lib: no such Liberty file"):
        libread.read(tmp_path / "nolib.lib")


# Thresholds

def ramp(rising, start=100 * PS, length=100 * PS, step=1 * PS, stop=400 * PS):
    time = np.arange(0.0, stop + step / 2, step)
    share = np.clip((time - start) / length, 0.0, 1.0)
    return time, share if rising else 1.0 - share


@pytest.mark.parametrize("rising", [True, False])
def test_crossing_of_a_ramp(rising):
    time, wave = ramp(rising, step=3 * PS)
    for level in (0.2, 0.5, 0.8):
        found = waves.crossing(time, wave, level, rising)
        expected = 100 * PS + (level if rising else 1.0 - level) * 100 * PS
        print(f"{'rise' if rising else 'fall'} through {level} V at {found / PS:.3f} ps")
        assert found == pytest.approx(expected, abs=1e-6 * PS)


@pytest.mark.parametrize("rising", [True, False])
def test_crossing_after_a_start(rising):
    time = np.arange(0.0, 600.5 * PS, 5 * PS)
    corners_ps = [0, 100, 150, 300, 350, 450, 500]
    pulses = np.interp(time, [value * PS for value in corners_ps], [0.0, 0.0, 1.0, 1.0, 0.0, 0.0, 1.0])
    wave = pulses if rising else 1.0 - pulses
    assert waves.crossing(time, wave, 0.5, rising) == pytest.approx(125 * PS)
    assert waves.crossing(time, wave, 0.5, rising, start=400 * PS) == pytest.approx(475 * PS)
    assert waves.crossing(time, wave, 0.5, not rising, start=200 * PS) == pytest.approx(325 * PS)


@pytest.mark.parametrize("rising", [True, False])
def test_crossing_just_past_and_just_short(rising):
    time = np.array([0.0, 100 * PS, 200 * PS, 300 * PS])
    peak = np.array([0.0, 0.0, 0.5 + 1e-6, 0.0])
    short = np.array([0.0, 0.0, 0.5 - 1e-6, 0.0])
    past = peak if rising else 1.0 - peak
    found = waves.crossing(time, past, 0.5, rising)
    print(f"crossing 1 uV past 0.5 V at {found / PS:.4f} ps")
    assert 100 * PS < found <= 200 * PS
    with pytest.raises(CharacteriseError, match=r"Y never crosses 0\.5000 V") as error:
        waves.crossing(time, short if rising else 1.0 - short, 0.5, rising, what="Y")
    print(error.value)


def test_crossing_between_start_and_next_sample():
    time = np.array([0.0, 10 * PS, 20 * PS, 30 * PS])
    wave = np.array([0.0, 0.0, 1.0, 1.0])
    assert waves.crossing(time, wave, 0.5, True, start=12 * PS) == pytest.approx(15 * PS)


@pytest.mark.parametrize("rising", [True, False])
def test_edge_of_a_ramp(rising):
    time, wave = ramp(rising, start=100 * PS, length=100 * PS, step=1 * PS)
    before, after = (0.0, 1.0) if rising else (1.0, 0.0)
    sense, delay, slew = waves.edge(time, wave, before, after, start=90 * PS, input_time=120 * PS)
    print(f"{'rise' if rising else 'fall'}: delay {delay / PS:.3f} ps, 20-80% slew {slew / PS:.3f} ps")
    assert sense == rising
    assert delay == pytest.approx(30 * PS, abs=1e-6 * PS)
    assert slew == pytest.approx(60 * PS, abs=1e-6 * PS)


def test_edge_of_a_reduced_swing():
    time, share = ramp(True, step=2 * PS)
    wave = 0.85 + 0.32 * share
    _, delay, slew = waves.edge(time, wave, 0.85, 1.17, start=0.0, input_time=100 * PS)
    assert delay == pytest.approx(50 * PS, abs=1e-6 * PS)
    assert slew == pytest.approx(60 * PS, abs=1e-6 * PS)


def test_integral_of_a_trapezoid():
    time = np.arange(0.0, 400.5 * PS, 7 * PS)
    shape = [0.0, 0.0, 2.0, 2.0, 0.0, 0.0]
    corners_ps = [0, 100, 150, 250, 300, 400]
    wave = np.interp(time, [value * PS for value in corners_ps], shape)
    whole = waves.integral(time, wave, 50 * PS, 350 * PS)
    half = waves.integral(time, wave, 0.0, 200 * PS)
    print(f"trapezoid {whole / PS:.3f} V ps, first half {half / PS:.3f} V ps")
    assert whole == pytest.approx(300 * PS, rel=0.02)
    assert half == pytest.approx(150 * PS, rel=0.02)
    assert waves.integral(time, np.full_like(time, 3.0), 13 * PS, 113 * PS) == pytest.approx(300 * PS)
    assert waves.integral(time, time, 0.0, 100 * PS) == pytest.approx(0.5 * (100 * PS) ** 2)


def test_value_outside_the_run():
    time = np.linspace(0.0, 100 * PS, 11)
    wave = time / PS
    assert waves.value_at(time, wave, 55 * PS) == pytest.approx(55.0)
    assert waves.value_at(time, wave, 100 * PS) == pytest.approx(100.0)
    for at in (-1 * PS, 101 * PS):
        with pytest.raises(CharacteriseError, match="no point at") as error:
            waves.value_at(time, wave, at)
        print(error.value)


# Worst-case picks

def test_worst_greater_delay_in_either_order():
    slow = {"delay": 41e-12, "name": "slow"}
    fast = {"delay": 39e-12, "name": "fast"}
    assert arcs.worst([slow, fast])["name"] == "slow"
    assert arcs.worst([fast, slow])["name"] == "slow"


def test_worst_tie_keeps_the_first():
    first = {"delay": 40e-12, "name": "first"}
    second = {"delay": 40e-12, "name": "second"}
    assert arcs.worst([first, second])["name"] == "first"
    assert arcs.worst([second, first])["name"] == "second"


def test_worst_of_nothing():
    with pytest.raises(CharacteriseError, match="no candidate"):
        arcs.worst([])


SLEWS = (10e-12, 40e-12)
LOADS = (5e-15, 15e-15)


# Two side states, each the slower one at two of the four grid points
def side_state_responses():
    found = []
    for state, offset in (("A0=0", 0.0), ("A0=1", 1.0)):
        for row, slew in enumerate(SLEWS):
            for column, load in enumerate(LOADS):
                slower = (row + column + offset) % 2 == 1
                found.append({"pin": "Y", "rising": True, "slew_in": slew, "load": load, "state": state,
                              "delay": (50 + 10 * row + 5 * column + (3 if slower else 0)) * PS,
                              "slew": (80 + (7 if slower else 0)) * PS,
                              "energy": 1e-15 * (2 if slower else 1)})
    return found


@pytest.mark.parametrize("order", ["as listed", "reversed"])
def test_grid_takes_the_slower_side_state(order):
    responses = side_state_responses()
    if order == "reversed":
        responses.reverse()
    delay, transition, energy = model._grid(responses, "Y", True, SLEWS, LOADS, "ucml_mux2 S")
    print(f"{order}: delay {np.round(np.array(delay) / PS, 3).tolist()} ps")
    for row in range(len(SLEWS)):
        for column in range(len(LOADS)):
            assert delay[row][column] == pytest.approx((53 + 10 * row + 5 * column) * PS), (row, column)
            assert transition[row][column] == pytest.approx(87 * PS), "slew of another state than the delay"
            assert energy[row][column] == pytest.approx(2e-15)


def test_grid_missing_point():
    responses = [item for item in side_state_responses() if item["load"] != LOADS[1] or item["slew_in"] != SLEWS[1]]
    with pytest.raises(CharacteriseError, match="ucml_mux2 S: no Y rise at 40 ps and 15 fF"):
        model._grid(responses, "Y", True, SLEWS, LOADS, "ucml_mux2 S")


LATCH_LIBERTY = """library (constraints) {{
  lu_table_template (constraint_template) {{
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.01, 0.16");
    index_2 ("0.01, 0.16");
  }}
  cell (ucml_latch) {{
    pin (D) {{
      direction : input;
      timing () {{
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_template) {{
          values ("{setup[0]}, {setup[0]}", "{setup[0]}, {setup[0]}");
        }}
        fall_constraint (constraint_template) {{
          values ("{setup[1]}, {setup[1]}", "{setup[1]}, {setup[1]}");
        }}
      }}
      timing () {{
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_template) {{
          values ("{hold[0]}, {hold[0]}", "{hold[0]}, {hold[0]}");
        }}
        fall_constraint (constraint_template) {{
          values ("{hold[1]}, {hold[1]}", "{hold[1]}, {hold[1]}");
        }}
      }}
    }}
  }}
}}
"""


@pytest.mark.parametrize("order", ["rise larger", "fall larger"])
def test_setuphold_takes_the_larger_constraint(tmp_path, order):
    setup, hold = (0.074, 0.051), (-0.038, -0.052)
    if order == "fall larger":
        setup, hold = setup[::-1], hold[::-1]
    path = tmp_path / "constraints.lib"
    path.write_text(LATCH_LIBERTY.format(setup=setup, hold=hold))
    lines = verilog.specify(libread.read(path), "ucml_latch", 0.05, 0.02)
    print(order, lines)
    assert lines == ["    $setuphold(negedge CLK, D, 74, -38);"]


def test_setup_without_hold(tmp_path):
    text = LATCH_LIBERTY.format(setup=(0.074, 0.051), hold=(-0.038, -0.052)).replace("hold_falling", "setup_falling")
    path = tmp_path / "constraints.lib"
    path.write_text(text)
    with pytest.raises(CharacteriseError, match="ucml_latch: a setup without its hold"):
        verilog.specify(libread.read(path), "ucml_latch", 0.05, 0.02)


EDGE = 37.3 * PS


@pytest.mark.parametrize("edge", [EDGE, -EDGE])
@pytest.mark.parametrize("start", [50 * PS, 0.0, -40 * PS])
def test_boundary_found_from_either_side(edge, start):
    probes = []

    def check(offset):
        probes.append(offset)
        return offset >= edge

    found = search.boundary(check, start)
    print(f"boundary {edge / PS:.1f} ps from {start / PS:.0f} ps: {found / PS:.3f} ps after {len(probes)} probes")
    assert edge <= found <= edge + search.RESOLUTION
    assert len(probes) < 20


def test_boundary_still_fails():
    with pytest.raises(CharacteriseError, match="ucml_latch setup: the cell still fails at"):
        search.boundary(lambda offset: False, 50 * PS, what="ucml_latch setup")


def test_boundary_still_works():
    with pytest.raises(CharacteriseError, match="ucml_latch hold: the cell still works at"):
        search.boundary(lambda offset: True, -40 * PS, what="ucml_latch hold")


# Input waveforms

LEVELS = (0.85, 1.17)


def test_pwl_separate_edges():
    drive = bench.Drive(0, [100 * PS, 500 * PS], 30 * PS)
    points = pwl_points(bench._pwl(LEVELS, drive, 1000 * PS))
    print("separate edges:", points)
    expected = [(0, 0.85), (100, 0.85), (150, 1.17), (500, 1.17), (550, 0.85), (1000, 0.85)]
    assert points == [pytest.approx(point, abs=1e-4) for point in expected]


def test_pwl_starting_high():
    drive = bench.Drive(1, [100 * PS], 60 * PS)
    points = pwl_points(bench._pwl(LEVELS, drive, 400 * PS))
    assert points == [pytest.approx(point, abs=1e-4) for point in [(0, 1.17), (100, 1.17), (200, 0.85), (400, 0.85)]]


def test_pwl_pulse_shorter_than_the_ramp():
    drive = bench.Drive(0, [100 * PS, 120 * PS], 30 * PS)
    points = pwl_points(bench._pwl(LEVELS, drive, 1000 * PS))
    print("short pulse:", points)
    turn = 0.85 + 0.4 * 0.32
    expected = [(0, 0.85), (100, 0.85), (120, turn), (140, 0.85), (1000, 0.85)]
    assert points == [pytest.approx(point, abs=1e-4) for point in expected]


def test_pwl_times_increase():
    sequences = [[100 * PS, 533.3 * PS, (533.3 + width) * PS] for width in (1, 5, 20, 42, 99, 101, 300)]
    sequences += [[100 * PS, 110 * PS, 115 * PS, 300 * PS], [0.0, 50 * PS], [100 * PS, 150 * PS, 151 * PS]]
    count = 0
    for edges in sequences:
        for slew in sorted({slew for slews in arcs.CONSTRAINT_SLEWS.values() for slew in slews} | set(arcs.SLEWS)):
            for initial in (0, 1):
                points = pwl_points(bench._pwl(LEVELS, bench.Drive(initial, edges, slew), 1500 * PS))
                times = [time for time, _ in points]
                assert all(later > earlier for earlier, later in zip(times, times[1:])), (edges, slew, points)
                assert all(LEVELS[0] - 1e-6 <= level <= LEVELS[1] + 1e-6 for _, level in points), (edges, slew)
                count += 1
    print(f"{count} waveforms, times strictly increasing")


def test_pwl_edge_at_the_end_of_the_last_ramp():
    drive = bench.Drive(0, [100 * PS, 533.3 * PS, 633.3 * PS], 60 * PS)
    points = pwl_points(bench._pwl(LEVELS, drive, 1500 * PS))
    print("edge at a ramp end:", points)
    times = [time for time, _ in points]
    assert all(later > earlier for earlier, later in zip(times, times[1:])), points


# Stand in for ngspice in the latch's pulse runs, passing every pulse of at least the given width
def fake_pulse_runs(width, bad):
    def simulate(folder, cell, corner, runs, extracted=None):
        ((drives, _, stop),) = runs
        text, _ = bench.deck(cell, corner, [], runs)
        for line in text.splitlines():
            if " pwl(" in line:
                times = [time for time, _ in pwl_points(line.split("pwl(")[1].rstrip(")"))]
                if any(later <= earlier for earlier, later in zip(times, times[1:])):
                    bad.append(line)
        clock = drives["CLK"]
        passed = clock.edges[2] - clock.edges[1] >= width
        stored = 0.3 if drives["D"].initial else -0.3
        final = -stored if passed else stored
        time = np.array([0.0, arcs.START, stop - 2 * PS, stop])
        return [{"time": time, "v(Q)": np.array([stored, stored, final, final]), "v(Q_N)": np.zeros(4)}]

    return simulate


def test_pulse_search_keeps_the_clock_in_order(cells, typical, monkeypatch, tmp_path):
    bad = []
    monkeypatch.setattr(arcs, "simulate", fake_pulse_runs(30 * PS, bad))
    latch = arcs.KINDS["ucml_latch"]
    check = latch.check("pulse", 1, 30 * PS, arcs.CONSTRAINT_SLEWS["pulse"][0], cells["ucml_latch"], typical, tmp_path)
    found = search.boundary(check, 90 * PS)
    print(f"pulse width {found / PS:.2f} ps")
    assert not bad, bad[0]


# Side states

def test_mux_function():
    for s in (0, 1):
        for a0 in (0, 1):
            for a1 in (0, 1):
                assert arcs.evaluate(MUX, {"S": s, "A0": a0, "A1": a1}) == (a1 if s else a0), (s, a0, a1)


def test_mux_side_states(cells):
    inputs = cells["ucml_mux2"].inputs
    assert sorted(inputs) == ["A0", "A1", "S"]
    found = {pin: arcs.side_states(inputs, MUX, pin) for pin in inputs}
    print("side states:", found)
    assert sorted(found["S"], key=lambda state: state["A0"]) == [{"A0": 0, "A1": 1}, {"A0": 1, "A1": 0}]
    assert sorted(found["A0"], key=lambda state: state["A1"]) == [{"A1": 0, "S": 0}, {"A1": 1, "S": 0}]
    assert sorted(found["A1"], key=lambda state: state["A0"]) == [{"A0": 0, "S": 1}, {"A0": 1, "S": 1}]


def test_mux_tasks(cells, typical):
    tasks = arcs.KINDS["ucml_mux2"].tasks(cells["ucml_mux2"], typical)
    arcs_by_pin = {}
    for task in tasks:
        if task.kind == "arc":
            arcs_by_pin.setdefault(task.args[0], set()).add(task.args[1])
    print({pin: sorted(states) for pin, states in arcs_by_pin.items()})
    assert {pin: len(states) for pin, states in arcs_by_pin.items()} == {"A0": 2, "A1": 2, "S": 2}
    assert len(tasks) == 6 + 1


# Command line

def characterise(*options):
    return subprocess.run([sys.executable, "-m", "ucml.characterise", *options], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


@pytest.mark.parametrize("options, named", [
    (["--cell", "nocell"], "cell nocell"),
    (["--corner", "nocorner"], "corner nocorner"),
    (["--extracted", "{empty}"], "{empty}/ucml_bias.spice"),
], ids=["cell", "corner", "netlist"])
def test_command_line_bad_input(tmp_path, options, named):
    empty = tmp_path / "extracted"
    empty.mkdir()
    out = tmp_path / "lib"
    out.mkdir()
    before = library_bytes()
    options = [option.format(empty=empty) for option in options]
    done = characterise(*options, "--out", str(out), "--runs", str(tmp_path / "runs"), "--lef", "lef")
    print(f"exit {done.returncode}: {done.stderr.strip()}")
    assert done.returncode == 2, done.stdout + done.stderr
    assert named.format(empty=empty) in done.stderr
    assert not any(out.iterdir()), "a library was written"
    assert library_bytes() == before, "the committed libraries changed"


# Verilog models

@pytest.fixture(scope="module")
def typical_library():
    return libread.read(ROOT / "lib" / f"ucml_{TYPICAL}.lib")


def hand_written(text):
    text = re.sub(r"\n  // specify block .*?endspecify\n", "\n", text, flags=re.S)
    return [line for line in text.splitlines() if line.strip() and not line.startswith("`timescale")]


@pytest.mark.parametrize("name", ["ucml_bias", "ucml_buf_x1", "ucml_latch", "ucml_mux2", "ucml_tap"])
def test_rewrite(typical_library, name):
    slew, load = verilog.fanout_point(typical_library)
    names = [cell.args[0] for cell in typical_library.children("cell")]
    lines = verilog.specify(typical_library, name, slew, load) if name in names else []
    source = (ROOT / "verilog" / f"{name}.v").read_text()
    once = verilog.rewrite(source, lines, f"ucml_{TYPICAL}")
    twice = verilog.rewrite(once, lines, f"ucml_{TYPICAL}")
    print(f"{name}: {len(lines)} specify lines")
    assert twice == once, "a second rewrite changed the model"
    assert once.splitlines()[0] == verilog.TIMESCALE
    assert once.count("`timescale") == 1
    kept = hand_written(once)
    assert kept == hand_written(source), "the hand-written lines changed"
    assert "-:" not in once
    block = re.findall(r"^\s*specify\n(.*?)^\s*endspecify", once, flags=re.S | re.M)
    assert len(block) == (1 if lines else 0)
    for line in "".join(block).splitlines():
        if line.strip().startswith("//"):
            continue
        if line.strip().startswith("$setuphold"):
            delays = line.split("(", 1)[1].rstrip(");").split(",")[2:]
        else:
            delays = line.rsplit("= (", 1)[1].rstrip(");").split(",")
        assert all(re.fullmatch(r"-?\d+", delay.strip()) for delay in delays), line


def test_rewrite_of_a_bare_model():
    source = "// ucml_buf_x1\nmodule ucml_buf_x1 (A, A_N, Y, Y_N);\n  assign Y = A;\nendmodule\n"
    text = verilog.rewrite(source, ["    (A => Y) = (41, 45);"], "test")
    print(text)
    assert text.startswith(verilog.TIMESCALE + "\n// ucml_buf_x1\n")
    assert text.endswith("  specify\n    (A => Y) = (41, 45);\n  endspecify\nendmodule\n")


def test_rewrite_without_endmodule():
    with pytest.raises(CharacteriseError, match="no endmodule"):
        verilog.rewrite("module ucml_buf_x1 (A, Y);\n  assign Y = A;\n", ["    (A => Y) = (41, 45);"], "test")


def test_committed_models_match_the_typical_library(tmp_path):
    assert verilog.main(["--lib", str(ROOT / "lib" / f"ucml_{TYPICAL}.lib"), "--verilog", str(ROOT / "verilog"),
                         "--out", str(tmp_path)]) == 0
    for path in sorted((ROOT / "verilog").glob("*.v")):
        assert (tmp_path / path.name).read_text() == path.read_text(), path.name


# Committed libraries

@pytest.mark.parametrize("corner", ["typ_1p20V_25C", "slow_1p08V_125C", "slowlowres_1p08V_125C"])
def test_committed_library(config, corner):
    assert corner in corners(config)
    path = ROOT / "lib" / f"ucml_{corner}.lib"
    library = libread.read(path)
    names = [cell.args[0] for cell in library.children("cell")]
    first = path.read_text().splitlines()[0]
    print(f"{path.name}: {', '.join(names)}; {first}")
    assert library.args == [f"ucml_{corner}"]
    assert names == LIBRARY_CELLS
    assert first == f"/* Generated by {COMMAND}; do not edit. */"


# Verdicts of one latch constraint run, on made-up waves of Q and Q_N

def latch_table(stored, final, move=0.0):
    time = np.array([0.0, arcs.START, 300 * PS, 600 * PS, 900 * PS])
    q = np.array([stored, stored, stored - move, final, final])
    return {"time": time, "v(Q)": q + 0.7, "v(Q_N)": np.full(time.size, 0.7)}


def test_stored_value_just_inside_and_past_half(cells, typical):
    latch, cell = arcs.KINDS["ucml_latch"], cells["ucml_latch"]
    for final, expected in ((0.226, True), (0.224, False), (-0.45, False)):
        verdict = latch.judge(latch_table(-0.45, final), cell, typical, "setup", 1, 900 * PS)
        print(f"setup: stored -0.45 V, final {final} V: {'works' if verdict else 'fails'}")
        assert verdict is expected


# A holding latch whose high output dips and whose low output rises, each by its own amount past its legal level
def hold_table(corner, dip, rise):
    time = np.array([0.0, arcs.START, 300 * PS, 600 * PS, 900 * PS])
    high = corner.high + 0.02
    low = corner.low - 0.1
    q = np.array([high, high, corner.high - dip, high, high])
    q_n = np.array([low, low, corner.low + rise, low, low])
    return {"time": time, "v(Q)": q, "v(Q_N)": q_n}


def test_hold_excursion_just_inside_and_past_the_limit(cells, typical):
    latch, cell = arcs.KINDS["ucml_latch"], cells["ucml_latch"]
    limit = arcs.HOLD_MOVE * (typical.high - typical.low)
    for dip, rise, expected in ((limit - 1e-3, 0.0, True), (limit + 1e-3, 0.0, False),
                                (0.0, limit - 1e-3, True), (0.0, limit + 1e-3, False)):
        verdict = latch.judge(hold_table(typical, dip, rise), cell, typical, "hold", 1, 900 * PS)
        print(f"hold: Q {dip * 1000:.1f} mV under its level, Q_N {rise * 1000:.1f} mV over: "
              f"{'works' if verdict else 'fails'}")
        assert verdict is expected


# The worse output decides, whichever of the two it is
def test_hold_excursion_takes_the_worse_output(cells, typical):
    cell = cells["ucml_latch"]
    limit = arcs.HOLD_MOVE * (typical.high - typical.low)
    for dip, rise in ((limit + 0.01, limit - 0.05), (limit - 0.05, limit + 0.01)):
        found = bench.excursion(hold_table(typical, dip, rise), cell, typical, arcs.START - PS)
        print(f"dip {dip * 1000:.1f} mV, rise {rise * 1000:.1f} mV: excursion {found * 1000:.1f} mV")
        assert found == pytest.approx(max(dip, rise))


# An output that moves by less than half the legal window is no edge
def test_output_edge_just_past_half_the_window(cells, typical):
    cell = cells["ucml_buf_x1"]
    window = typical.high - typical.low
    for swing, counted in ((0.5 * window + 1e-3, True), (0.5 * window - 1e-3, False)):
        time = np.array([0.0, arcs.START, 200 * PS, 400 * PS])
        wave = np.array([0.8, 0.8, 0.8 + swing, 0.8 + swing])
        table = {"time": time, "v(Y)": wave, "v(Y_N)": 1.6 - wave, "i(vdd)": np.full(4, -3e-4)}
        found = bench.responses(table, cell, typical, [bench.Window(arcs.START, 400 * PS, 150 * PS)])
        print(f"swing {swing * 1000:.0f} mV: {len(found)} edges")
        assert bool(found) is counted


# One group of a kind, and lookups just inside and past a table's range

def test_one_group_of_a_kind():
    timing = libread.Group("timing", [], groups=[libread.Group("cell_rise", ["t"]), libread.Group("cell_rise", ["t"])])
    with pytest.raises(CharacteriseError, match="2 cell_rise groups"):
        timing.one("cell_rise")
    with pytest.raises(CharacteriseError, match="0 cell_fall groups"):
        timing.one("cell_fall")
    assert libread.Group("timing", [], groups=[libread.Group("cell_fall", ["t"])]).one("cell_fall").kind == "cell_fall"


def test_lookup_range_of_one_row_and_two():
    assert libread.lookup([1.0, 3.0], [0.0], [[10.0, 30.0]], 2.0) == pytest.approx(20.0)
    assert libread.lookup([1.0, 3.0], [0.0], [[10.0, 30.0]], 3.0) == pytest.approx(30.0)
    with pytest.raises(CharacteriseError, match="outside the table"):
        libread.lookup([1.0, 3.0], [0.0], [[10.0, 30.0]], 3.001)
    rows = [[1.0, 2.0], [3.0, 4.0]]
    assert libread.lookup([0.0, 1.0], [0.0, 1.0], rows, 0.5, 0.5) == pytest.approx(2.5)
    with pytest.raises(CharacteriseError, match="outside the table"):
        libread.lookup([0.0, 1.0], [0.0, 1.0], rows, 0.5, 1.001)


# Cell areas from the LEF

def test_area_from_the_lef(tmp_path):
    (tmp_path / "cell.lef").write_text("MACRO cell\n  SIZE 12.96 BY 23.1 ;\nEND cell\n")
    assert lef_area("cell", tmp_path) == pytest.approx(12.96 * 23.1)


def test_area_of_a_missing_lef(tmp_path):
    with pytest.raises(CharacteriseError, match="no LEF for the cell's area"):
        lef_area("cell", tmp_path)


def test_area_of_a_lef_without_size(tmp_path):
    (tmp_path / "cell.lef").write_text("MACRO cell\n  SIZE 12.96 23.1 ;\nEND cell\n")
    with pytest.raises(CharacteriseError, match="no SIZE line"):
        lef_area("cell", tmp_path)


# Limits of the Liberty: the lowest slew top among an input's tables, and the top load on each output

def latch_model(cell, kinds):
    found = model.CellModel(cell.name, 1.0)
    for pin in cell.inputs + cell.outputs:
        for name in (pin, cell.complement[pin]):
            found.pins[name] = {"direction": "input" if pin in cell.inputs else "output"}
    found.timings = [model.Timing(pin, related, kind) for pin, related, kind in kinds]
    return found


@pytest.mark.parametrize("order", [1, -1])
def test_limits_take_the_lowest_top_in_either_order(cells, order):
    cell = cells["ucml_latch"]
    kinds = [("Q", "D", "combinational"), ("D", "CLK", "hold_falling"), ("Q", "CLK", "rising_edge"),
             ("Q_N", "D", "combinational"), ("Q_N", "CLK", "rising_edge"), ("CLK", "CLK", "min_pulse_width")][::order]
    found = latch_model(cell, kinds)
    model._limits(found, cell)
    limits = {pin: attributes.get("max_transition", attributes.get("max_capacitance"))
              for pin, attributes in found.pins.items()}
    print(limits)
    assert limits["D"] == limits["D_N"] == arcs.CONSTRAINT_SLEWS["hold"][-1]
    assert limits["CLK"] == limits["CLK_N"] == arcs.CONSTRAINT_SLEWS["hold"][-1]
    assert limits["Q"] == limits["Q_N"] == arcs.LOADS[-1]
    assert arcs.CONSTRAINT_SLEWS["hold"][-1] < arcs.SLEWS[-1]


def test_limits_refuse_a_pin_without_a_table(cells):
    cell = cells["ucml_latch"]
    found = latch_model(cell, [("Q", "D", "combinational"), ("Q_N", "D", "combinational")])
    with pytest.raises(CharacteriseError, match="no table uses CLK"):
        model._limits(found, cell)
    found = latch_model(cell, [("Q", "D", "combinational"), ("Q", "CLK", "rising_edge")])
    with pytest.raises(CharacteriseError, match="no delay table drives Q_N"):
        model._limits(found, cell)


# A cell without logic keeps its pins and capacitance and gets no limit
def test_plain_cell_model(config):
    cell = plain_cells(config)["ucml_bias"]
    kind = arcs.KINDS["ucml_bias"]
    task = arcs.Task("ucml_bias", "typ_1p20V_25C", "pins", ())
    found = model.build(cell, None, kind, 953.568, {task: {"capacitance": {"IREF": 1.2e-12}}})
    assert found.plain
    assert found.pins == {"IREF": {"direction": "input", "capacitance": 1.2e-12}, "VBN": {"direction": "output"}}
    assert not found.timings


# The capacitance run refuses a reading that is not positive
def test_plain_capacitance_not_positive_fails(config, typical, monkeypatch, tmp_path):
    cell = plain_cells(config)["ucml_tap"]
    monkeypatch.setattr(arcs, "netlists", lambda cell: [])
    monkeypatch.setattr(spice, "run", lambda folder, deck, tables: [{"cap": np.array([0.0, -1e-16, 0.0])}])
    with pytest.raises(CharacteriseError, match="ucml_tap VBN: capacitance of -1e-16 F"):
        arcs.KINDS["ucml_tap"].run(arcs.Task("ucml_tap", typical.name, "pins", ()), cell, typical, tmp_path)
