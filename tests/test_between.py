# Table accuracy study between index points
import math

import pytest

from ucml.characterise import between
from ucml.characterise.arcs import CONSTRAINT_SLEWS, KINDS, LOADS, SLEWS

PS = 1e-12


def test_tolerance_just_inside_and_past():
    cases = [(104.9 * PS, 100 * PS, True), (105.1 * PS, 100 * PS, False),
             (95.1 * PS, 100 * PS, True), (94.9 * PS, 100 * PS, False),
             (11.99 * PS, 10 * PS, True), (12.01 * PS, 10 * PS, False),
             (-8.01 * PS, -10 * PS, True), (-7.99 * PS, -10 * PS, False)]
    for table, simulated, ok in cases:
        passed, error = between.verdict(table, simulated)
        print(f"table {table / PS:.2f} ps, simulated {simulated / PS:.2f} ps: {'within' if passed else 'outside'}")
        assert passed is ok
        assert error == pytest.approx(table - simulated)


def test_excess_orders_by_the_bound():
    near = between.excess(104.9 * PS, 100 * PS)
    past = between.excess(12.1 * PS, 10 * PS)
    assert near < 1 < past
    assert max([near, past]) == past and max([past, near]) == past


def test_middles_are_geometric():
    found = between.middles((10 * PS, 40 * PS, 160 * PS))
    assert found == pytest.approx((20 * PS, 80 * PS))
    assert len(between.middles(SLEWS)) == len(SLEWS) - 1


def test_tasks_move_to_the_middles(cells, typical):
    for name in ("ucml_buf_x1", "ucml_latch", "ucml_mux2"):
        tasks = between.shifted(KINDS[name], cells[name], typical)
        print(name, [task.kind for task in tasks])
        for task in tasks:
            if task.kind in ("arc", "clock", "data"):
                assert task.args[-1] == between.middles(SLEWS)
                assert task.loads == between.middles(LOADS)
            elif task.kind == "hardened":
                slews = between.middles(CONSTRAINT_SLEWS["hold"])
                assert task.args[0] == slews and task.args[1] in slews
            else:
                assert all(slews == between.middles(CONSTRAINT_SLEWS[task.kind]) for slews in task.args)
        assert not any(task.kind == "states" for task in tasks)


def test_missing_library_stops_before_any_run(tmp_path, capsys):
    assert between.main(["--lib", str(tmp_path), "--corner", "typ_1p20V_25C", "--runs", str(tmp_path / "runs")]) == 2
    assert "no such Liberty file" in capsys.readouterr().err
    assert not (tmp_path / "runs").exists()


def test_unknown_corner_and_cell(capsys):
    assert between.main(["--corner", "nocorner"]) == 2
    assert "corner nocorner is not a locked corner" in capsys.readouterr().err
    assert between.main(["--cell", "nocell"]) == 2
    assert "cell nocell is not a cell" in capsys.readouterr().err


def test_geometric_middle_of_a_decade():
    assert math.isclose(between.middles((1.0, 100.0))[0], 10.0)
