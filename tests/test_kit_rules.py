# Kit rule test
import time
from pathlib import Path

import klayout.db as db
import pytest

from ucml.checks import CheckError
from ucml.checks import kit_rules
from ucml.checks.kit_rules import MISSES, STRUCTURES, UNSHOWN, Marker
from ucml.rules import Rules

CASES = Path(__file__).parent / "cases" / "kit_rules"

# Hand-made areas A and B and the chip round both, in nm
AREAS = {"A": db.Box(0, 0, 1000, 1000), "B": db.Box(2000, 0, 3000, 1000)}
CHIP = db.Box(0, 0, 3000, 1000)


def _params(kind):
    params = []
    for structure in STRUCTURES:
        reason = MISSES.get((structure.key, kind))
        marks = [pytest.mark.xfail(strict=True, reason=reason)] if reason else []
        params.append(pytest.param(structure, id=structure.key, marks=marks))
    return params


# One DRC run for every structure
@pytest.fixture(scope="module")
def report(tmp_path_factory):
    start, cpu = time.perf_counter(), time.process_time()
    report = kit_rules.check(Rules(), tmp_path_factory.mktemp("kit_rules"))
    wall, cpu = time.perf_counter() - start, time.process_time() - cpu
    print(f"kit rule test: {wall:.1f} s wall, {cpu + report.drc_cpu_s:.1f} s CPU with the DRC")
    for line in kit_rules.table(report):
        print(line)
    return report


@pytest.mark.parametrize("structure", _params("value"))
def test_clean_at_value(report, structure):
    verdict = report.verdicts[structure.key]
    assert verdict.known, f"the deck has no rule {structure.marker}"
    assert verdict.clean, f"{structure.key} at value is marked {sorted(verdict.at_value)}"


@pytest.mark.parametrize("structure", _params("below"))
def test_flagged_below(report, structure):
    verdict = report.verdicts[structure.key]
    assert verdict.known, f"the deck has no rule {structure.marker}"
    assert verdict.flagged, f"{structure.key} below is marked {sorted(verdict.below)}, not {structure.marker}"


def test_no_marker_outside_the_areas(report):
    print("whole-chip density markers set aside: " + " ".join(sorted(report.waived)))
    assert not report.stray, [f"{marker.rule} at {marker.box}" for marker in report.stray]


def test_every_used_rule_has_a_structure():
    used = kit_rules.used_rules()
    shown = {structure.rule for structure in STRUCTURES}
    for rule, reason in UNSHOWN.items():
        print(f"not shown: {rule} ({reason})")
    print(f"{len(used)} kit rules used, {len(shown)} shown")
    assert sorted(used - shown - set(UNSHOWN)) == []


def test_structure_keys_are_unique():
    keys = [structure.key for structure in STRUCTURES]
    assert len(keys) == len(set(keys))
    assert set(MISSES) <= {(key, kind) for key in keys for kind in ("value", "below")}


