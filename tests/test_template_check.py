# Template check tests
import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from ucml import build
from ucml.cells import CELLS
from ucml.checks import CheckError
from ucml.checks.template import check, main, read_lef
from ucml.draw import Canvas
from ucml.lef import write_cell_lef
from ucml.template import Template

ROOT = Path(__file__).resolve().parents[1]
LEF = ROOT / "lef"
CASES = ROOT / "tests" / "cases" / "template"
FAULT = ROOT / "tests" / "faults" / "bias_track_moved.patch"
BUF = "ucml_buf_x1"


def draw(rules, folder, name=BUF):
    canvas = CELLS[name](rules)
    path = folder / f"{name}.gds"
    canvas.layout.write(str(path))
    return path


# Committed site and cell LEF copied into folder/lef, each edit replacing one exact line part
def lef_copy(folder, name=BUF, cell_edits=(), site_edits=()):
    target = folder / "lef"
    target.mkdir(exist_ok=True)
    for file, edits in ((f"{name}.lef", cell_edits), ("ucml_site.lef", site_edits)):
        text = (LEF / file).read_text()
        for old, new in edits:
            assert text.count(old) == 1, f"{old!r} is not once in {file}"
            text = text.replace(old, new)
        (target / file).write_text(text)
    return target


def judge(gds, rules, lef):
    items = check(gds, rules, lef)
    for item in items:
        print(item.line())
    return {item.name: item for item in items}


def failing(items):
    return sorted(name for name, item in items.items() if not item.ok)


# Swap a changed Template into every module that drew with the real one
def use_template(monkeypatch, changed):
    users = [module for name, module in list(sys.modules.items())
             if name.startswith("ucml") and getattr(module, "Template", None) is Template]
    assert any(name.startswith("ucml.cells") for name in (module.__name__ for module in users))
    for module in users:
        monkeypatch.setattr(module, "Template", changed)


def move_bias(monkeypatch, step):
    class Moved(Template):
        def __init__(self, rules):
            super().__init__(rules)
            self.bias_y += step
            self.bias_track = self.bias_y // self.row_pitch

    use_template(monkeypatch, Moved)


# Redraw one net's pin through draw_pin(canvas, metal, box, original)
def redraw_pin(monkeypatch, net, draw_pin):
    original = Canvas.pin

    def pin(self, metal, box, name):
        if name == net:
            return draw_pin(self, metal, box, original)
        return original(self, metal, box, name)

    monkeypatch.setattr(Canvas, "pin", pin)


def moved_pin(net, left=0, bottom=0, right=0, top=0):
    def draw_pin(canvas, metal, box, original):
        original(canvas, metal, db.Box(box.left + left, box.bottom + bottom, box.right + right, box.top + top), net)
    return draw_pin


# Committed views

@pytest.mark.parametrize("name", sorted(CELLS))
def test_drawn_cells_pass(rules, tmp_path, name):
    items = judge(draw(rules, tmp_path, name), rules, LEF)
    assert failing(items) == []
    assert {"outline", "VSS", "VDD", "VBN", "labels"} <= set(items)
    assert items["VBN"].value_um == pytest.approx(Template(rules).bias_y / 1000)


def test_every_committed_pin_is_judged(rules, tmp_path):
    items = judge(draw(rules, tmp_path), rules, LEF)
    pins = {name for name in read_lef(LEF / f"{BUF}.lef").macros[BUF].pins}
    assert pins == {"A", "A_N", "VBN", "VDD", "VSS", "Y", "Y_N"}
    assert {f"pin {net}" for net in pins - {"VBN", "VDD", "VSS"}} <= set(items)


# Rails and bias track one grid step past their limits, the LEF copy agreeing with the drawing

RAIL_CASES = {
    "VSS one step short": ("VSS", dict(right=-5), "RECT 0 0 12.96 1.62", "RECT 0 0 12.955 1.62", "full width"),
    "VDD one step short": ("VDD", dict(left=5), "RECT 0 21.48 12.96 23.1", "RECT 0.005 21.48 12.96 23.1",
                           "full width"),
    "VSS one step off the edge": ("VSS", dict(bottom=5, top=5), "RECT 0 0 12.96 1.62", "RECT 0 0.005 12.96 1.625",
                                  "bottom edge"),
    "VDD one step outside": ("VDD", dict(top=5), "RECT 0 21.48 12.96 23.1", "RECT 0 21.48 12.96 23.105",
                             "outside the cell"),
    "VBN one step short": ("VBN", dict(right=-5), "RECT 0 4.52 12.96 4.72", "RECT 0 4.52 12.955 4.72", "full width"),
}


