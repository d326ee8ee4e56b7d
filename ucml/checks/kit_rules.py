# Kit rules against the kit's DRC
import argparse
import re
import resource
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

import klayout.db as db
import klayout.rdb as rdb

from ..cells import CELLS
from ..draw import Canvas, Mos, Rppd, contacts, pad_size, via_pad
from ..rules import KitError, RuleError, Rules
from . import CheckError

DRC_DIR = "libs.tech/klayout/tech/drc"
TOP = "kit_rules"
DBU = 0.001

# Decks of the default run and the line each writes to its log when it ends
DECKS = {
    "main": "KLayout DRC run for tables 'main' completed",
    "density": "KLayout DRC run for density table completed",
    "sg13g2_maximal": "KLayout DRC run for maximum ruleSet completed",
}
TIMEOUT_S = 600

# Free dimensions of the test structures in nm
FINGER = 1000
LINE = 1000
RESISTOR = (800, 2000)
CLEARANCE = 1000
MARGIN = 1000
GAP = 1000
PAIRS_PER_ROW = 4

# Used kit rules that no structure shows, with the reason
UNSHOWN = {}

# Listed misses: structures that the deck judges otherwise than the kit rule states, with the reason
MISSES = {
    ("Cnt_b1:Cont", "below"):
        "the deck's Cnt.b1 check flags a large array only where its contacts lie 0.19 um or closer both ways, "
        "so contacts 0.195 um apart one way and Cnt_b apart the other pass",
    ("EXTB_c:pSD", "below"):
        "the rppd's pSD coincides with its EXTBlock, and the deck reports a tie 0.305 um from both "
        "as pSD.b only, never as EXTB.c; the EXTBlock structure shows EXTB.c on its own",
}


@dataclass(frozen=True)
class Structure:
    rule: str
    layer: str
    marker: str
    draw: Callable

    @property
    def key(self):
        return f"{self.rule}:{self.layer}"


@dataclass(frozen=True)
class Marker:
    rule: str
    box: db.Box


@dataclass
class Verdict:
    structure: Structure
    value: float
    at_value: set
    below: set
    known: bool

    @property
    def clean(self):
        return self.known and not self.at_value

    @property
    def flagged(self):
        return self.known and self.structure.marker in self.below


@dataclass
class Report:
    verdicts: dict
    stray: list
    waived: set
    missing: list
    unshown: dict
    unused: list
    gds: Path
    database: Path
    drc_wall_s: float = 0.0
    drc_cpu_s: float = 0.0

    @property
    def ok(self):
        return (all(v.clean and v.flagged for v in self.verdicts.values())
                and not self.stray and not self.missing)


# Below a rule means one grid step short of it
def _step(canvas, below):
    return canvas.rules.grid if below else 0


# Remove one box from a layer of the structure, to pull in an edge
def cut(canvas, layer, box):
    shapes = canvas.cell.shapes(canvas.index(layer))
    region = db.Region(shapes) - db.Region(box)
    shapes.clear()
    shapes.insert(region)


# Substrate tie: p+ Activ in pSD, with contacts and Metal1 unless told not to
def tie(canvas, x0, y0, x1, y1, cuts=True, metal=True):
    r = canvas.rules.nm
    enclosure = r("pSD_c1")
    canvas.box("Activ", x0, y0, x1, y1)
    canvas.box("pSD", x0 - enclosure, y0 - enclosure, x1 + enclosure, y1 + enclosure)
    if metal:
        canvas.box("Metal1", x0, y0, x1, y1)
    if cuts:
        edge = r("Cnt_c")
        contacts(canvas, x0 + edge, y0 + edge, x1 - edge, y1 - edge)


# Tie under n+ Activ, far enough to meet every spacing and close enough for latch-up
def tie_under(canvas, left, right, bottom):
    top = bottom - CLEARANCE
    tie(canvas, left, top - canvas.rules.ring_width, right, top)


def nmos(canvas, x0=0, y0=0):
    return Mos(canvas, x0, y0, 2, FINGER, canvas.rules.nm("Gat_a"))


