# Second simulations of the characterised figures
import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from ucml.characterise import libread, spice
from ucml.characterise.verilog import fanout_point

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "characterise"
EXTRACTED = ROOT / "build" / "extracted"
LIBRARIES = ROOT / "lib"
VERILOG = ROOT / "verilog"
RUN_LIMIT_S = 120
NS = 1e-9
PF = 1e-12
UW = 1e-6
PJ = 1e-12
PS = 1e-12
FF = 1e-15
FJ = 1e-15
SETTLED = 5e-3

MEASURE = re.compile(r"^\s*\.meas\w*\s+tran\s+(\w+)", re.I | re.M)
INCLUDE = re.compile(r"^\s*\.include\s+extracted/(\S+)", re.I | re.M)
RESULT = re.compile(r"^\s*(\w+)\s*=\s*(\S+)")
BRANCH = re.compile(r"^\s*(\w+)#branch\s+(\S+)\s*$")
BLOCK = re.compile(r"^\s*specify\s*$(.*?)^\s*endspecify\s*$", re.M | re.S)
SPECIFY = re.compile(r"^\s*\((\w+)\s*=>\s*(\w+)\)\s*=\s*\((.*)\);\s*$")


class DeckError(Exception):
    """A deck that cannot run or gives no usable figure."""


# Deck runs

def netlists(text, extracted=EXTRACTED):
    names = INCLUDE.findall(text)
    if not names:
        raise DeckError("the deck includes no extracted netlist")
    for name in names:
        if not (Path(extracted) / name).is_file():
            raise DeckError(f"{Path(extracted) / name}: no extracted netlist (run make cells)")
    return names


def errors(log):
    return [line.strip() for line in log.splitlines() if "error" in line.lower() and "no error" not in line.lower()]


# Read every .meas result that the deck asks for, each a finite number
def measures(text, log):
    wanted = [name.lower() for name in MEASURE.findall(text)]
    if not wanted:
        raise DeckError("the deck has no .meas tran line")
    found = {}
    if "Measurements for Transient Analysis" in log:
        for line in log.split("Measurements for Transient Analysis", 1)[1].splitlines():
            match = RESULT.match(line)
            if match:
                found[match.group(1).lower()] = match.group(2)
    values = {}
    for name in wanted:
        try:
            values[name] = float(found[name])
        except (KeyError, ValueError):
            raise DeckError(f"measure {name}: {found.get(name, 'missing')}") from None
        if not math.isfinite(values[name]):
            raise DeckError(f"measure {name}: {values[name]}")
    return values


# Read the operating-point current of every voltage source
def currents(log):
    found = {}
    for line in log.splitlines():
        match = BRANCH.match(line)
        if match:
            try:
                found[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                raise DeckError(f"garbled branch current: {line.strip()}") from None
    if not found:
        raise DeckError("no operating-point currents in the log")
    return found


def simulate(name, folder, extracted=EXTRACTED):
    deck = CASES / name
    if not deck.is_file():
        raise DeckError(f"{deck}: no such deck")
    text = deck.read_text()
    netlists(text, extracted)
    if shutil.which("ngspice") is None:
        raise DeckError("ngspice is not on PATH")
    models = spice.pdk_root() / spice.MODELS
    if not models.is_dir():
        raise DeckError(f"{models}: no ngspice models in the PDK")

    # Link the PDK and the netlists into the run folder, where the deck names them
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "pdk").symlink_to(spice.pdk_root().resolve())
    (folder / "extracted").symlink_to(Path(extracted).resolve())
    (folder / ".spiceinit").write_text(spice.spiceinit())
    (folder / "run.sp").write_text(text)

    print(f"running {name} in {folder}", flush=True)
    try:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=RUN_LIMIT_S)
    except subprocess.TimeoutExpired:
        raise DeckError(f"{name}: ngspice ran past {RUN_LIMIT_S} s") from None
    log = done.stdout + done.stderr

    # Keep the log of a failed run only, because an operating point lists every device
    try:
        failed = errors(log)
        if done.returncode != 0 or failed:
            raise DeckError(f"ngspice failed ({failed[0] if failed else f'exit {done.returncode}'})")
        if ".op" in text.lower().split():
            return currents(log)
        return measures(text, log)
    except DeckError as error:
        (folder / "run.log").write_text(log)
        raise DeckError(f"{name}: {error}; see {folder / 'run.log'}") from None