@pytest.mark.parametrize("case", sorted(RAIL_CASES))
def test_rail_past_limit(rules, tmp_path, monkeypatch, case):
    net, change, old, new, words = RAIL_CASES[case]
    assert rules.grid == 5
    redraw_pin(monkeypatch, net, moved_pin(net, **change))
    items = judge(draw(rules, tmp_path), rules, lef_copy(tmp_path, cell_edits=[(old, new)]))
    assert failing(items) == [net]
    assert words in items[net].text


def test_bias_track_one_step_off(rules, tmp_path, monkeypatch):
    move_bias(monkeypatch, rules.grid)
    lef = lef_copy(tmp_path, cell_edits=[("RECT 0 4.52 12.96 4.72", "RECT 0 4.525 12.96 4.725")])
    items = judge(draw(rules, tmp_path), rules, lef)
    assert failing(items) == ["VBN"]
    assert "not on a Metal3 track" in items["VBN"].text


def test_bias_on_the_next_track_passes_with_its_lef(rules, tmp_path, monkeypatch):
    move_bias(monkeypatch, rules.pitch("Metal3"))
    lef = lef_copy(tmp_path, cell_edits=[("RECT 0 4.52 12.96 4.72", "RECT 0 4.94 12.96 5.14")])
    items = judge(draw(rules, tmp_path), rules, lef)
    assert failing(items) == []
    assert items["VBN"].value_um == pytest.approx(4.94 + 0.1)


def test_bias_over_a_rail(rules, tmp_path, monkeypatch):
    move_bias(monkeypatch, 2 * rules.pitch("Metal3") - Template(rules).bias_y)
    lef = lef_copy(tmp_path, cell_edits=[("RECT 0 4.52 12.96 4.72", "RECT 0 0.74 12.96 0.94")])
    items = judge(draw(rules, tmp_path), rules, lef)
    assert failing(items) == ["VBN"]
    assert "over the VSS rail" in items["VBN"].text


# Signal pins

def test_pin_rect_one_step_off_in_the_lef(rules, tmp_path):
    lef = lef_copy(tmp_path, cell_edits=[("RECT 5.42 15.705 5.62 16.415", "RECT 5.42 15.71 5.62 16.415")])
    items = judge(draw(rules, tmp_path), rules, lef)
    assert failing(items) == ["pin A"]
    assert "differs" in items["pin A"].text


def test_pin_rect_one_step_off_in_the_gds(rules, tmp_path, monkeypatch):
    redraw_pin(monkeypatch, "A", moved_pin("A", top=5))
    items = judge(draw(rules, tmp_path), rules, LEF)
    assert failing(items) == ["pin A"]
    assert "16.42" in items["pin A"].text and "16.415" in items["pin A"].text


def test_pin_missing_from_the_gds(rules, tmp_path, monkeypatch):
    redraw_pin(monkeypatch, "A", lambda canvas, metal, box, original: canvas.box(metal, *box_corners(box)))
    items = judge(draw(rules, tmp_path), rules, LEF)
    assert failing(items) == ["pin A"]
    assert "missing from the GDS" in items["pin A"].text


def test_pin_rect_only_in_the_lef(rules, tmp_path):
    rect = "        RECT 5.42 15.705 5.62 16.415 ;\n"
    lef = lef_copy(tmp_path, cell_edits=[(rect, rect + "        RECT 5.42 17 5.62 17.5 ;\n")])
    items = judge(draw(rules, tmp_path), rules, lef)
    assert failing(items) == ["pin A"]
    assert "A Metal2 5.42 17 5.62 17.5 in the LEF is not in the GDS" in items["pin A"].text


def test_pin_missing_from_the_lef(rules, tmp_path):
    text = (LEF / f"{BUF}.lef").read_text()
    block = text[text.index("  PIN A\n"):text.index("  END A\n") + len("  END A\n")]
    items = judge(draw(rules, tmp_path), rules, lef_copy(tmp_path, cell_edits=[(block, "")]))
    assert failing(items) == ["pin A"]
    assert "missing from the LEF" in items["pin A"].text


def test_differential_pin_one_step_off_the_grid(rules, tmp_path, monkeypatch):
    redraw_pin(monkeypatch, "A", moved_pin("A", left=5, right=5))
    lef = lef_copy(tmp_path, cell_edits=[("RECT 5.42 15.705 5.62 16.415", "RECT 5.425 15.705 5.625 16.415")])
    items = judge(draw(rules, tmp_path), rules, lef)
    assert failing(items) == ["pin A"]
    assert "off the Metal2 track grid x = 0.24 + j x 0.48" in items["pin A"].text


