# ucml_tap tests
import math
import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from ucml.cells import CELLS, ucml_tap
from ucml.template import Template

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "ucml_tap.sp"
EXTRACT_RULES = "libs.tech/magic/ihp-sg13g2-extract.tech"
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")


@pytest.fixture(scope="module")
def tap(rules):
    return ucml_tap.draw(rules)


def boxes(canvas, layer):
    return [polygon.bbox() for polygon in canvas.region(layer).each()]


# Layout

def test_width_is_the_least_whole_sites(rules, tap):
    template = Template(rules)
    width = tap.region("prBoundary").bbox().width()
    needed = template.ring_width + 2 * template.edge
    print(f"ucml_tap {width} nm wide, {width // template.site_width} sites, {needed} nm needed")
    assert width % template.site_width == 0
    assert needed <= width < needed + template.site_width


def test_tie_is_one_ring_wide_through_the_bands(rules, tap):
    template = Template(rules)
    (activ,) = boxes(tap, "Activ")
    (implant,) = boxes(tap, "pSD")
    assert activ.width() == template.ring_width
    assert (activ.bottom, activ.top) == (template.tail_ring[0], template.upper_ring[1])
    assert implant == activ.enlarged(rules.nm("pSD_c1"), rules.nm("pSD_c1"))


def test_tie_joins_the_vss_rail(rules, tap):
    template = Template(rules)
    width = tap.region("prBoundary").bbox().width()
    rail = db.Region(db.Box(0, 0, width, template.rail))
    metal = tap.region("Metal1")
    vss = metal.interacting(rail)
    contacts = tap.region("Cont")
    activ = tap.region("Activ")
    print(f"{contacts.count()} contacts on the tie")
    assert contacts.count() > 1
    assert (contacts - activ).is_empty()
    assert (contacts - vss).is_empty()
    assert (activ - vss).is_empty()


def test_tie_keeps_the_edge_clearance(rules, tap):
    template = Template(rules)
    width = tap.region("prBoundary").bbox().width()
    (activ,) = boxes(tap, "Activ")
    print(f"tie {activ.left} to {activ.right} nm, edge clearance {template.edge} nm")
    assert activ.left >= template.edge
    assert width - activ.right >= template.edge
    assert abs(activ.left - (width - activ.right)) <= rules.grid


@pytest.mark.parametrize("name", sorted(set(CELLS) - {"ucml_tap"}))
def test_abuts_every_cell_on_either_side(rules, tap, name):
    other = CELLS[name](rules)
    width = other.region("prBoundary").bbox().width()
    tap_width = tap.region("prBoundary").bbox().width()
    for side, shift in (("left", -tap_width), ("right", width)):
        for layer, rule in (("Activ", "Act_b"), ("pSD", "pSD_b")):
            placed = tap.region(layer).moved(shift, 0)
            near = placed.separation_check(other.region(layer), rules.nm(rule))
            print(f"ucml_tap {side} of {name}: {layer} {near.count()} markers")
            assert near.is_empty(), (name, side, layer)


def test_separation_probe_sees_one_grid_step(rules):
    space = rules.nm("Act_b")
    first = db.Region(db.Box(0, 0, 600, 1000))
    for gap, markers in ((space, 0), (space - rules.grid, 1)):
        second = db.Region(db.Box(600 + gap, 0, 1200 + gap, 1000))
        assert first.separation_check(second, space).count() == markers


def test_abuts_itself(rules, tap):
    width = tap.region("prBoundary").bbox().width()
    for layer, rule in (("Activ", "Act_b"), ("pSD", "pSD_b")):
        assert tap.region(layer).separation_check(tap.region(layer).moved(width, 0), rules.nm(rule)).is_empty()


class Raised(Template):
    lift = 0

    def __init__(self, rules):
        super().__init__(rules)
        top = self.height - self.rail - rules.nm("M1_b") + self.lift
        self.upper_ring = (self.upper_ring[0], top)


def test_tie_at_the_vdd_rail_space(rules, monkeypatch):
    monkeypatch.setattr(ucml_tap, "Template", Raised)
    monkeypatch.setattr(Raised, "lift", 0)
    ucml_tap.draw(rules)
    monkeypatch.setattr(Raised, "lift", rules.grid)
    with pytest.raises(ValueError, match="below the VDD rail"):
        ucml_tap.draw(rules)