def run_case(name, factory):
    try:
        return simulate(name, factory.mktemp(Path(name).stem))
    except DeckError as error:
        pytest.fail(str(error))


# Comparisons

def within(measured, expected, share, floor):
    return abs(measured - expected) <= max(share * abs(expected), floor)


def slower(*cases):
    """Return the (delay, slew) case with the greatest delay, the first one on a tie."""
    if not cases:
        raise DeckError("no side state to pick from")
    pick = cases[0]
    for case in cases[1:]:
        if case[0] > pick[0]:
            pick = case
    return pick


def report(what, measured, expected, unit, scale):
    error = measured - expected
    share = error / abs(expected) * 100 if expected else math.inf
    print(f"{what}: deck {measured / scale:.4g} {unit}, Liberty {expected / scale:.4g} {unit}, "
          f"error {error / scale:+.3g} {unit} ({share:+.2f}%)")


# Liberty access

def library(corner):
    return libread.read(LIBRARIES / f"ucml_{corner}.lib")


def arc(lib, cell, pin, related, group="timing"):
    found = [entry for entry in lib.child("cell", cell).child("pin", pin).children(group)
             if entry.attributes.get("related_pin") == related]
    if len(found) != 1:
        raise DeckError(f"{cell} {related} to {pin}: {len(found)} {group} groups")
    return found[0]


def entry(lib, timing, kind, slew, load):
    tables = timing.children(kind)
    if len(tables) != 1:
        raise DeckError(f"{kind}: {len(tables)} tables")
    return libread.lookup(*libread.table(lib, tables[0]), slew / NS, load / PF)


def specify(text):
    """Return {(input, output): (rise, fall)} from the lines of a specify block."""
    block = BLOCK.search(text)
    if not block:
        raise DeckError("no specify block")
    found = {}
    for line in block.group(1).splitlines():
        if not line.strip() or line.strip().startswith("//"):
            continue
        match = SPECIFY.match(line)
        if not match:
            raise DeckError(f"unparsed specify line: {line.strip()}")
        try:
            rise, fall = (int(word) for word in match.group(3).split(","))
        except ValueError:
            raise DeckError(f"garbled specify delays: {line.strip()}") from None
        found[(match.group(1), match.group(2))] = (rise, fall)
    if not found:
        raise DeckError("no specify delays")
    return found


# Deck runs, each once

@pytest.fixture(scope="module")
def between(tmp_path_factory):
    return run_case("buf_x1_between.sp", tmp_path_factory)


@pytest.fixture(scope="module")
def select_slow(tmp_path_factory):
    return run_case("mux2_select_slow.sp", tmp_path_factory)


@pytest.fixture(scope="module")
def latch_capacitance(tmp_path_factory):
    return run_case("latch_hold_cap.sp", tmp_path_factory)


@pytest.fixture(scope="module")
def select_capacitance(tmp_path_factory):
    return run_case("mux2_select_cap.sp", tmp_path_factory)


@pytest.fixture(scope="module")
def leakage(tmp_path_factory):
    return run_case("mux2_leakage.sp", tmp_path_factory)


@pytest.fixture(scope="module")
def energy(tmp_path_factory):
    return run_case("buf_x1_energy.sp", tmp_path_factory)


# Check that the outputs under test settle onto the levels of the reference copies before each edge
def settled(results, pairs):
    for own, reference in pairs:
        print(f"{own} {results[own]:.4f} V, reference {results[reference]:.4f} V")
        assert abs(results[own] - results[reference]) < SETTLED, own


def test_between_levels_settled(between):
    settled(between, (("y_before", "y_low"), ("y_between", "y_high"), ("y_after", "y_low")))