def test_areas_are_apart(tmp_path):
    areas, chip = kit_rules.build(Rules(), tmp_path / "kit_rules.gds")
    assert len(areas) == 2 * len(STRUCTURES)
    boxes = list(areas.values())
    for index, box in enumerate(boxes):
        for other in boxes[index + 1:]:
            assert not box.enlarged(kit_rules.GAP // 2 - 1).touches(other.enlarged(kit_rules.GAP // 2 - 1))


# Judging on hand-made result databases

def _sorted_case(reverse=False):
    categories, markers = kit_rules.read_database(CASES / "markers.lyrdb", "kit_rules")
    if reverse:
        markers = markers[::-1]
    return kit_rules.sort_markers(AREAS, markers, CHIP, kit_rules.density_rules(Rules().kit_dir))


@pytest.mark.parametrize("reverse", [False, True])
def test_markers_sorted_into_areas(reverse):
    found, stray, waived = _sorted_case(reverse)
    assert found["A"] == {"Cnt.a", "M2.j", "M1.b"}
    assert found["B"] == {"M1.d", "M1.b"}
    assert waived == {"AFil.g"}
    assert stray == [Marker("Cnt.a", db.Box(1900, 200, 1999, 400))]


def test_marker_on_the_area_edge_is_inside():
    found, _, _ = kit_rules.sort_markers(AREAS, [Marker("M1.b", db.Box(3000, 0, 3100, 100))], CHIP, [])
    assert found["B"] == {"M1.b"}


def test_marker_a_unit_outside_is_stray():
    found, stray, _ = kit_rules.sort_markers(AREAS, [Marker("M1.b", db.Box(3001, 0, 3100, 100))], CHIP, [])
    assert found["B"] == set() and len(stray) == 1


def test_density_marker_short_of_the_chip_counts():
    patterns = kit_rules.density_rules(Rules().kit_dir)
    marker = Marker("AFil.g", db.Box(0, 0, 2999, 1000))
    found, _, waived = kit_rules.sort_markers(AREAS, [marker], CHIP, patterns)
    assert waived == set() and found["A"] == {"AFil.g"} and found["B"] == {"AFil.g"}


@pytest.mark.parametrize("name", ["garbled", "no_items", "no_categories", "other_cell", "no_geometry", "missing"])
def test_broken_database_fails(name):
    with pytest.raises(CheckError):
        kit_rules.read_database(CASES / f"{name}.lyrdb", "kit_rules")


def _found():
    return {(structure.key, kind): set() for structure in STRUCTURES for kind in ("value", "below")}


def test_verdicts():
    rules = Rules()
    categories = {structure.marker for structure in STRUCTURES}
    found = _found()
    found[("Cnt_a:Cont", "below")] = {"Cnt.a", "M1.d"}
    found[("Cnt_b:Cont", "value")] = {"M1.d"}
    found[("Cnt_b:Cont", "below")] = {"M1.d"}
    verdicts = kit_rules.verdicts(rules, found, categories)
    assert verdicts["Cnt_a:Cont"].clean and verdicts["Cnt_a:Cont"].flagged
    assert not verdicts["Cnt_b:Cont"].clean and not verdicts["Cnt_b:Cont"].flagged
    assert verdicts["Cnt_a:Cont"].value == pytest.approx(0.16)


def test_rule_missing_from_the_deck_fails():
    categories = {structure.marker for structure in STRUCTURES} - {"Cnt.a"}
    found = _found()
    found[("Cnt_a:Cont", "below")] = {"Cnt.a"}
    verdict = kit_rules.verdicts(Rules(), found, categories)["Cnt_a:Cont"]
    assert not verdict.clean and not verdict.flagged


def test_density_rules_from_the_deck():
    patterns = kit_rules.density_rules(Rules().kit_dir)
    names = {name for name in ("AFil.g", "GFil.g", "M1.j", "M3.j", "M2Fil.h", "TM2.c", "M1.d", "Cnt.a")
             if any(pattern.fullmatch(name) for pattern in patterns)}
    assert names == {"AFil.g", "GFil.g", "M1.j", "M3.j", "M2Fil.h", "TM2.c"}


@pytest.mark.parametrize("text", [None, "# no density rule here\n"])
def test_unreadable_density_deck_fails(tmp_path, text):
    deck = tmp_path / kit_rules.DRC_DIR / "rule_decks" / "density.drc"
    deck.parent.mkdir(parents=True)
    if text is not None:
        deck.write_text(text)
    with pytest.raises(CheckError):
        kit_rules.density_rules(tmp_path)


# Run checks on made-up run folders and scripts

def _run_folder(tmp_path, drop=None, unfinished=None):
    for deck, line in kit_rules.DECKS.items():
        if deck != drop:
            text = "started\n" if deck == unfinished else f"started\n{line} in 1.0 seconds\n"
            (tmp_path / f"kit_rules_kit_rules_{deck}.log").write_text(text)
    (tmp_path / "kit_rules_kit_rules_full.lyrdb").write_text("")
    return tmp_path


@pytest.mark.parametrize("code", [0, 1])
def test_run_that_ended(tmp_path, code):
    database = kit_rules.finished_run(_run_folder(tmp_path), "kit_rules", "kit_rules", code)
    assert database.name == "kit_rules_kit_rules_full.lyrdb"


@pytest.mark.parametrize("case", ["code", "no_log", "unfinished", "no_database"])
def test_broken_run_fails(tmp_path, case):
    folder = _run_folder(tmp_path, drop="density" if case == "no_log" else None,
                         unfinished="sg13g2_maximal" if case == "unfinished" else None)
    if case == "no_database":
        (folder / "kit_rules_kit_rules_full.lyrdb").unlink()
    with pytest.raises(CheckError):
        kit_rules.finished_run(folder, "kit_rules", "kit_rules", 2 if case == "code" else 1)


def test_missing_run_drc_fails(tmp_path):
    with pytest.raises(CheckError):
        kit_rules.run_drc(tmp_path / "run_drc.py", tmp_path / "kit_rules.gds", tmp_path / "drc")


@pytest.mark.parametrize("body, timeout", [("import sys\nsys.exit(1)\n", 60), ("import time\ntime.sleep(30)\n", 1)])
def test_script_that_writes_nothing_fails(tmp_path, body, timeout):
    script = tmp_path / "run_drc.py"
    script.write_text(body)
    with pytest.raises(CheckError):
        kit_rules.run_drc(script, tmp_path / "kit_rules.gds", tmp_path / "drc", timeout=timeout)


def test_command_line_without_a_kit_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert kit_rules.main(["--out", str(tmp_path / "out")]) == 2
    assert "error:" in capsys.readouterr().err