# Bench

def spec_rows():
    with open(ROOT / "signoff" / "ucml.toml", "rb") as stream:
        config = tomllib.load(stream)
    rows = [row for row in config["spec"] if row["figure"].startswith("tap.")]
    assert rows, "no tap rows in signoff/ucml.toml"
    return {row["name"]: row for row in rows}


# Rows that the printed figures miss; a figure never printed misses its row
def missed(figures, rows):
    found = set()
    for name, row in rows.items():
        values = figures.get(row["figure"].split(".", 1)[1])
        if not values:
            found.add(name)
            continue
        for value in values:
            if value < row.get("min", -math.inf) or value > row.get("max", math.inf):
                found.add(name)
    return found


# Run the bench deck the way signoff does: header, cells, then the deck below its title
def run_deck(folder, netlist, vdd=1.2, extra=""):
    if not shutil.which("ngspice"):
        raise RuntimeError("ngspice is not on PATH")
    lines = DECK.read_text().splitlines()
    body = "\n".join(lines[1:])
    if extra:
        body = body.replace("\nxtap ", f"\n{extra}\nxtap ", 1)
    text = f"{lines[0]}\n.param vdd={vdd}\n{netlist}\n{body}\n"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(text)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=60)
    errors = [line for line in (done.stdout + done.stderr).splitlines() if re.search(r"\berror\b", line, re.I)]
    if done.returncode or errors:
        raise RuntimeError(f"ngspice failed ({done.returncode}): {errors[:3]}")
    figures = {}
    for line in done.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures.setdefault(match.group(1), []).append(float(match.group(2)))
    if not figures:
        raise RuntimeError("ngspice printed no figure")
    return figures


def stand_in(lines):
    return "\n".join([".subckt ucml_tap VBN VDD VSS"] + lines + [".ends"])


@pytest.fixture(scope="module")
def extracted(rules, tap, tmp_path_factory):
    folder = tmp_path_factory.mktemp("extract")
    tap.layout.write(str(folder / "ucml_tap.gds"))
    shutil.copy(ROOT / "cdl" / "ucml_tap.cdl", folder)
    (folder / "tap.toml").write_text(
        'kind = "cells"\nkit = "ihp-sg13g2"\n\n[library]\ncells = ["ucml_tap"]\n'
        'layout = "ucml_tap.gds"\nschematic = "ucml_tap.cdl"\nrow = false\n\n'
        '[[cell]]\nname = "ucml_tap"\nports = "VBN VDD VSS"\n')
    print("extracting ucml_tap with signoff extract")
    done = subprocess.run(["signoff", "extract", "tap.toml", "ucml_tap"], cwd=folder, capture_output=True, text=True, timeout=300)
    netlist = folder / "build" / "extracted" / "ucml_tap.spice"
    assert done.returncode == 0 and netlist.is_file(), done.stdout + done.stderr
    return netlist.read_text()


# Metal3 capacitance of the track by the kit's nominal extraction rules, in fF
def hand_capacitance(rules, tap):
    text = (rules.kit_dir / EXTRACT_RULES).read_text()
    nominal = re.search(r"^variants \(\)\s*$(.*?)^variants ", text, re.S | re.M).group(1)

    def value(pattern):
        match = re.search(r"^\s*" + pattern + r"\s+([\d.]+)\s*$", nominal, re.M)
        assert match, f"no {pattern} in {EXTRACT_RULES}"
        return float(match.group(1))

    area = value(r"defaultareacap\s+allm3\s+metal3")
    fringe = value(r"defaultperimeter\s+allm3\s+metal3")
    over_m1 = value(r"defaultoverlap\s+allm3\s+metal3\s+allm1\s+metal1")
    fringe_m1 = value(r"defaultsideoverlap\s+allm3\s+metal3\s+allm1\s+metal1")
    m1_fringe = value(r"defaultsideoverlap\s+allm1\s+metal1\s+allm3\s+metal3")

    # Split the track into parts over Metal1 and over the substrate
    track, metal = tap.region("Metal3"), tap.region("Metal1")
    um2, um = 1e-6, 1e-3
    shielded = (track & metal).area() * um2
    bare = (track - metal).area() * um2
    edges = track.edges()
    edge_over_m1 = (edges & metal).length() * um
    edge_bare = edges.length() * um - edge_over_m1
    m1_under = (metal.edges() & track).length() * um
    attofarad = (area * bare + over_m1 * shielded + fringe * edge_bare + fringe_m1 * edge_over_m1
                 + m1_fringe * m1_under)
    return attofarad / 1000


