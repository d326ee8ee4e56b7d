# Design tests of the views
import re
import shutil
from pathlib import Path

import pytest

from ucml.characterise.libread import read
from ucml.views.design import (WIRE_PF, DesignError, arguments, corner_libraries, design, index_tops, main,
                               read_check_setup, read_check_types, read_paths, sections, worst_row, worst_slack)

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "tests" / "cases" / "ucml_ser2.v"
MODELS = ROOT / "verilog"
TYPICAL = ROOT / "lib" / "ucml_typ_1p20V_25C.lib"


def argv(tmp_path, lib=(TYPICAL,), netlist=NETLIST, models=MODELS, extra=()):
    found = ["--netlist", str(netlist), "--models", str(models), "--out", str(tmp_path / "views"),
             "--config", str(ROOT / "signoff" / "ucml.toml"), *extra]
    for path in lib:
        found += ["--lib", str(path)]
    print("python -m ucml.views.design", " ".join(found))
    return found


# Run the design and return its exit code and everything it printed
def verdict(tmp_path, capsys, **options):
    code = main(argv(tmp_path, **options))
    captured = capsys.readouterr()
    print(captured.out, captured.err)
    return code, captured.out + captured.err


# Set, or with None remove, one attribute of one pin in a copy of a Liberty file
def edit_limit(tmp_path, cell, pin, attribute, value, source=TYPICAL):
    lines, current, edited = [], (None, None), 0
    for line in source.read_text().splitlines(keepends=True):
        if found := re.match(r"\s*cell \((\w+)\)", line):
            current = (found.group(1), None)
        elif found := re.match(r"\s*pin \((\w+)\)", line):
            current = (current[0], found.group(1))
        elif current == (cell, pin) and line.strip().startswith(f"{attribute} :"):
            edited += 1
            if value is None:
                continue
            line = f"{line[:line.index(attribute)]}{attribute} : {value};\n"
        lines.append(line)
    assert edited == 1, f"{cell} {pin} {attribute} found {edited} times"
    path = tmp_path / source.name
    path.write_text("".join(lines))
    return path


def limit(path, cell, pin, attribute):
    text = path.read_text()
    group = re.search(rf"cell \({cell}\) {{.*?pin \({pin}\) {{(.*?)\n    }}", text, re.S).group(1)
    return float(re.search(rf"{attribute} : ([\d.]+);", group).group(1))


# Proof on the committed views

def test_slice_passes_at_every_corner(tmp_path, capsys):
    libraries = corner_libraries(ROOT / "signoff" / "ucml.toml")
    assert len(libraries) == 3
    code, text = verdict(tmp_path, capsys, lib=libraries)
    assert code == 0, text
    for corner in ("typ_1p20V_25C", "slow_1p08V_125C", "slowlowres_1p08V_125C"):
        assert f"{corner}: worst setup slack" in text and f"{corner}: greatest slew against its limit" in text
        assert (tmp_path / "views" / corner / "design.tcl").is_file()
    assert (tmp_path / "views" / "yosys" / "design.ys").is_file()


# Limits, just past and just inside

@pytest.mark.parametrize("margin_pf, passes", [(0.001, False), (-0.001, True)])
def test_load_on_y_against_max_capacitance(tmp_path, capsys, margin_pf, passes):
    load = limit(TYPICAL, "ucml_buf_x1", "Y", "max_capacitance") - WIRE_PF + margin_pf
    code, text = verdict(tmp_path, capsys, extra=["--load", f"Y={load:.4f}"])
    assert (code == 0) is passes
    if not passes:
        assert "violators: capacitance output_buffer/Y" in text


@pytest.mark.parametrize("margin_ns, passes", [(-0.001, False), (0.001, True)])
def test_worst_slew_against_max_transition(tmp_path, capsys, margin_ns, passes):
    worst = design(arguments(argv(tmp_path / "first")))["typ_1p20V_25C"]["slew"]
    instance, pin = worst[0].split("/")
    cells = {placed: name for name, placed in re.findall(r"^\s*(ucml_\w+) (\w+) \(", NETLIST.read_text(), re.M)}
    cell = cells[instance]
    path = edit_limit(tmp_path, cell, pin, "max_transition", f"{worst[2] + margin_ns:.4f}")
    code, text = verdict(tmp_path, capsys, lib=[path])
    assert (code == 0) is passes
    if not passes:
        assert f"violators: slew {worst[0]}" in text


@pytest.mark.parametrize("value", [None, "0"])
def test_liberty_without_a_limit_fails(tmp_path, capsys, value):
    path = edit_limit(tmp_path, "ucml_latch", "D_N", "max_transition", value)
    code, text = verdict(tmp_path, capsys, lib=[path])
    assert code == 1
    assert "library ucml_typ_1p20V_25C cell ucml_latch pin D_N has no positive max_transition" in text


