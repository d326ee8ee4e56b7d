# Layout variant tests
import pytest

from ucml.cells import CELLS
from ucml.checks import spacing
from ucml.rules import Rules
from ucml.upset.errors import UpsetError
from ucml.upset.variants import MARK, build_variant


def pair_distance(path, rules):
    items = spacing.check(path, rules)
    for item in items:
        print(item.line())
    (item,) = [item for item in items if item.name.startswith("pair")]
    return item


def test_ring_left_out_draws_no_tie():
    for ring in (True, False):
        canvas = CELLS["ucml_buf_x1"](Rules(ring=ring))
        tie = canvas.region("Activ") & canvas.region("pSD")
        print(f"ring {ring}: {tie.area() / 1e6:.2f} um2 of ptap1")
        assert tie.is_empty() != ring


def test_multiplied_variant_extracts_with_wider_pairs(built, rules, tmp_path):
    variant = build_variant(multiplier=2, cells=["ucml_buf_x1"], folder=tmp_path / "ring_x2")
    netlist = variant.spice["ucml_buf_x1"]
    assert netlist.read_text().startswith("* ucml_buf_x1, extracted by")
    assert netlist.is_relative_to(tmp_path)

    base = pair_distance(built["ucml_buf_x1"], rules)
    wider = pair_distance(variant.gds["ucml_buf_x1"], Rules(multiplier=2))
    assert wider.ok
    assert wider.value_um == pytest.approx(2 * base.value_um, abs=0.001)


# The ring is the only substrate tie in a cell, so the match refuses the nmos bodies without it
def test_ring_left_out_fails_the_match(tmp_path):
    folder = tmp_path / "noring_x1"
    with pytest.raises(UpsetError) as caught:
        build_variant(ring=False, cells=["ucml_buf_x1"], folder=folder)
    text = str(caught.value)
    print(f"refused: {text}")
    assert "signoff extract failed" in text and "untied_substrate" in text
    assert not (folder / "build" / "extracted" / "ucml_buf_x1.spice").exists()


def test_foreign_folder_is_left_alone(tmp_path):
    kept = tmp_path / "notes.txt"
    kept.write_text("kept\n")
    with pytest.raises(UpsetError, match="holds files that no variant build wrote"):
        build_variant(multiplier=3, cells=["ucml_buf_x1"], folder=tmp_path)
    assert kept.read_text() == "kept\n"
    assert not (tmp_path / MARK).exists()


def test_unknown_cell_is_refused(tmp_path):
    with pytest.raises(UpsetError, match="cell ucml_nosuch"):
        build_variant(cells=["ucml_nosuch"], folder=tmp_path / "ring_x1")