def test_label_beside_its_pin_shape(rules, tmp_path, monkeypatch):
    def draw_pin(canvas, metal, box, original):
        canvas.box(metal, *box_corners(box))
        canvas.box(metal + ".pin", *box_corners(box))
        canvas.label(metal + ".text", box.right + 5, box.center().y, "A")

    redraw_pin(monkeypatch, "A", draw_pin)
    items = judge(draw(rules, tmp_path), rules, LEF)
    assert failing(items) == ["labels", "pin A"]
    assert "lies on no Metal2 pin shape" in items["pin A"].text


def test_two_labels_on_one_pin_shape(rules, tmp_path, monkeypatch):
    def draw_pin(canvas, metal, box, original):
        original(canvas, metal, box, "A")
        canvas.label(metal + ".text", box.center().x, box.top, "A_N")

    redraw_pin(monkeypatch, "A", draw_pin)
    items = judge(draw(rules, tmp_path), rules, LEF)
    assert failing(items) == ["pin A", "pin A_N"]
    assert "labelled A_N too" in items["pin A"].text
    assert "A_N Metal2 5.42 15.705 5.62 16.415 in the GDS is not in the LEF" in items["pin A_N"].text


def test_pin_shape_one_step_beyond_its_metal(rules, tmp_path, monkeypatch):
    def draw_pin(canvas, metal, box, original):
        canvas.box(metal, *box_corners(box))
        canvas.box(metal + ".pin", box.left, box.bottom, box.right, box.top + 5)
        canvas.label(metal + ".text", box.center().x, box.center().y, "A")

    redraw_pin(monkeypatch, "A", draw_pin)
    lef = lef_copy(tmp_path, cell_edits=[("RECT 5.42 15.705 5.62 16.415", "RECT 5.42 15.705 5.62 16.42")])
    items = judge(draw(rules, tmp_path), rules, lef)
    assert failing(items) == ["pin A"]
    assert "not covered by drawn Metal2" in items["pin A"].text


def box_corners(box):
    return box.left, box.bottom, box.right, box.top


# Outline and site

OUTLINE_CASES = {
    "cell height one row pitch over": (["SIZE 12.96 BY 23.1 ;", "SIZE 12.96 BY 23.52 ;"], None, "site height"),
    "site height one row pitch over": (None, ["SIZE 0.48 BY 23.1 ;", "SIZE 0.48 BY 23.52 ;"], "site height"),
    "site height one row pitch under": (None, ["SIZE 0.48 BY 23.1 ;", "SIZE 0.48 BY 22.68 ;"], "site height"),
    "width not a whole number of sites": (None, ["SIZE 0.48 BY", "SIZE 0.96 BY"], "multiple of the site width"),
    "cell width one step over": (["SIZE 12.96 BY", "SIZE 12.965 BY"], None, "differs from the LEF SIZE"),
    "another site": (["  SITE ucml_site ;", "  SITE other_site ;"], None, "SITE other_site"),
    "origin moved": (["ORIGIN 0 0 ;", "ORIGIN 0.005 0 ;"], None, "ORIGIN"),
}


@pytest.mark.parametrize("case", sorted(OUTLINE_CASES))
def test_outline_past_limit(rules, tmp_path, case):
    cell_edit, site_edit, words = OUTLINE_CASES[case]
    lef = lef_copy(tmp_path, cell_edits=[cell_edit] if cell_edit else [], site_edits=[site_edit] if site_edit else [])
    items = judge(draw(rules, tmp_path), rules, lef)
    # A wider site also moves the Metal2 track grid, so the signal pins fail with it
    if case == "width not a whole number of sites":
        assert failing(items)[0] == "outline" and all(name.startswith("pin ") for name in failing(items)[1:])
    else:
        assert failing(items) == ["outline"]
    assert words in items["outline"].text


def test_drawn_height_one_row_pitch_over(rules, tmp_path, monkeypatch):
    class Taller(Template):
        def __init__(self, rules):
            super().__init__(rules)
            self.height += self.row_pitch

    use_template(monkeypatch, Taller)
    items = judge(draw(rules, tmp_path), rules, LEF)
    assert failing(items) == ["VDD", "outline"]
    assert "prBoundary height 23.52 differs from the site height 23.1" in items["outline"].text


# Missing and garbled inputs



def test_gds_in_another_database_unit(rules, tmp_path):
    layout = db.Layout()
    layout.dbu = 0.0005
    layout.create_cell(BUF).shapes(layout.layer(*rules.layer("prBoundary"))).insert(db.Box(0, 0, 25920, 46200))
    path = tmp_path / f"{BUF}.gds"
    layout.write(str(path))
    with pytest.raises(CheckError, match="database unit 0.0005 um"):
        check(path, rules, LEF)