def test_output_without_max_capacitance_fails(tmp_path, capsys):
    path = edit_limit(tmp_path, "ucml_mux2", "Y_N", "max_capacitance", None)
    code, text = verdict(tmp_path, capsys, lib=[path])
    assert code == 1 and "cell ucml_mux2 pin Y_N has no positive max_capacitance" in text


# A limit past the top of its pin's tables would let a tool read past the grid
@pytest.mark.parametrize("cell, pin, attribute, value, passes", [
    ("ucml_latch", "D", "max_transition", "0.3201", False),
    ("ucml_latch", "D", "max_transition", "0.3199", True),
    ("ucml_buf_x1", "A_N", "max_transition", "0.4001", False),
    ("ucml_buf_x1", "Y", "max_capacitance", "0.1201", False),
])
def test_limit_past_the_grid(tmp_path, capsys, cell, pin, attribute, value, passes):
    path = edit_limit(tmp_path, cell, pin, attribute, value)
    code, text = verdict(tmp_path, capsys, lib=[path])
    assert (code == 0) is passes
    if not passes:
        assert f"cell {cell} pin {pin}: {attribute} {float(value):g} lies past the top" in text


TEMPLATES = """library (tops) {
  lu_table_template (delay) { variable_1 : input_net_transition; variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.4"); index_2 ("0.005, 0.12"); }
  lu_table_template (check) { variable_1 : constrained_pin_transition; variable_2 : related_pin_transition;
    index_1 ("0.01, 0.32"); index_2 ("0.01, 0.32"); }
  cell (latch) {
%s
  }
}
"""
DATA_PIN = """    pin (D) { direction : input;
      timing () { related_pin : "CLK"; timing_type : setup_falling;
        rise_constraint (check) { values ("0, 0", "0, 0"); } } }"""
OUTPUT_PIN = """    pin (Q) { direction : output;
      timing () { related_pin : "D"; cell_rise (delay) { values ("0, 0", "0, 0"); } } }"""


# The least top of a pin's tables wins, whichever table comes first
@pytest.mark.parametrize("order", [(DATA_PIN, OUTPUT_PIN), (OUTPUT_PIN, DATA_PIN)])
def test_index_tops_take_the_least_in_either_order(tmp_path, order):
    path = tmp_path / "tops.lib"
    path.write_text(TEMPLATES % "\n".join(order))
    library = read(path)
    tops = index_tops(library, library.child("cell", "latch"))
    print(tops)
    assert tops[("D", "max_transition")] == pytest.approx(0.32)
    assert tops[("D_N", "max_transition")] == pytest.approx(0.32)
    assert tops[("CLK", "max_transition")] == pytest.approx(0.32)
    assert tops[("Q", "max_capacitance")] == pytest.approx(0.12)


# Missing and garbled inputs

def test_model_without_vbn_fails(tmp_path, capsys):
    models = tmp_path / "verilog"
    shutil.copytree(MODELS, models)
    model = models / "ucml_mux2.v"
    model.write_text(model.read_text().replace(", VBN);", ");").replace(", VBN;", ";"))
    assert "VBN" not in model.read_text()
    code, text = verdict(tmp_path, capsys, models=models)
    assert code == 1
    assert "Module `ucml_mux2' referenced in module `ucml_ser2' in cell `mux' does not have a port named 'VBN'" in text


