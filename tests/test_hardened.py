# Hardened hold and hold bench tests
from pathlib import Path

import pytest

from ucml.characterise import CharacteriseError, hardened, holdbench
from ucml.characterise.arcs import HARDENED_CLOCK_SLEWS, VALUES

PS = 1e-12
LIBRARIES = Path(__file__).resolve().parent.parent / "lib"


def run_search(survives, **options):
    search = hardened.bisection(**options)
    probes = [next(search)]
    try:
        while True:
            probes.append(search.send(survives(probes[-1])))
    except StopIteration as finished:
        return finished.value, probes


# Bisection

def test_bisection_whose_first_step_survives_stops_there():
    found, probes = run_search(lambda offset: True)
    print(f"probes {[round(probe / PS, 1) for probe in probes]}")
    assert probes == [hardened.EARLIEST]
    assert found == hardened.EARLIEST


def test_bisection_finds_the_edge_within_its_resolution():
    edge = 37.3 * PS
    found, probes = run_search(lambda offset: offset >= edge)
    resolution = (hardened.LATEST - hardened.EARLIEST) / 2 ** hardened.STEPS
    print(f"edge {edge / PS} ps, found {found / PS:.2f} ps in {len(probes)} probes")
    assert len(probes) == 2 + hardened.STEPS
    assert edge <= found < edge + resolution


def test_bisection_that_never_survives_fails():
    with pytest.raises(CharacteriseError, match="still upset with D turning 192 ps after the edge"):
        run_search(lambda offset: False)


# Filling the table

SLEWS = (10 * PS, 30 * PS, 70 * PS)
MEASURED_AT = (10 * PS, 70 * PS)


def grid(value_of):
    return {(value, data, clock): value_of(value, data, clock) for value in VALUES for data in SLEWS for clock in SLEWS}


def test_hold_earlier_than_the_functional_hold_is_raised_to_it():
    functional = grid(lambda value, data, clock: -20 * PS)
    measured = {(value, data, clock): (-35 * PS if clock == 10 * PS else 40 * PS)
                for value in VALUES for data in SLEWS for clock in MEASURED_AT}
    table = hardened.fill(functional, measured, SLEWS, SLEWS)
    assert table[1, 10 * PS, 10 * PS] == -20 * PS
    assert table[0, 30 * PS, 70 * PS] == 40 * PS


# A row that bends upwards is filled on the straight line, which lies above it; any other takes the later
# neighbour, whichever side that is on
@pytest.mark.parametrize("holds, expected", [((10, 20, 100), 15), ((50, 10, 60), 30), ((10, 50, 60), 50),
                                             ((50, 45, 0), 50)])
def test_between_measured_clock_slews(holds, expected):
    known = [(10 * PS, holds[0] * PS), (70 * PS, holds[1] * PS), (320 * PS, holds[2] * PS)]
    found = hardened.between(known, 40 * PS)
    print(f"holds {holds} at 10, 70, 320 ps: {found / PS:.2f} ps at 40 ps")
    assert found == pytest.approx(expected * PS)


def test_clock_slew_outside_the_measured_ones_fails():
    with pytest.raises(CharacteriseError, match="outside the measured"):
        hardened.between([(10 * PS, 0.0), (70 * PS, 0.0)], 160 * PS)


def test_fill_without_a_measured_row_fails():
    functional = grid(lambda value, data, clock: 0.0)
    measured = {(1, data, clock): 0.0 for data in SLEWS for clock in MEASURED_AT}
    with pytest.raises(CharacteriseError, match="D 0 at data slew 10 ps: 0 measured clock slews"):
        hardened.fill(functional, measured, SLEWS, SLEWS)


# Margin from the Liberty

LATCH = """library (test) {
  time_unit : "1ns";
  lu_table_template (hold_template) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.01, 0.07");
    index_2 ("0.01, 0.07");
  }
  cell (ucml_latch) {
    pin (D) {
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (hold_template) { values ("%s, 0.020", "0.030, 0.040"); }
        fall_constraint (hold_template) { values ("%s, 0.020", "0.030, 0.041"); }
      }
    }
    pin (Q) {
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_template) { values ("%s, 0.120", "0.110, 0.130"); }
        cell_fall (delay_template) { values ("%s, 0.120", "0.110, 0.130"); }
      }
    }
  }
}
"""


