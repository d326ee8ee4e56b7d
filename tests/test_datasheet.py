# Datasheet tests
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from ucml.datasheet import compare, differs, figure, tables
from ucml.datasheet.__main__ import main
from ucml.datasheet import DatasheetError
from ucml.datasheet.liberty import constraint, delays, input_capacitance, library

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "datasheet"
SWING = "| single-ended swing, least | mV | buf_x1_swing | 452 | 452 | 452 |"


@pytest.fixture
def spec(tmp_path):
    folder = tmp_path / "spec"
    folder.mkdir()
    for name in ("values.csv", "table.md"):
        shutil.copy(CASES / name, folder / name)
    return folder


def generate(tmp_path, spec, out="doc", lib=ROOT / "lib", extra=()):
    argv = ["--config", str(ROOT / "signoff" / "ucml.toml"), "--lib", str(lib), "--spec", str(spec),
            "--lef", str(ROOT / "lef"), "--out", str(tmp_path / out), *extra]
    print("python -m ucml.datasheet", " ".join(argv))
    return main(argv)


def drop_lines(path, word):
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(line for line in lines if word not in line))


# Numbers at three significant figures

@pytest.mark.parametrize("value, text", [(452.3, "452"), (1234, "1230"), (0.09996, "0.100"), (7.2576, "7.26"),
                                         (0.0238479, "0.0238"), (-40, "-40.0"), (0, "0")])
def test_figure(value, text):
    print(value, "->", figure(value))
    assert figure(value) == text


@pytest.mark.parametrize("first, second, differ", [(452, 453, True), (453, 452, True), (452, 452.4, False),
                                                   (452.4, 452, False), (99.9, 100, True), (100, 99.9, True),
                                                   (0.0457, 0.04575, False), (0.04575, 0.0457, False)])
def test_differs_at_the_third_figure(first, second, differ):
    assert differs(first, second) is differ


# Generator

def test_output_passes_its_own_comparison(tmp_path, spec, capsys):
    assert generate(tmp_path, spec, "first") == 0
    assert generate(tmp_path, spec, "second") == 0
    for name in ("datasheet.md", "delay_load.svg"):
        assert compare.compare(tmp_path / "first" / name, tmp_path / "second" / name)
    text = (tmp_path / "first" / "datasheet.md").read_text()
    head = "\n".join(text.splitlines()[:3])
    assert "`make datasheet`" in head and "`signoff run signoff/ucml.toml`" in head and "CI" in head
    assert not re.search(r"\b20\d\d-\d\d-\d\d\b|\b[0-9a-f]{40}\b", text)
    print(capsys.readouterr().out)


def test_datasheet_holds_every_part(tmp_path, spec):
    assert generate(tmp_path, spec) == 0
    text = (tmp_path / "doc" / "datasheet.md").read_text()
    for line in [SWING, "| tail current, least to greatest | uA | buf_x1_tail_current | 296 to 303 |",
                 "| ucml_buf_x1 | Y = A | 299 | sg13g2_buf_1 | 7.26 | 41.2 |",
                 "| delay CLK to Q | ps | Liberty | 132 |", "| input capacitance CLK | fF | Liberty | 29.5 |",
                 "| buffer | typ_1p20V_25C | 5 | 21.3 | 67.4 | 0.316 |",
                 "| typ_1p20V_25C | 8.00 | 6.00 | 1.33 |", "| VBN | V | bias_vbn | 0.523 |",
                 "](delay_load.svg)"]:
        print("looking for", line)
        assert line in text
    svg = (tmp_path / "doc" / "delay_load.svg").read_text()
    assert "ucml_buf_x1 A to Y" in svg and "sg13g2_buf_1 A to X" in svg and svg.count("<polyline") == 2
    assert not re.search(r"\d\.\d\d", svg)


def test_row_without_a_value_is_written_as_not_measured(tmp_path, spec, capsys):
    assert generate(tmp_path, spec) == 0
    out = capsys.readouterr().out
    print(out)
    assert "warning: row kit_mux2_crossover holds no value" in out
    text = (tmp_path / "doc" / "datasheet.md").read_text()
    assert "| typ_1p20V_25C | 5 | 373 | 5.05 | 10.2 | 20.3 | not measured |" in text


def test_least_of_several_states_in_both_orders(tmp_path, spec):
    lines = (spec / "values.csv").read_text().splitlines(keepends=True)
    swings = [line for line in lines if line.startswith("buf_x1_swing,")]
    assert len(swings) == 6 and swings[0] < swings[1]
    for order in (swings, swings[1::2] + swings[0::2]):
        (spec / "values.csv").write_text("".join([line for line in lines if line not in swings] + order))
        assert generate(tmp_path, spec) == 0
        assert SWING in (tmp_path / "doc" / "datasheet.md").read_text()


def test_missing_values_csv(tmp_path, spec, capsys):
    (spec / "values.csv").unlink()
    assert generate(tmp_path, spec) == 2
    error = capsys.readouterr().err
    print(error)
    assert "values.csv: no such file" in error
    assert not (tmp_path / "doc").exists()