def test_select_levels_settled(select_slow):
    settled(select_slow, (("y1_before", "r10"), ("y1_between", "r11"), ("y1_after", "r10"),
                          ("y2_before", "r20"), ("y2_between", "r21"), ("y2_after", "r20")))


# ucml_buf_x1 A to Y at typ_1p20V_25C, slew 65 ps and load 22 fF, against the bilinear lookup
@pytest.mark.parametrize("kind", [
    "cell_rise",
    "cell_fall",
    "rise_transition",
    "fall_transition",
])
def test_buf_x1_between_grid_points(between, kind):
    lib = library("typ_1p20V_25C")
    expected = entry(lib, arc(lib, "ucml_buf_x1", "Y", "A"), kind, 65 * PS, 22 * FF) * NS
    measured = between[kind]
    report(f"ucml_buf_x1 A-Y {kind} at 65 ps, 22 fF", measured, expected, "ps", PS)
    assert within(measured, expected, 0.05, 2 * PS)


def side_states(select_slow, edge):
    other = "fall" if edge == "rise" else "rise"
    return [(select_slow[f"{edge}_delay_{state}"], select_slow[f"{edge}_slew_{state}"], state)
            for state in ("01", "10")], other


# ucml_mux2 S to Y at slow_1p08V_125C on the longest slew, which signoff never picks
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_mux2_select_slower_side_state(select_slow, edge):
    lib = library("slow_1p08V_125C")
    timing = arc(lib, "ucml_mux2", "Y", "S")
    cases, _ = side_states(select_slow, edge)
    delay, slew, state = slower(*cases)
    print(f"A0 A1 = {state[0]} {state[1]} is the slower side state for a {edge} of Y")
    table_delay = entry(lib, timing, f"cell_{edge}", 280 * PS, 15 * FF) * NS
    table_slew = entry(lib, timing, f"{edge}_transition", 280 * PS, 15 * FF) * NS
    report(f"ucml_mux2 S-Y cell_{edge} at 280 ps, 15 fF", delay, table_delay, "ps", PS)
    report(f"ucml_mux2 S-Y {edge}_transition at 280 ps, 15 fF", slew, table_slew, "ps", PS)
    assert within(delay, table_delay, 0.05, 2 * PS)
    assert within(slew, table_slew, 0.05, 2 * PS)


# Each edge of Y, measured by its own sense, lies nearer its own table than the other edge's
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_mux2_select_edges_not_swapped(select_slow, edge):
    lib = library("slow_1p08V_125C")
    timing = arc(lib, "ucml_mux2", "Y", "S")
    cases, other = side_states(select_slow, edge)
    delay, slew, _ = slower(*cases)
    for kind, measured in ((f"cell_{edge}", delay), (f"{edge}_transition", slew)):
        swapped = kind.replace(edge, other)
        own = entry(lib, timing, kind, 280 * PS, 15 * FF) * NS
        wrong = entry(lib, timing, swapped, 280 * PS, 15 * FF) * NS
        print(f"{kind}: deck {measured / PS:.1f} ps, own table {own / PS:.1f} ps, {swapped} {wrong / PS:.1f} ps")
        assert not within(wrong, own, 0.05, 2 * PS), f"{kind} and {swapped} are too close here to show a swap"
        assert abs(measured - own) < abs(measured - wrong)
        assert not within(measured, wrong, 0.05, 2 * PS)


def capacitance(lib, cell, pin, edge):
    return float(lib.child("cell", cell).child("pin", pin).attributes[f"{edge}_capacitance"]) * PF


# ucml_latch D while transparent, the state whose figure the Liberty holds
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_latch_open_data_capacitance(latch_capacitance, edge):
    lib = library("typ_1p20V_25C")
    assert latch_capacitance["q_open_high"] - latch_capacitance["qn_open_high"] > 0.3, "Q did not follow D"
    measured = latch_capacitance[f"open_{edge}_capacitance"]
    expected = capacitance(lib, "ucml_latch", "D", edge)
    report(f"ucml_latch D {edge}_capacitance, CLK = 1", measured, expected, "fF", FF)
    assert within(measured, expected, 0.10, 0)


