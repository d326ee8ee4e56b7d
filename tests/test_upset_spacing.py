# Struck node spacing tests
import klayout.db as db
import pytest

from ucml.cells import CELLS
from ucml.rules import Rules
from ucml.sizing import SIZES
from ucml.upset.errors import UpsetError
from ucml.upset.spacing import struck_spacing

STRUCK = {
    "ucml_buf_x1": ["Y", "Y_N", "tail"],
    "ucml_latch": ["Q", "Q_N", "sd", "sh", "tail"],
    "ucml_mux2": ["Y", "Y_N", "s0", "s1", "tail"],
    "ucml_bias": ["IREF", "x"],
}


def measure(path, cell, nets, rules):
    spacing = struck_spacing(path, cell, nets, rules)
    for (first, second), distance in spacing.items():
        print(f"{cell} {first} to {second}: {distance:.3f} um")
    return spacing


def failure(path, cell, nets, rules):
    with pytest.raises(UpsetError) as caught:
        struck_spacing(path, cell, nets, rules)
    print(f"refused: {caught.value}")
    return str(caught.value)


# n+ pieces of the two pair halves of ucml_buf_x1, left to right, from the drawn shapes alone
def drawn_pieces(path, rules):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()

    def region(name):
        return db.Region(top.begin_shapes_rec(layout.layer(db.LayerInfo(*rules.layer(name))))).merged()

    channel = region("Activ") - region("pSD")
    highest = max(polygon.bbox().top for polygon in channel.each())
    halves = sorted((polygon.bbox() for polygon in channel.each() if polygon.bbox().top == highest),
                    key=lambda box: box.left)
    pieces = [sorted((polygon.bbox() for polygon in (db.Region(half) - region("GatPoly")).each()),
                     key=lambda box: box.left) for half in halves]
    return pieces


@pytest.mark.parametrize("multiplier", [1, 2])
def test_pair_distance_is_the_drawn_gap(rules, built, tmp_path, multiplier):
    pair = SIZES["ucml_buf_x1"]["pair"]
    path = built["ucml_buf_x1"]
    if multiplier != 1:
        path = tmp_path / "ucml_buf_x1.gds"
        CELLS["ucml_buf_x1"](Rules(multiplier=multiplier)).layout.write(str(path))

    # Take the inner drains (second to last piece on the left, second on the right)
    pieces = drawn_pieces(path, rules)
    assert [len(half) for half in pieces] == [pair["fingers"] + 1] * 2
    drawn = (pieces[1][1].left - pieces[0][-2].right) / 1000
    print(f"multiplier {multiplier}: inner drains drawn {drawn:.3f} um apart")

    spacing = measure(path, "ucml_buf_x1", ["Y", "Y_N", "tail"], rules)
    assert spacing["Y", "Y_N"] == pytest.approx(drawn, abs=0.001)
    assert spacing["Y", "Y_N"] == pytest.approx(rules.hardening["drain_spacing"] * multiplier, abs=0.001)
    assert spacing["Y", "tail"] == pytest.approx(pair["length"] / 1000, abs=0.001)


def test_order_of_the_nets_does_not_matter(rules, built):
    nets = STRUCK["ucml_latch"]
    forward = measure(built["ucml_latch"], "ucml_latch", nets, rules)
    backward = measure(built["ucml_latch"], "ucml_latch", nets[::-1], rules)
    assert len(forward) == len(backward) == len(nets) * (len(nets) - 1) // 2
    for (first, second), distance in forward.items():
        assert backward[second, first] == distance
        assert forward[second, first] == distance


def test_names_match_case_insensitively(rules, built):
    upper = measure(built["ucml_mux2"], "ucml_mux2", ["S0", "S1", "TAIL"], rules)
    lower = measure(built["ucml_mux2"], "ucml_mux2", ["s0", "s1", "tail"], rules)
    assert list(upper.values()) == list(lower.values())


@pytest.mark.parametrize("cell", sorted(STRUCK))
def test_every_struck_pair_is_measured(rules, built, cell):
    spacing = measure(built[cell], cell, STRUCK[cell], rules)
    assert all(distance > 0 for distance in spacing.values())


def test_unknown_net_is_named(rules, built):
    text = failure(built["ucml_latch"], "ucml_latch", ["Q", "nosuch"], rules)
    assert "ucml_latch" in text and "net nosuch is not found in the layout" in text


def test_net_without_diffusion_is_refused(rules, built):
    text = failure(built["ucml_latch"], "ucml_latch", ["Q", "VBN"], rules)
    assert "ucml_latch: net VBN has no n+ diffusion" in text


def test_missing_gds_is_named(rules, tmp_path):
    text = failure(tmp_path / "gone.gds", "ucml_latch", ["Q", "Q_N"], rules)
    assert "ucml_latch" in text and "no GDS" in text and "gone.gds" in text


def test_garbled_gds_is_refused(rules, built, tmp_path):
    data = built["ucml_latch"].read_bytes()
    path = tmp_path / "garbled.gds"
    path.write_bytes(data[: len(data) // 2])
    text = failure(path, "ucml_latch", ["Q", "Q_N"], rules)
    assert "ucml_latch: unreadable GDS" in text and "garbled.gds" in text


# An nmos with no ring has its substrate on no port, which the schematic does not allow
def test_layout_that_does_not_match_is_refused(rules, tmp_path):
    path = tmp_path / "ucml_latch.gds"
    CELLS["ucml_latch"](Rules(ring=False)).layout.write(str(path))
    text = failure(path, "ucml_latch", ["Q", "Q_N"], rules)
    assert "ucml_latch: the layout does not match cdl/ucml_latch.cdl" in text and "VSS" in text


def test_label_on_another_net_is_refused(rules, built, tmp_path):
    layout = db.Layout()
    layout.read(str(built["ucml_latch"]))
    swap = {"Q": "Q_N", "Q_N": "Q"}
    for index in layout.layer_indexes():
        for shape in layout.top_cell().shapes(index).each():
            if shape.is_text() and shape.text_string in swap:
                shape.text_string = swap[shape.text_string]
    path = tmp_path / "swapped.gds"
    layout.write(str(path))
    text = failure(path, "ucml_latch", ["Q", "Q_N"], rules)
    assert "ucml_latch: the label" in text