def _cut_offset(rules):
    return rules.snap_down((rules.ring_width - rules.nm("Cnt_a")) // 2)


# Activ

def act_b(canvas, below):
    gap = canvas.rules.nm("Act_b") - _step(canvas, below)
    left = nmos(canvas)
    right = nmos(canvas, left.right + gap)
    tie_under(canvas, left.left, right.right, left.bottom)


def pSD_b(canvas, below):
    r = canvas.rules.nm
    width = canvas.rules.ring_width
    tie(canvas, 0, 0, width, LINE)
    x0 = width + 2 * r("pSD_c1") + r("pSD_b") - _step(canvas, below)
    tie(canvas, x0, 0, x0 + width, LINE)


def pSD_c1(canvas, below):
    enclosure = canvas.rules.nm("pSD_c1")
    tie(canvas, 0, 0, canvas.rules.ring_width, LINE)
    step = _step(canvas, below)
    if step:
        cut(canvas, "pSD", db.Box(-enclosure, -enclosure, -enclosure + step, LINE + enclosure))


def pSD_d(canvas, below):
    r = canvas.rules.nm
    width = canvas.rules.ring_width
    tie(canvas, 0, 0, width, FINGER)
    x0 = width + r("pSD_c1") + r("pSD_d") - _step(canvas, below)
    canvas.box("Activ", x0, 0, x0 + FINGER, FINGER)


def pSD_j(canvas, below):
    r = canvas.rules.nm
    mos = nmos(canvas)
    top = mos.activ.bottom - (r("pSD_j") - _step(canvas, below)) - r("pSD_c1")
    tie(canvas, mos.left, top - canvas.rules.ring_width, mos.right, top)


# Contacts

def cnt_a(canvas, below):
    rules = canvas.rules
    width = rules.ring_width
    tie(canvas, 0, 0, width, width, cuts=False)
    offset = _cut_offset(rules)
    size = rules.nm("Cnt_a") - _step(canvas, below)
    canvas.box("Cont", offset, offset, offset + size, offset + size)


def cnt_b(canvas, below):
    rules = canvas.rules
    size, offset = rules.nm("Cnt_a"), _cut_offset(rules)
    second = offset + size + rules.nm("Cnt_b") - _step(canvas, below)
    tie(canvas, 0, 0, second + size + offset, rules.ring_width, cuts=False)
    for x in (offset, second):
        canvas.box("Cont", x, offset, x + size, offset + size)


# Array one more than Cnt_b1_nr each way, Cnt_b1 apart in x and Cnt_b apart in y
def cnt_b1(canvas, below):
    rules = canvas.rules
    r = rules.nm
    count = int(rules.um("Cnt_b1_nr")) + 1
    size, edge = r("Cnt_a"), r("Cnt_c")
    pitch_x = size + r("Cnt_b1") - _step(canvas, below)
    pitch_y = size + r("Cnt_b")
    right = 2 * edge + (count - 1) * pitch_x + size
    top = 2 * edge + (count - 1) * pitch_y + size
    tie(canvas, 0, 0, right, top, cuts=False)
    for column in range(count):
        for row in range(count):
            x, y = edge + column * pitch_x, edge + row * pitch_y
            canvas.box("Cont", x, y, x + size, y + size)


def cnt_c(canvas, below):
    mos = nmos(canvas)
    step = _step(canvas, below)
    if step:
        box = mos.activ
        cut(canvas, "Activ", db.Box(box.left, box.bottom, box.left + step, box.top))
    tie_under(canvas, mos.left, mos.right, mos.bottom)


def cnt_d(canvas, below):
    mos = nmos(canvas)
    step = _step(canvas, below)
    if step:
        cut(canvas, "GatPoly", db.Box(mos.left, mos.strap[1] - step, mos.right, mos.strap[1]))
    tie_under(canvas, mos.left, mos.right, mos.bottom)


# Gate finger up to a contacted poly head, the contact Cnt_e above Activ
def cnt_e(canvas, below):
    r = canvas.rules.nm
    size, poly_enc, m1_endcap = r("Cnt_a"), r("Cnt_d"), r("M1_c1")
    length = r("Gat_a")
    canvas.box("Activ", 0, 0, FINGER, FINGER)
    centre = FINGER // 2
    gate_left = canvas.rules.snap_down(centre - length // 2)
    cut_left = canvas.rules.snap_down(centre - size // 2)
    cut_bottom = FINGER + r("Cnt_e") - _step(canvas, below)
    canvas.box("Cont", cut_left, cut_bottom, cut_left + size, cut_bottom + size)
    head_bottom = cut_bottom - poly_enc
    canvas.box("GatPoly", cut_left - poly_enc, head_bottom, cut_left + size + poly_enc, cut_bottom + size + poly_enc)
    canvas.box("GatPoly", gate_left, -r("Gat_c"), gate_left + length, head_bottom)
    width = size + 2 * m1_endcap
    height = canvas.rules.snap_up(-(-canvas.rules.nm2("M1_d") // width))
    canvas.box("Metal1", cut_left - m1_endcap, cut_bottom - m1_endcap, cut_left - m1_endcap + width,
               cut_bottom - m1_endcap + height)
    tie_under(canvas, 0, FINGER, -r("Gat_c"))


def cnt_f(canvas, below):
    mos = nmos(canvas)
    step = _step(canvas, below)
    if step:
        left = mos.gates[0][0]
        canvas.box("GatPoly", left - step, mos.bottom, left, mos.strap[1])
    tie_under(canvas, mos.left, mos.right, mos.bottom)


# Gate poly

def gat_c(canvas, below):
    mos = nmos(canvas)
    step = _step(canvas, below)
    if step:
        left, right = mos.gates[0]
        cut(canvas, "GatPoly", db.Box(left, mos.bottom, right, mos.bottom + step))
    tie_under(canvas, mos.left, mos.right, mos.bottom)


def gat_d(canvas, below):
    r = canvas.rules.nm
    canvas.box("Activ", 0, 0, FINGER, FINGER)
    x0 = FINGER + r("Gat_d") - _step(canvas, below)
    canvas.box("GatPoly", x0, 0, x0 + pad_size(canvas.rules), FINGER)
    tie_under(canvas, 0, x0 + pad_size(canvas.rules), 0)


# Metal1

def m1_b(canvas, below):
    width = pad_size(canvas.rules)
    x0 = width + canvas.rules.nm("M1_b") - _step(canvas, below)
    canvas.box("Metal1", 0, 0, width, LINE)
    canvas.box("Metal1", x0, 0, x0 + width, LINE)


# Contact row under Metal1 as high as the contacts, so only the endcaps enclose them
def m1_c1(canvas, below):
    r = canvas.rules.nm
    size, space, edge = r("Cnt_a"), r("Cnt_b"), r("Cnt_c")
    count = 3
    right = 2 * edge + count * size + (count - 1) * space
    tie(canvas, 0, 0, right, 2 * edge + size, cuts=False, metal=False)
    for k in range(count):
        x = edge + k * (size + space)
        canvas.box("Cont", x, edge, x + size, edge + size)
    endcap = r("M1_c1")
    canvas.box("Metal1", edge - endcap, edge, right - edge + endcap - _step(canvas, below), edge + size)


def m1_d(canvas, below):
    area = canvas.rules.nm2("M1_d")
    _area_line(canvas, "Metal1", _side(canvas.rules, area), area, below)


def m1_e(canvas, below):
    r = canvas.rules.nm
    wide = canvas.rules.ring_width
    x0 = wide + r("M1_e") - _step(canvas, below)
    canvas.box("Metal1", 0, 0, wide, 2 * LINE)
    canvas.box("Metal1", x0, 0, x0 + pad_size(canvas.rules), 2 * LINE)


# Side of the least square on the grid of at least the given area
def _side(rules, area):
    side = rules.snap_up(int(area ** 0.5))
    while side * side < area:
        side += rules.grid
    return side


# Line of the given width and exactly the least area, one grid step shorter below
def _area_line(canvas, metal, width, area, below):
    length = area // width
    if length * width != area:
        raise CheckError(f"no line of {width} nm on the grid has an area of exactly {area} nm2")
    canvas.box(metal, 0, 0, width, length - _step(canvas, below))


# Metal2 and Metal3

def _mn_a(metal):
    def draw(canvas, below):
        canvas.box(metal, 0, 0, canvas.rules.nm("Mn_a") - _step(canvas, below), LINE)
    return draw


def _mn_b(metal):
    def draw(canvas, below):
        r = canvas.rules.nm
        width = r("Mn_a")
        x0 = width + r("Mn_b") - _step(canvas, below)
        canvas.box(metal, 0, 0, width, LINE)
        canvas.box(metal, x0, 0, x0 + width, LINE)
    return draw


def _mn_d(metal):
    def draw(canvas, below):
        _area_line(canvas, metal, canvas.rules.nm("Mn_a"), canvas.rules.nm2("Mn_d"), below)
    return draw


# Vias

def _via_size(via):
    def draw(canvas, below):
        lower, upper = ("Metal1", "Metal2") if via == "Via1" else ("Metal2", "Metal3")
        via_pad(canvas, lower, via, upper, 0, 0)
        step = _step(canvas, below)
        if step:
            half = canvas.rules.nm("V1_a" if via == "Via1" else "Vn_a") // 2
            cut(canvas, via, db.Box(half - step, -half, half, half))
            cut(canvas, via, db.Box(-half, half - step, half, half))
    return draw


# Via at the left end of a line on each metal: endcap on the left, side enclosure above and below
def _via_end(via, metal, shrink):
    def draw(canvas, below):
        r = canvas.rules.nm
        if via == "Via1":
            lower, upper, size, endcap, side = "Metal1", "Metal2", r("V1_a"), r("V1_c1"), r("V1_c")
        else:
            lower, upper, size, endcap, side = "Metal2", "Metal3", r("Vn_a"), r("Vn_c1"), r("Vn_c")
        half = size // 2
        step = _step(canvas, below)
        canvas.box(via, -half, -half, half, half)
        for layer in (lower, upper):
            left = -half - endcap + (step if layer == metal and shrink == "endcap" else 0)
            top = half + side - (step if layer == metal and shrink == "side" else 0)
            canvas.box(layer, left, -half - side, half + LINE, top)
    return draw


# Resistor

def _rppd(canvas):
    width, length = RESISTOR
    return Rppd(canvas, 0, 0, width, length)


def _rppd_side(layer):
    def draw(canvas, below):
        resistor = _rppd(canvas)
        step = _step(canvas, below)
        if step:
            left, bottom, _, top = resistor.outline
            if layer == "SalBlock":
                left, bottom, top = -canvas.rules.nm("Sal_c"), 0, RESISTOR[1]
            cut(canvas, layer, db.Box(left, bottom, left + step, top))
    return draw


def rppd_c(canvas, below):
    _rppd(canvas)
    step = _step(canvas, below)
    if step:
        reach = canvas.rules.nm("Sal_c")
        canvas.box("SalBlock", -reach, RESISTOR[1], RESISTOR[0] + reach, RESISTOR[1] + step)


def extb_c(canvas, below):
    r = canvas.rules.nm
    resistor = _rppd(canvas)
    x0 = resistor.outline[2] + r("EXTB_c") - _step(canvas, below) + r("pSD_c1")
    tie(canvas, x0, 0, x0 + canvas.rules.ring_width, RESISTOR[1])


# Same gap with the EXTBlock drawn a pSD space past the resistor's pSD, so that EXTB.c alone measures it
def extb_c_alone(canvas, below):
    r = canvas.rules.nm
    resistor = _rppd(canvas)
    left, bottom, right, top = resistor.outline
    reach = r("pSD_b")
    canvas.box("EXTBlock", left - reach, bottom - reach, right + reach, top + reach)
    x0 = right + reach + r("EXTB_c") - _step(canvas, below) + r("pSD_c1")
    tie(canvas, x0, 0, x0 + canvas.rules.ring_width, RESISTOR[1])


# Drawing grid: one edge a database unit off it
def grid(canvas, below):
    side = _side(canvas.rules, canvas.rules.nm2("M1_d"))
    canvas.box("Metal1", 0, 0, side + (1 if below else 0), side)


# Mn_* and Vn_* are shown on every layer the cells use them on, under that layer's marker
STRUCTURES = [
    Structure("Act_b", "Activ", "Act.b", act_b),
    Structure("Cnt_a", "Cont", "Cnt.a", cnt_a),
    Structure("Cnt_b", "Cont", "Cnt.b", cnt_b),
    Structure("Cnt_b1", "Cont", "Cnt.b1", cnt_b1),
    Structure("Cnt_c", "Activ", "Cnt.c", cnt_c),
    Structure("Cnt_d", "GatPoly", "Cnt.d", cnt_d),
    Structure("Cnt_e", "Cont", "Cnt.e", cnt_e),
    Structure("Cnt_f", "GatPoly", "Cnt.f", cnt_f),
    Structure("EXTB_c", "pSD", "EXTB.c", extb_c),
    Structure("EXTB_c", "EXTBlock", "EXTB.c", extb_c_alone),
    Structure("Gat_c", "GatPoly", "Gat.c", gat_c),
    Structure("Gat_d", "GatPoly", "Gat.d", gat_d),
    Structure("M1_b", "Metal1", "M1.b", m1_b),
    Structure("M1_c1", "Metal1", "M1.c1", m1_c1),
    Structure("M1_d", "Metal1", "M1.d", m1_d),
    Structure("M1_e", "Metal1", "M1.e", m1_e),
    Structure("Mn_a", "Metal2", "M2.a", _mn_a("Metal2")),
    Structure("Mn_a", "Metal3", "M3.a", _mn_a("Metal3")),
    Structure("Mn_b", "Metal2", "M2.b", _mn_b("Metal2")),
    Structure("Mn_b", "Metal3", "M3.b", _mn_b("Metal3")),
    Structure("Mn_d", "Metal2", "M2.d", _mn_d("Metal2")),
    Structure("Mn_d", "Metal3", "M3.d", _mn_d("Metal3")),
    Structure("Rppd_b", "pSD", "Rppd.b", _rppd_side("pSD")),
    Structure("Rppd_c", "SalBlock", "Rppd.c", rppd_c),
    Structure("Rppd_d", "EXTBlock", "Rppd.d", _rppd_side("EXTBlock")),
    Structure("Sal_c", "SalBlock", "Sal.c", _rppd_side("SalBlock")),
    Structure("V1_a", "Via1", "V1.a", _via_size("Via1")),
    Structure("V1_c", "Metal1", "V1.c", _via_end("Via1", "Metal1", "side")),
    Structure("V1_c1", "Metal1", "V1.c1", _via_end("Via1", "Metal1", "endcap")),
    Structure("V1_c1", "Metal2", "M2.c1", _via_end("Via1", "Metal2", "endcap")),
    Structure("Vn_a", "Via2", "V2.a", _via_size("Via2")),
    Structure("Vn_c1", "Metal2", "V2.c1", _via_end("Via2", "Metal2", "endcap")),
    Structure("Vn_c1", "Metal3", "M3.c1", _via_end("Via2", "Metal3", "endcap")),
    Structure("grid", "Metal1", "metal1_drw_Offgrid", grid),
    Structure("pSD_b", "pSD", "pSD.b", pSD_b),
    Structure("pSD_c1", "pSD", "pSD.c1", pSD_c1),
    Structure("pSD_d", "pSD", "pSD.d", pSD_d),
    Structure("pSD_j", "pSD", "pSD.j", pSD_j),
]


# Kit rules read while every cell is drawn
def used_rules(pdk_root=None):
    rules = Rules(pdk_root=pdk_root)
    for draw in CELLS.values():
        draw(rules)
    return set(rules.used)


# Every structure at value and below, each in its own area of one flat top cell
def build(rules, path):
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell(TOP)
    drawn = []
    for structure in STRUCTURES:
        for kind in ("value", "below"):
            canvas = Canvas(rules, f"{structure.rule}_{structure.layer}_{kind}", layout)
            structure.draw(canvas, kind == "below")
            drawn.append((structure, kind, canvas.cell))
    width = max(cell.bbox().width() for _, _, cell in drawn) + 2 * MARGIN
    height = max(cell.bbox().height() for _, _, cell in drawn) + 2 * MARGIN
    width, height = rules.snap_up(width), rules.snap_up(height)

    areas = {}
    for index, (structure, kind, cell) in enumerate(drawn):
        column, row = index % (2 * PAIRS_PER_ROW), index // (2 * PAIRS_PER_ROW)
        area = db.Box(0, 0, width, height).moved(column * (width + GAP), -row * (height + GAP))
        bbox = cell.bbox()
        shift = db.Vector(rules.snap_down(area.center().x - bbox.center().x),
                          rules.snap_down(area.center().y - bbox.center().y))
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(shift)))
        areas[(structure.key, kind)] = area
    top.flatten(-1, True)

    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path), options)
    return areas, top.bbox()


def drc_script(kit_dir):
    return Path(kit_dir) / DRC_DIR / "run_drc.py"


# One run of the kit's DRC with its default rule set, one thread to keep to the core budget
def run_drc(script, gds, run_dir, timeout=TIMEOUT_S):
    script = Path(script)
    if not script.is_file():
        raise CheckError(f"{script}: no run_drc.py in the kit")
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    command = [sys.executable, str(script), f"--path={gds}", f"--run_dir={run_dir}", "--mp=1", "--density_thr=1"]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise CheckError(f"run_drc.py did not end within {timeout} s") from None
    (run_dir / "run_drc.out").write_text(result.stdout + result.stderr)
    return finished_run(run_dir, Path(gds).stem, TOP, result.returncode)


# Merged database of a run in which every deck ended
def finished_run(run_dir, stem, top, returncode):
    if returncode not in (0, 1):
        raise CheckError(f"run_drc.py ended with code {returncode} (output in {run_dir / 'run_drc.out'})")
    for deck, line in DECKS.items():
        log = run_dir / f"{stem}_{top}_{deck}.log"
        if not log.is_file():
            raise CheckError(f"{log}: no log of the {deck} deck")
        if line not in log.read_text(errors="replace"):
            raise CheckError(f"{log}: the {deck} deck did not finish")
    database = run_dir / f"{stem}_{top}_full.lyrdb"
    if not database.is_file():
        raise CheckError(f"{database}: run_drc.py wrote no merged result database")
    return database


# Markers of a result database, all in the top cell
def read_database(path, top):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such result database")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise CheckError(f"{path}: garbled result database ({error})") from None
    if root.tag != "report-database":
        raise CheckError(f"{path}: not a result database")
    for section in ("categories", "cells", "items"):
        if root.find(section) is None:
            raise CheckError(f"{path}: result database has no {section} section")

    database = rdb.ReportDatabase("")
    try:
        database.load(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path}: unreadable result database ({str(error).splitlines()[0]})") from None
    categories = {category.name() for category in database.each_category()}
    if not categories:
        raise CheckError(f"{path}: result database names no rule")

    markers = []
    for item in database.each_item():
        category = database.category_by_id(item.category_id())
        cell = database.cell_by_id(item.cell_id())
        if category is None or cell is None:
            raise CheckError(f"{path}: marker without a rule or a cell")
        rule = category.name()
        if cell.name() != top:
            raise CheckError(f"{path}: marker of {rule} in cell {cell.name()}, not in {top}")
        boxes = [box for box in map(_bbox, item.each_value()) if box is not None]
        if not boxes:
            raise CheckError(f"{path}: marker of {rule} has no geometry")
        box = db.DBox()
        for part in boxes:
            box += part
        markers.append(Marker(rule, box.to_itype(DBU)))
    return categories, markers


def _bbox(value):
    if value.is_polygon():
        return value.polygon().bbox()
    if value.is_box():
        return value.box()
    if value.is_edge():
        return value.edge().bbox()
    if value.is_edge_pair():
        return value.edge_pair().bbox()
    if value.is_path():
        return value.path().bbox()
    if value.is_text():
        return value.text().bbox()
    return None


# Rule name patterns of the kit's density deck, which judges the whole chip
def density_rules(kit_dir):
    path = Path(kit_dir) / DRC_DIR / "rule_decks" / "density.drc"
    try:
        text = path.read_text()
    except OSError as error:
        raise CheckError(f"cannot read the density deck {path}: {error.strerror}") from None
    names = re.findall(r"output_(?:global|local)_density_violations?\(\s*report_channel,\s*logger,\s*(['\"])(.+?)\1",
                       text)
    if not names:
        raise CheckError(f"{path}: no density rule found")
    patterns = []
    for _, name in names:
        parts = re.split(r"#\{[^}]*\}", name)
        patterns.append(re.compile("[A-Za-z0-9]+".join(re.escape(part) for part in parts)))
    return patterns


# Rules marked in each area, markers in no area, and the whole-chip rules set aside
def sort_markers(areas, markers, chip, whole_chip):
    found = {name: set() for name in areas}
    stray, waived = [], set()
    for marker in markers:
        if chip.inside(marker.box) and any(pattern.fullmatch(marker.rule) for pattern in whole_chip):
            waived.add(marker.rule)
            continue
        hits = [name for name, area in areas.items() if area.touches(marker.box)]
        for name in hits:
            found[name].add(marker.rule)
        if not hits:
            stray.append(marker)
    return found, stray, waived


def verdicts(rules, found, categories):
    result = {}
    for structure in STRUCTURES:
        value = rules.um(structure.rule)
        result[structure.key] = Verdict(structure, value, found[(structure.key, "value")],
                                        found[(structure.key, "below")], structure.marker in categories)
    return result


def _cpu_s():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def check(rules, out, used=None, log=print):
    out = Path(out)
    used = used_rules(rules.kit_dir.parent) if used is None else used
    shown = {structure.rule for structure in STRUCTURES}

    log(f"drawing {len(STRUCTURES)} structures at value and below")
    gds = out / f"{TOP}.gds"
    areas, chip = build(rules, gds)

    log(f"running run_drc.py on {gds}")
    start, cpu = time.perf_counter(), _cpu_s()
    database = run_drc(drc_script(rules.kit_dir), gds, out / "drc")
    wall, cpu = time.perf_counter() - start, _cpu_s() - cpu
    log(f"DRC took {wall:.1f} s wall, {cpu:.1f} s CPU")

    categories, markers = read_database(database, TOP)
    found, stray, waived = sort_markers(areas, markers, chip, density_rules(rules.kit_dir))
    return Report(
        verdicts=verdicts(rules, found, categories),
        stray=stray,
        waived=waived,
        missing=sorted(used - shown - set(UNSHOWN)),
        unshown={rule: reason for rule, reason in UNSHOWN.items() if rule in used},
        unused=sorted(shown - used),
        gds=gds,
        database=database,
        drc_wall_s=wall,
        drc_cpu_s=cpu,
    )


def table(report):
    lines = [f"{'rule':<8} {'layer':<9} {'value':>7}  {'at value':<28} {'below':<28} marker"]
    for verdict in report.verdicts.values():
        structure = verdict.structure
        if verdict.known:
            at_value = "clean" if verdict.clean else " ".join(["marked"] + sorted(verdict.at_value))
            below = "flagged" if verdict.flagged else " ".join(["missed"] + sorted(verdict.below))
        else:
            at_value = below = "deck has no such rule"
        if (structure.key, "value") in MISSES:
            at_value += " (listed miss)"
        if (structure.key, "below") in MISSES:
            below += " (listed miss)"
        lines.append(f"{structure.rule:<8} {structure.layer:<9} {verdict.value:>7g}  {at_value:<28} {below:<28} "
                     f"{structure.marker}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ucml.checks.kit_rules")
    parser.add_argument("--out", default="build/kit_rules")
    args = parser.parse_args(argv)
    try:
        report = check(Rules(), args.out)
    except (KitError, RuleError, CheckError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    print()
    for line in table(report):
        print(line)
    print()
    if report.waived:
        print("whole-chip density markers set aside: " + " ".join(sorted(report.waived)))
    for marker in report.stray:
        print(f"FAIL marker of {marker.rule} outside every area at {marker.box}")
    for rule in report.missing:
        print(f"FAIL no structure for the used rule {rule}")
    for rule, reason in report.unshown.items():
        print(f"not shown: {rule} ({reason})")
    if report.unused:
        print("structures of rules the cells do not use: " + " ".join(report.unused))
    for (key, kind), reason in MISSES.items():
        print(f"listed miss: {key} {kind}: {reason}")
    failed = sum(not (v.clean and v.flagged) for v in report.verdicts.values())
    print(f"{len(report.verdicts) - failed} of {len(report.verdicts)} structures pass; database {report.database}")
    return 0 if report.ok else 1


if __name__ == "__main__":
    sys.exit(main())