def test_truncated_liberty_fails(tmp_path, capsys):
    path = tmp_path / TYPICAL.name
    lines = TYPICAL.read_text().splitlines(keepends=True)
    path.write_text("".join(lines[:len(lines) // 2]))
    code, text = verdict(tmp_path, capsys, lib=[path])
    assert code == 1 and f"FAIL: {path}: unclosed group" in text


def test_unknown_cell_fails(tmp_path, capsys):
    netlist = tmp_path / "ucml_ser2.v"
    netlist.write_text(NETLIST.read_text().replace("ucml_mux2 mux", "ucml_nocell mux"))
    code, text = verdict(tmp_path, capsys, netlist=netlist)
    assert code == 1 and "Module `\\ucml_nocell' referenced in module `\\ucml_ser2' in cell `\\mux' is not part of the design" in text


def test_library_without_the_tap_fails(tmp_path, capsys):
    path = tmp_path / TYPICAL.name
    text, removed = re.subn(r"  cell \(ucml_tap\) \{.*?\n  \}\n", "", TYPICAL.read_text(), flags=re.S)
    assert removed == 1
    path.write_text(text)
    code, text = verdict(tmp_path, capsys, lib=[path])
    assert code == 1 and "library ucml_typ_1p20V_25C has no cell ucml_tap" in text


def test_missing_netlist_fails(tmp_path, capsys):
    code, text = verdict(tmp_path, capsys, netlist=tmp_path / "absent.v")
    assert code == 1 and "absent.v: no such netlist" in text


# Tools that are missing, wrong, crash or hang

def stub(tmp_path, body, version="3.1.0"):
    path = tmp_path / "sta"
    path.write_text(f'#!/bin/sh\nif [ "$1" = -version ]; then echo {version}; exit 0; fi\n{body}\n')
    path.chmod(0o755)
    return path


@pytest.mark.parametrize("body, version, message", [
    ("exit 0", "2.6.0", "gives '2.6.0'"),
    ("sleep 5", "3.1.0", "took longer than 0.5 s"),
    ("echo 'Error: lost'; exit 1", "3.1.0", "OpenSTA exit 1: Error: lost"),
    ("echo '== check_setup'; echo '== report_checks'", "3.1.0", "no violators section"),
])
def test_bad_sta_fails(tmp_path, capsys, body, version, message):
    code, text = verdict(tmp_path, capsys, extra=["--sta", str(stub(tmp_path, body, version)), "--timeout", "0.5"])
    assert code == 1 and message in text


def test_missing_tool_fails(tmp_path, capsys):
    code, text = verdict(tmp_path, capsys, extra=["--yosys", str(tmp_path / "noyosys")])
    assert code == 1 and "noyosys not found on the PATH" in text


# Report reading

PATH = """Startpoint: D0 (input port clocked by CKI)
Endpoint: latch0 (positive level-sensitive latch clocked by CKI)
Path Group: CKI
Path Type: {kind}

    Delay      Time   Description
-------------------------------------------------------------
   0.0000    0.0000   clock CKI (rise edge)
   0.0445    0.0445 v D0 (in)
             0.0445   data arrival time
-------------------------------------------------------------
             {slack}   slack ({verdict})

"""


def paths(*entries):
    return "".join(PATH.format(kind=kind, slack=slack, verdict="MET" if slack >= 0 else "VIOLATED")
                   for kind, slack in entries).splitlines()


@pytest.mark.parametrize("first, second", [(0.1013, 0.0902), (0.0902, 0.1013)])
def test_worst_slack_in_either_order(first, second):
    slacks = read_paths(paths(("max", first), ("max", second), ("min", 0.18)))
    assert worst_slack(slacks["max"]) == 0.0902 and worst_slack(slacks["min"]) == 0.18


@pytest.mark.parametrize("lines, message", [
    (paths(("max", 0.1)), "no hold path"),
    (paths(("max", 0.1), ("min", 0.2)) + ["No paths found."], "No paths found."),
    (paths(("max", 0.1), ("min", 0.2))[:-3], "a path without a slack"),
    (paths(("max", 0.1), ("min", 0.2)) + ["Time Borrowing Information", "Warning: a slew beyond the table 0.5000"],
     "Warning: a slew"),
])
def test_incomplete_paths_fail(lines, message):
    with pytest.raises(DesignError, match=message):
        read_paths(lines)


SLEWS = """max slew

Pin                                      Limit      Slew     Slack
------------------------------------------------------------------
{rows}
"""


@pytest.mark.parametrize("rows", [["mux/A1 0.4000 0.3163 0.0837 (MET)", "latch0/CLK 0.3200 0.2500 0.0700 (MET)"],
                                  ["latch0/CLK 0.3200 0.2500 0.0700 (MET)", "mux/A1 0.4000 0.3163 0.0837 (MET)"]])
def test_worst_slew_row_in_either_order(rows):
    tables = read_check_types(SLEWS.format(rows="\n".join(rows)).splitlines(), "test")
    assert worst_row(tables["slew"])[0] == "latch0/CLK"


def test_check_types_needs_every_line_read():
    lines = SLEWS.format(rows="mux/A1 0.4000 0.3163 0.0837 (MET)").splitlines() + ["Segmentation fault"]
    with pytest.raises(DesignError, match="test: Segmentation fault"):
        read_check_types(lines, "test")


def test_check_setup_takes_only_listed_warnings():
    listed = ["Warning: There are 2 unconstrained endpoints.", "  Y", "  Y_N"]
    assert len(read_check_setup(listed)) == 1
    for lines in (["Warning: There is 1 input port missing set_input_delay.", "  IREF"],
                  ["Warning: There are 2 unconstrained endpoints.", "  Y", "  M"],
                  ["Warning: There are 2 unconstrained endpoints.", "  Y"]):
        with pytest.raises(DesignError, match="check_setup"):
            read_check_setup(lines)


def test_sections_must_all_come_in_order():
    lines = ["== check_setup", "== report_checks", "== violators", "== worst", "== end"]
    assert set(sections(lines)) == {"read", "check_setup", "report_checks", "violators", "worst", "end"}
    with pytest.raises(DesignError, match="no end section"):
        sections(lines[:-1])
    with pytest.raises(DesignError, match="'worst' where 'violators' was due"):
        sections(lines[:2] + lines[3:])
    with pytest.raises(DesignError, match="output after the last report"):
        sections(lines + ["Segmentation fault"])