def latch_liberty(path, rise_hold, fall_hold, rise_delay, fall_delay):
    path.write_text(LATCH % (rise_hold, fall_hold, rise_delay, fall_delay))
    return path


@pytest.mark.parametrize("order", ["rise first", "fall first"])
def test_margin_takes_the_least_delay_and_the_latest_hold(tmp_path, order):
    holds, delays = ("0.060", "0.010"), ("0.095", "0.100")
    if order == "fall first":
        holds, delays = holds[::-1], delays[::-1]
    found = holdbench.margin(latch_liberty(tmp_path / "latch.lib", *holds, *delays))
    print({name: round(value / PS, 2) for name, value in found.items()})
    assert found["least_delay"] == pytest.approx(95 * PS)
    assert found["latest_hold"] == pytest.approx(60 * PS)
    assert found["margin"] == pytest.approx(35 * PS)


def test_stated_holds_at_the_grid_point(tmp_path):
    path = latch_liberty(tmp_path / "latch.lib", "0.010", "0.012", "0.1", "0.1")
    found = holdbench.stated_holds(path, (10 * PS, 10 * PS))
    assert found == {1: pytest.approx(10 * PS), 0: pytest.approx(12 * PS)}
    with pytest.raises(CharacteriseError, match="no grid point at 30/10 ps"):
        holdbench.stated_holds(path, (30 * PS, 10 * PS))


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace("hold_falling", "setup_falling"), "no hold_falling on D"),
    (lambda text: text.replace("rising_edge", "combinational"), "no CLK to output delay"),
    (lambda text: text.replace('"1ns"', '"1fs"'), "time unit"),
    (lambda text: text.replace("0.130", "0.1x0"), "garbled numbers"),
    (lambda text: text.replace("cell (ucml_latch)", "cell (other)"), "no cell ucml_latch"),
])
def test_damaged_liberty_fails_the_margin(tmp_path, damage, message):
    path = latch_liberty(tmp_path / "latch.lib", "0.010", "0.012", "0.1", "0.1")
    path.write_text(damage(path.read_text()))
    with pytest.raises(CharacteriseError, match=message):
        holdbench.margin(path)


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(CharacteriseError):
        holdbench.margin(tmp_path / "none.lib")


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    assert holdbench.main(["bench"]) == 2
    assert "SIGNOFF_CORNER is not set" in capsys.readouterr().err


# Second simulation of the committed typical hold on the extracted latch, at the bench's measured point and at a
# point that the table fills between measured clock slews
def test_committed_hold_holds_and_is_tight(cells, typical, tmp_path):
    cell = cells["ucml_latch"]
    path = LIBRARIES / f"ucml_{typical.name}.lib"
    holds = holdbench.stated_holds(path)
    figures, verdicts = holdbench.check(cell, typical, tmp_path / "point", holds)
    for (value, name), verdict in verdicts.items():
        print(f"D {value} at {holds[value] / PS:.2f} ps, {name}: {'kept' if verdict else 'lost'}")
    assert figures == {"stored": True, "survived": True, "tight": True}


def test_filled_hold_survives_between_measured_points(cells, typical, tmp_path):
    cell = cells["ucml_latch"]
    point = (30 * PS, 160 * PS)
    path = LIBRARIES / f"ucml_{typical.name}.lib"
    holds = holdbench.stated_holds(path, point)
    figures, verdicts = holdbench.check(cell, typical, tmp_path / "between", holds, point)
    for (value, name), verdict in verdicts.items():
        print(f"D {value} at {holds[value] / PS:.2f} ps, {name}: {'kept' if verdict else 'lost'}")
    assert point[1] not in HARDENED_CLOCK_SLEWS
    assert figures["stored"] and figures["survived"]