# ucml_latch D while holding: the Liberty's figure is the largest over states, so it bounds this one from above only
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_latch_held_data_capacitance(latch_capacitance, edge):
    lib = library("typ_1p20V_25C")
    assert latch_capacitance["qn_held_high"] - latch_capacitance["q_held_high"] > 0.3, "the latch lost its 0"
    measured = latch_capacitance[f"held_{edge}_capacitance"]
    expected = capacitance(lib, "ucml_latch", "D", edge)
    report(f"ucml_latch D {edge}_capacitance, CLK = 0", measured, expected, "fF", FF)
    assert 0 < measured <= 1.10 * expected


# ucml_mux2 S at typ_1p20V_25C: the larger of the two side states against the Liberty's largest
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_mux2_select_capacitance(select_capacitance, edge):
    lib = library("typ_1p20V_25C")
    assert select_capacitance["y1_selected"] - select_capacitance["y2_selected"] > 0.3, "Y did not follow S"
    measured = max(select_capacitance[f"{edge}_capacitance_01"], select_capacitance[f"{edge}_capacitance_10"])
    expected = capacitance(lib, "ucml_mux2", "S", edge)
    report(f"ucml_mux2 S {edge}_capacitance", measured, expected, "fF", FF)
    assert within(measured, expected, 0.10, 0)


# ucml_mux2 leakage at slow_1p08V_125C in each state, from the operating point
@pytest.mark.parametrize("state", [
    "000",
    "001",
    "010",
    "011",
    "100",
    "101",
    "110",
    "111",
])
def test_mux2_leakage(leakage, state):
    lib = library("slow_1p08V_125C")
    when = "&".join(name if value == "1" else f"!{name}" for name, value in zip(("A0", "A1", "S"), state))
    values = [group.attributes["value"] for group in lib.child("cell", "ucml_mux2").children("leakage_power")
              if sorted(group.attributes["when"].split("&")) == sorted(when.split("&"))]
    assert len(values) == 1, f"{len(values)} leakage_power groups for {when}"
    expected = float(values[0]) * UW
    measured = -float(lib.attributes["nom_voltage"]) * leakage[f"vdd{state}"]
    report(f"ucml_mux2 leakage {when}", measured, expected, "uW", UW)
    assert within(measured, expected, 0.01, 0)


# ucml_buf_x1 rise_power at typ_1p20V_25C, slew 160 ps and load 15 fF, beside the load's full charge
def test_buf_x1_rise_energy(energy):
    lib = library("typ_1p20V_25C")
    timing = arc(lib, "ucml_buf_x1", "Y", "A", "internal_power")
    expected = entry(lib, timing, "rise_power", 160 * PS, 15 * FF) * PJ
    measured = energy["rise_energy"]
    load = energy["load_energy"]
    report("ucml_buf_x1 A rise_power at 160 ps, 15 fF", measured, expected, "fJ", FJ)
    print(f"both loads charged through the swing from VDD: {load / FJ:.2f} fJ")
    assert within(measured, expected, 0.20, 0.5 * FJ)
    assert not within(load, expected, 0.20, 0.5 * FJ), "the comparison cannot tell the figure from the load's charge"
    assert not within(measured, load, 0.20, 0.5 * FJ)


# Verilog delays are the typical tables at the fan-out point of a ucml_buf_x1 driving one
@pytest.mark.parametrize("cell", ["ucml_buf_x1", "ucml_mux2"])
def test_verilog_specify_delays(cell):
    lib = library("typ_1p20V_25C")
    slew, load = fanout_point(lib)
    print(f"fan-out point: {slew * 1000:.2f} ps, {load * 1000:.3f} fF")

    # Check that the point is a buffer's own output slew into one buffer input
    buffer = arc(lib, "ucml_buf_x1", "Y", "A")
    output = max(entry(lib, buffer, kind, slew * NS, load * PF) for kind in ("rise_transition", "fall_transition"))
    assert load == pytest.approx(float(lib.child("cell", "ucml_buf_x1").child("pin", "A").attributes["capacitance"]))
    assert output == pytest.approx(slew, rel=0.01)

    path = VERILOG / f"{cell}.v"
    delays = specify(path.read_text())
    for (related, pin), written in sorted(delays.items()):
        timing = arc(lib, cell, pin, related)
        for kind, value in zip(("cell_rise", "cell_fall"), written):
            table = entry(lib, timing, kind, slew * NS, load * PF) * 1000
            print(f"{cell} ({related} => {pin}) {kind}: specify {value} ps, table {table:.2f} ps")
            assert abs(value - table) <= 1