def test_batched_gds(rules, tmp_path):
    assert build.main(["--out", str(tmp_path)]) == 0
    with pytest.raises(CheckError, match="top cells"):
        check(tmp_path / "gds" / "ucml.gds", rules, LEF)


@pytest.mark.parametrize("file", ["ucml_site.lef", f"{BUF}.lef"])
def test_missing_lef(rules, tmp_path, file):
    lef = lef_copy(tmp_path)
    (lef / file).unlink()
    with pytest.raises(CheckError, match="no such LEF"):
        check(draw(rules, tmp_path), rules, lef)


GARBLED = {
    "no_size.lef": "MACRO ucml_buf_x1 has no SIZE",
    "pin_without_rect.lef": "PIN VSS has no RECT",
    "unparsed_pin_line.lef": "unparsed line in PIN VSS: 'POLYGON",
    "truncated.lef": "ends inside a PORT of PIN VSS",
    "off_grid_number.lef": "12.9605 um is not on the 1 nm database grid",
}


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_garbled_cell_lef(rules, tmp_path, case):
    lef = lef_copy(tmp_path)
    shutil.copy(CASES / case, lef / f"{BUF}.lef")
    with pytest.raises(CheckError, match=GARBLED[case].replace("(", r"\(")):
        check(draw(rules, tmp_path), rules, lef)


def test_site_lef_without_size(rules, tmp_path):
    lef = lef_copy(tmp_path)
    shutil.copy(CASES / "site_without_size.lef", lef / "ucml_site.lef")
    with pytest.raises(CheckError, match="SITE ucml_site has no SIZE"):
        check(draw(rules, tmp_path), rules, lef)


def test_binary_lef(rules, tmp_path):
    lef = lef_copy(tmp_path)
    (lef / f"{BUF}.lef").write_bytes(bytes(range(128, 256)))
    with pytest.raises(CheckError, match="unreadable LEF"):
        check(draw(rules, tmp_path), rules, lef)


def test_lef_of_another_cell(rules, tmp_path):
    lef = lef_copy(tmp_path)
    shutil.copy(LEF / "ucml_latch.lef", lef / f"{BUF}.lef")
    with pytest.raises(CheckError, match="holds MACRO ucml_latch"):
        check(draw(rules, tmp_path), rules, lef)


# Known cell, two sites wide, compared by hand

KNOWN = {
    "A": {("Metal2", (140, 10000, 340, 10710))},
    "A_N": {("Metal2", (620, 10000, 820, 10710))},
    "VBN": {("Metal3", (0, 4520, 960, 4720))},
    "VDD": {("Metal1", (0, 21480, 960, 23100))},
    "VSS": {("Metal1", (0, 0, 960, 1620))},
}


def draw_known(rules, folder, shift_a=0):
    canvas = Canvas(rules, "ucml_known")
    canvas.box("prBoundary", 0, 0, 960, 23100)
    for net, rects in KNOWN.items():
        for metal, (left, bottom, right, top) in rects:
            if net == "A":
                left, right = left + shift_a, right + shift_a
            canvas.pin(metal, db.Box(left, bottom, right, top), net)
    path = folder / "ucml_known.gds"
    canvas.layout.write(str(path))
    return path


def test_known_cell_by_hand(rules, tmp_path):
    macro = read_lef(CASES / "ucml_known.lef").macros["ucml_known"]
    assert macro.size == (960, 23100)
    assert macro.site == "ucml_site"
    assert macro.pins == KNOWN
    assert read_lef(LEF / "ucml_site.lef").sites == {"ucml_site": (480, 23100)}

    lef = lef_copy(tmp_path)
    shutil.copy(CASES / "ucml_known.lef", lef)
    items = judge(draw_known(rules, tmp_path), rules, lef)
    assert failing(items) == []
    assert items["outline"].text.startswith("prBoundary 0.96 BY 23.1 equals the LEF SIZE, 2 sites")
    assert items["VBN"].value_um == pytest.approx(4.62)
    assert "track 11" in items["VBN"].text

    # A one grid step right: off the LEF and off the track at x = 0.24
    items = judge(draw_known(rules, tmp_path, shift_a=5), rules, lef)
    assert failing(items) == ["pin A"]
    assert "Metal2 0.145 10 0.345 10.71 in the GDS differs from Metal2 0.14 10 0.34 10.71" in items["pin A"].text
    assert "centre x 0.245 is off" in items["pin A"].text