def test_extracted_tap_meets_its_rows_and_the_hand_calculation(rules, tap, extracted, tmp_path):
    rows = spec_rows()
    figures = run_deck(tmp_path, extracted)
    hand = hand_capacitance(rules, tap)
    (measured,) = figures["cvbn_ff"]
    print(f"figures {figures}; VBN capacitance {measured:.4f} fF, by hand {hand:.4f} fF")
    assert missed(figures, rows) == set()
    assert all(len(figures[name]) == 3 for name in ("ivdd_na", "ivss_na", "ivbn_na"))
    assert measured == pytest.approx(hand, rel=0.05)


@pytest.mark.parametrize("short, rows", [
    ("rshort VBN VSS 1k", {"tap_vss_current", "tap_vbn_current"}),
    ("rshort VBN VDD 1k", {"tap_vdd_current", "tap_vbn_current"}),
])
def test_planted_short_fails_its_rows(extracted, tmp_path, short, rows):
    figures = run_deck(tmp_path, extracted, extra=short)
    print(f"{short}: {figures}")
    assert missed(figures, spec_rows()) == rows


# A leak just past 1 nA at one VBN level only; the worst level differs with the rail it goes to
@pytest.mark.parametrize("leak, rows", [
    ("VBN VSS", {"tap_vss_current", "tap_vbn_current"}),
    ("VBN VDD", {"tap_vdd_current", "tap_vbn_current"}),
    ("VDD VSS", {"tap_vdd_current", "tap_vss_current"}),
])
def test_leak_just_past_the_current_limit(extracted, tmp_path, leak, rows):
    limit = min(row["max"] for name, row in spec_rows().items() if name in rows) * 1e-9
    vdd = 1.2
    outside = run_deck(tmp_path / "outside", extracted, vdd, f"rleak {leak} {vdd / (limit * 1.02):.6g}")
    inside = run_deck(tmp_path / "inside", extracted, vdd, f"rleak {leak} {vdd / (limit * 0.98):.6g}")
    print(f"leak {leak}: outside {outside}, inside {inside}")
    assert missed(outside, spec_rows()) == rows
    assert missed(inside, spec_rows()) == set()


@pytest.mark.parametrize("bound, factor, rail", [
    ("max", 1.01, "VSS"), ("max", 0.99, "VSS"), ("max", 1.01, "VDD"),
    ("min", 0.99, "VSS"), ("min", 1.01, "VSS"), ("min", 0.99, "VDD"),
])
def test_capacitance_just_about_its_bounds(tmp_path, bound, factor, rail):
    row = spec_rows()["tap_vbn_cap"]
    farad = row[bound] * factor * 1e-15
    figures = run_deck(tmp_path, stand_in([f"cvbn VBN {rail} {farad:.6g}"]))
    (measured,) = figures["cvbn_ff"]
    outside = factor > 1 if bound == "max" else factor < 1
    print(f"{farad:.4g} F to {rail}: {measured} fF")
    assert measured == pytest.approx(row[bound] * factor, rel=1e-4)
    assert ("tap_vbn_cap" in missed(figures, spec_rows())) == outside


def test_missing_track_fails_the_least_capacitance(tmp_path):
    figures = run_deck(tmp_path, stand_in(["cw VDD VSS 0.3f"]))
    assert missed(figures, spec_rows()) == {"tap_vbn_cap"}


def test_missing_cell_stops_the_bench(tmp_path):
    with pytest.raises(RuntimeError, match="ngspice failed"):
        run_deck(tmp_path, "* no ucml_tap here")


def test_unprinted_figure_misses_its_row():
    figures = {"ivdd_na": [0.0], "ivss_na": [0.0], "cvbn_ff": [0.12]}
    assert missed(figures, spec_rows()) == {"tap_vbn_current"}