# Helpers, without ngspice

def test_within_limits():
    assert within(105, 100, 0.05, 2)
    assert not within(105.01, 100, 0.05, 2)
    assert within(95, 100, 0.05, 2)
    assert not within(94.99, 100, 0.05, 2)
    assert within(12, 10, 0.05, 2)
    assert not within(12.01, 10, 0.05, 2)
    assert not within(7.99, 10, 0.05, 2)
    assert within(-1.0, -1.2, 0.20, 0)
    assert not within(-0.95, -1.2, 0.20, 0)


def test_slower_side_state_in_both_orders():
    assert slower((1.0, 5.0, "01"), (2.0, 3.0, "10")) == (2.0, 3.0, "10")
    assert slower((2.0, 3.0, "10"), (1.0, 5.0, "01")) == (2.0, 3.0, "10")
    assert slower((2.0, 3.0, "10"), (2.0, 5.0, "01")) == (2.0, 3.0, "10")
    with pytest.raises(DeckError):
        slower()


def test_measures_missing_failed_and_garbled():
    text = ".meas tran cell_rise param='a - b'\n.meas tran cell_fall when v(y)=1 fall=1\n"
    good = "  Measurements for Transient Analysis\ncell_rise           =  3.1e-11\ncell_fall=  4.2e-11 from= 1e-9\n"
    assert measures(text, good) == {"cell_rise": 3.1e-11, "cell_fall": 4.2e-11}
    with pytest.raises(DeckError, match="cell_fall: missing"):
        measures(text, good.replace("cell_fall", "other"))
    with pytest.raises(DeckError, match="cell_rise: failed"):
        measures(text, good.replace("3.1e-11", "failed"))
    with pytest.raises(DeckError, match="cell_rise: nan"):
        measures(text, good.replace("3.1e-11", "nan"))
    with pytest.raises(DeckError, match="missing"):
        measures(text, "")
    with pytest.raises(DeckError, match="no .meas"):
        measures(".tran 1p 1n\n", good)


def test_currents_missing_and_garbled():
    assert currents("\tvdd000#branch   -3.6e-04\n") == {"vdd000": -3.6e-4}
    with pytest.raises(DeckError, match="no operating-point"):
        currents("vdd000 -3.6e-04\n")
    with pytest.raises(DeckError, match="garbled"):
        currents("\tvdd000#branch   -3.6e-0x4\n")


def test_errors_in_log():
    assert errors("Note: no error found\nTotal analysis time\n") == []
    assert errors("Error: measure  never  when(WHEN) : out of interval\n")


def test_missing_netlist_asks_for_make_cells(tmp_path):
    with pytest.raises(DeckError, match="run make cells"):
        netlists(".include extracted/ucml_buf_x1.spice\n", tmp_path)
    with pytest.raises(DeckError, match="no extracted netlist"):
        netlists("* nothing\n", tmp_path)
    with pytest.raises(DeckError, match="run make cells"):
        simulate("buf_x1_between.sp", tmp_path / "run", extracted=tmp_path)


def test_specify_garbled_and_empty():
    block = "specify\n    (A => Y) = (41, 45);\n    // note\nendspecify\n"
    assert specify(block) == {("A", "Y"): (41, 45)}
    with pytest.raises(DeckError, match="unparsed"):
        specify(block.replace("(A => Y)", "A -> Y"))
    with pytest.raises(DeckError, match="garbled"):
        specify(block.replace("45", "4x"))
    with pytest.raises(DeckError, match="no specify delays"):
        specify("specify\nendspecify\n")
    with pytest.raises(DeckError, match="no specify block"):
        specify(block.replace("endspecify", "end"))