# Planted fault: the bias track one Metal3 pitch up

@pytest.mark.parametrize("name", sorted(CELLS))
def test_bias_track_moved_fails_every_cell(rules, tmp_path, monkeypatch, name):
    move_bias(monkeypatch, rules.pitch("Metal3"))
    items = judge(draw(rules, tmp_path, name), rules, LEF)
    assert failing(items) == ["VBN"]
    assert "VBN Metal3 0 4.94" in items["VBN"].line()


def copy_project(tmp_path):
    copy = tmp_path / "copy"
    copy.mkdir()
    for part in ("ucml", "lef"):
        shutil.copytree(ROOT / part, copy / part, ignore=shutil.ignore_patterns("__pycache__"))
    return copy


def test_fault_patch_applies_and_is_caught(tmp_path):
    text = FAULT.read_text()
    assert text.startswith("deliberate test bug")
    assert "ucml/template.py" in text.split("\n---", 1)[1].splitlines()[0]
    copy = copy_project(tmp_path)
    for dry in (["--dry-run"], []):
        result = subprocess.run(["patch", "-p1", *dry, "-i", str(FAULT)], cwd=copy,
                                capture_output=True, text=True, timeout=60)
        print(result.stdout, result.stderr)
        assert result.returncode == 0
        assert "checking file" in result.stdout or "patching file" in result.stdout
        assert "offset" not in result.stdout and "fuzz" not in result.stdout

    # Build and judge the faulted copy from its own package
    env = dict(os.environ, PYTHONPATH=str(copy))
    result = subprocess.run([sys.executable, "-m", "ucml.build", "--out", "build"], cwd=copy, env=env,
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr
    gds = sorted(str(path.relative_to(copy)) for path in (copy / "build" / "gds").glob("ucml_*.gds"))
    assert len(gds) == len(CELLS)
    result = subprocess.run([sys.executable, "-m", "ucml.checks.template", *gds, "--lef", "lef"], cwd=copy, env=env,
                            capture_output=True, text=True, timeout=300)
    print(result.stdout, result.stderr)
    assert result.returncode == 1
    fails = [line for line in result.stdout.splitlines() if line.startswith("FAIL")]
    assert sorted(fails) == sorted(line for line in fails if " VBN: " in line)
    assert sorted(line.split()[2] for line in fails) == sorted(CELLS)


# Command line

def test_command_line_passes_on_a_fresh_build(tmp_path):
    assert build.main(["--out", str(tmp_path)]) == 0
    gds = sorted(str(path) for path in (tmp_path / "gds").glob("ucml_*.gds"))
    result = subprocess.run([sys.executable, "-m", "ucml.checks.template", *gds, "--lef", str(LEF)], cwd=ROOT,
                            capture_output=True, text=True, timeout=300)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    lines = result.stdout.splitlines()
    assert lines and all(line.startswith("PASS template ") for line in lines)
    assert sum(line.split()[2] == BUF for line in lines) == 9


def test_command_line_exit_codes(rules, tmp_path, capsys):
    gds = str(draw(rules, tmp_path))
    lef = lef_copy(tmp_path, cell_edits=[("RECT 5.42 15.705", "RECT 5.425 15.705")])
    assert main([gds, "--lef", str(lef)]) == 1
    assert "FAIL template ucml_buf_x1 pin A:" in capsys.readouterr().out
    assert main([str(tmp_path / "none.gds"), gds, "--lef", str(lef)]) == 2
    out = capsys.readouterr().out
    assert out.splitlines()[0].startswith("ERROR template:")
    assert "FAIL template ucml_buf_x1 pin A:" in out
    shutil.copy(CASES / "truncated.lef", lef / f"{BUF}.lef")
    assert main([gds, "--lef", str(lef)]) == 2


# Track offset moved in the template and the cell LEF rebuilt from it: only the committed site still holds the grid
def test_track_grid_from_the_committed_site(rules, tmp_path, monkeypatch):
    class Shifted(Template):
        def __init__(self, rules):
            super().__init__(rules)
            self.track_offset += self.site_width // 4

    use_template(monkeypatch, Shifted)
    canvas = CELLS[BUF](rules)
    gds = tmp_path / f"{BUF}.gds"
    canvas.layout.write(str(gds))
    lef = lef_copy(tmp_path)
    write_cell_lef(canvas, lef / f"{BUF}.lef")
    items = judge(gds, rules, lef)
    assert failing(items) == ["pin A", "pin A_N", "pin Y", "pin Y_N"]
    assert all("off the Metal2 track grid" in items[name].text for name in failing(items))