def test_missing_table_md(tmp_path, spec, capsys):
    (spec / "table.md").unlink()
    assert generate(tmp_path, spec) == 2
    assert "table.md: no such file" in capsys.readouterr().err


def test_garbled_value(tmp_path, spec, capsys):
    text = (spec / "values.csv").read_text()
    (spec / "values.csv").write_text(text.replace("buf_x1_swing,typ_1p20V_25C,452.1,", "buf_x1_swing,typ_1p20V_25C,452.1x,", 1))
    assert generate(tmp_path, spec) == 2
    error = capsys.readouterr().err
    print(error)
    assert re.search(r"values\.csv line \d+: value '452\.1x' of row buf_x1_swing at typ_1p20V_25C is not a number", error)


def test_garbled_line(tmp_path, spec, capsys):
    with open(spec / "values.csv", "a") as stream:
        stream.write("buf_x1_swing,typ_1p20V_25C\n")
    assert generate(tmp_path, spec) == 2
    assert re.search(r"values\.csv line \d+: 2 fields, expected 5", capsys.readouterr().err)


def test_garbled_header(tmp_path, spec, capsys):
    text = (spec / "values.csv").read_text()
    (spec / "values.csv").write_text(text.replace("row,where,value", "row,corner,value", 1))
    assert generate(tmp_path, spec) == 2
    assert "the first line is not the header" in capsys.readouterr().err


def test_missing_liberty(tmp_path, spec, capsys):
    lib = tmp_path / "lib"
    shutil.copytree(ROOT / "lib", lib)
    (lib / "ucml_slow_1p08V_125C.lib").unlink()
    assert generate(tmp_path, spec, lib=lib) == 2
    error = capsys.readouterr().err
    print(error)
    assert "ucml_slow_1p08V_125C.lib: no such Liberty file" in error


def test_garbled_liberty(tmp_path, spec, capsys):
    lib = tmp_path / "lib"
    shutil.copytree(ROOT / "lib", lib)
    path = lib / "ucml_typ_1p20V_25C.lib"
    path.write_text(path.read_text().rsplit("}", 2)[0])
    assert generate(tmp_path, spec, lib=lib) == 2
    assert "ucml_typ_1p20V_25C.lib: unclosed group" in capsys.readouterr().err


def test_missing_kit_liberty(tmp_path, spec, capsys):
    assert generate(tmp_path, spec, extra=["--pdk", str(tmp_path / "nokit")]) == 2
    assert "sg13g2_stdcell_typ_1p20V_25C.lib: no such Liberty file" in capsys.readouterr().err


def test_liberty_of_another_corner(tmp_path, spec, capsys):
    lib = tmp_path / "lib"
    shutil.copytree(ROOT / "lib", lib)
    shutil.copy(lib / "ucml_typ_1p20V_25C.lib", lib / "ucml_slow_1p08V_125C.lib")
    assert generate(tmp_path, spec, lib=lib) == 2
    assert "ucml_slow_1p08V_125C.lib holds library ucml_typ_1p20V_25C" in capsys.readouterr().err

def test_row_absent_from_both_tables(tmp_path, spec, capsys):
    drop_lines(spec / "values.csv", "buf_x1_toggle,")
    drop_lines(spec / "table.md", "highest listed rate at which ucml_buf_x1,")
    assert generate(tmp_path, spec) == 2
    error = capsys.readouterr().err
    print(error)
    assert "row buf_x1_toggle of the signoff configuration is in neither values.csv nor table.md" in error


def test_measured_row_without_values(tmp_path, spec, capsys):
    drop_lines(spec / "values.csv", "buf_x1_toggle,")
    assert generate(tmp_path, spec) == 2
    assert "row buf_x1_toggle: table.md gives 10 Gb/s (measured (stretch)), but values.csv holds" in capsys.readouterr().err


def test_row_short_of_a_corner(tmp_path, spec, capsys):
    drop_lines(spec / "values.csv", "buf_x1_toggle,slow_1p08V_125C")
    assert generate(tmp_path, spec) == 0
    assert "warning: row buf_x1_toggle holds no value at slow_1p08V_125C" in capsys.readouterr().out
    text = (tmp_path / "doc" / "datasheet.md").read_text()
    toggle = next(line for line in text.splitlines() if "| buf_x1_toggle |" in line and "toggle rate" in line)
    assert toggle.split(" | ")[4] == "not measured"



def test_table_and_values_disagree(tmp_path, spec, capsys):
    text = (spec / "table.md").read_text()
    line = next(line for line in text.splitlines() if line.startswith("| highest listed rate at which ucml_buf_x1,"))
    cells = line.split(" | ")
    cells[2:7] = ["", "Gb/s", "", "", ""]
    cells[7] = "not measured (stretch) |"
    (spec / "table.md").write_text(text.replace(line, " | ".join(cells)))
    assert generate(tmp_path, spec) == 2
    assert "row buf_x1_toggle: table.md says not measured (stretch), but values.csv holds 3 values" in capsys.readouterr().err


def test_case_tables_follow_the_configuration(tmp_path):
    done = subprocess.run([sys.executable, str(CASES / "write_tables.py"), str(tmp_path)], capture_output=True, text=True)
    print(done.stdout, done.stderr)
    assert done.returncode == 0
    for name in ("values.csv", "table.md"):
        assert (tmp_path / name).read_text() == (CASES / name).read_text()

def test_where_of_a_swept_row():
    entry = {"name": "x", "at": {"cload": ["5f", "20f"]}}
    assert tables.wheres(entry, ["typ_1p20V_25C"]) == ["typ_1p20V_25C cload=5f", "typ_1p20V_25C cload=20f"]
    assert tables.wheres({"name": "y", "corners": ["slow_1p08V_125C"], "at": {"temp": [-40, 125]}}, ["typ_1p20V_25C"]) \
        == ["slow_1p08V_125C temp=-40", "slow_1p08V_125C temp=125"]


# Worst edges and greater capacitances, each with the larger value in both places

def test_worst_of_rise_and_fall():
    edges = library(CASES / "edges.lib")
    assert delays(edges, "edges", ["Y"], 0.03, 0.01) == {"A to Y": pytest.approx(0.05)}
    assert delays(edges, "edges", ["Z"], 0.03, 0.01) == {"A to Z": pytest.approx(0.04)}
    assert delays(edges, "edges", ["Y", "Z"], 0.03, 0.01) == {"A to Y": pytest.approx(0.05)}
    assert delays(edges, "edges", ["Z", "Y"], 0.03, 0.01) == {"A to Z": pytest.approx(0.05)}


@pytest.mark.parametrize("pin", ["C", "E"])
def test_greater_constraint_of_rise_and_fall(pin):
    edges = library(CASES / "edges.lib")
    assert constraint(edges, "edges", pin, "setup_falling", 0.05) == pytest.approx(0.07)


@pytest.mark.parametrize("pin, timing_type, message", [
    ("E", "hold_falling", "holds no table"),
    ("C", "hold_falling", "0 hold_falling groups"),
    ("Q", "setup_falling", "no pin Q"),
])
def test_missing_constraint_fails(pin, timing_type, message):
    edges = library(CASES / "edges.lib")
    with pytest.raises(DatasheetError, match=message):
        constraint(edges, "edges", pin, timing_type, 0.05)


def test_greater_capacitance_of_a_pair():
    edges = library(CASES / "edges.lib")
    assert input_capacitance(edges, "edges", ["A", "A_N"]) == pytest.approx(0.03)
    assert input_capacitance(edges, "edges", ["B", "B_N"]) == pytest.approx(0.03)


# Comparison

@pytest.mark.parametrize("committed, built, status", [("452", "453", 1), ("453", "452", 1),
                                                      ("452", "452.4", 0), ("452.4", "452", 0)])
def test_comparison_at_the_third_figure(tmp_path, spec, capsys, committed, built, status):
    assert generate(tmp_path, spec) == 0
    text = (tmp_path / "doc" / "datasheet.md").read_text()
    assert SWING in text
    for name, value in (("committed.md", committed), ("built.md", built)):
        (tmp_path / name).write_text(text.replace(SWING, SWING.replace("| 452 |", f"| {value} |", 1)))
    assert compare.main([str(tmp_path / "committed.md"), str(tmp_path / "built.md")]) == status
    out = capsys.readouterr().out
    print(out)
    if status:
        assert f"committed {committed}, built {built}" in out and "buf_x1_swing" in out


def test_comparison_of_changed_text(tmp_path, capsys):
    (tmp_path / "committed.md").write_text("| delay A to Y | ps | 45.2 |\n")
    (tmp_path / "built.md").write_text("| delay A0 to Y | ps | 45.2 |\n")
    assert compare.main([str(tmp_path / "committed.md"), str(tmp_path / "built.md")]) == 1
    assert "text differs" in capsys.readouterr().out


def test_comparison_of_a_shorter_file(tmp_path, capsys):
    (tmp_path / "committed.md").write_text("a 1\nb 2\n")
    (tmp_path / "built.md").write_text("a 1\n")
    assert compare.main([str(tmp_path / "committed.md"), str(tmp_path / "built.md")]) == 1
    assert "the committed file has 2 lines, the built one 1" in capsys.readouterr().out


def test_comparison_of_a_missing_file(tmp_path, capsys):
    (tmp_path / "built.md").write_text("a 1\n")
    assert compare.main([str(tmp_path / "committed.md"), str(tmp_path / "built.md")]) == 2
    assert "committed.md: no such file" in capsys.readouterr().err


def test_comparison_command(tmp_path, spec):
    assert generate(tmp_path, spec) == 0
    built = tmp_path / "doc" / "delay_load.svg"
    (tmp_path / "committed.svg").write_text(built.read_text().replace("ucml_buf_x1 A to Y", "ucml_buf_x1 A to Q"))
    for committed, status in ((built, 0), (tmp_path / "committed.svg", 1)):
        done = subprocess.run([sys.executable, "-m", "ucml.datasheet.compare", str(committed), str(built)],
                              cwd=ROOT, capture_output=True, text=True)
        print(done.stdout, done.stderr)
        assert done.returncode == status

