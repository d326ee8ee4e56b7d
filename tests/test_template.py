# Template and drawing tests
import pytest

from ucml import floorplan, sizing
from ucml.cells import CELLS
from ucml.draw import Canvas, Mos, pad_rise, pad_size
from ucml.template import Template, rail_width


def test_site_and_tracks_follow_kit_pitches(rules):
    template = Template(rules)
    print(f"site {template.site_width} nm, height {template.height} nm, bias track {template.bias_track}")
    assert template.site_width == rules.pitch("Metal2")
    assert template.height % rules.pitch("Metal3") == 0
    assert template.bias_y == template.bias_track * rules.pitch("Metal3")
    assert template.tracks(0, 3 * template.site_width) == [template.site_width // 2 + k * template.site_width for k in range(3)]


def test_rail_width_by_hand(rules):
    # 4 mA spread along 120 um of Metal1 fed from both ends, 5 mV allowed at the middle
    sheet = rules.sheet_resistance("Metal1")
    width = rail_width(rules)
    drop = 4e-3 * sheet * 120e-6 / (8 * width * 1e-9)
    narrower = 4e-3 * sheet * 120e-6 / (8 * (width - rules.grid) * 1e-9)
    print(f"rail {width} nm, drop {drop * 1e3:.3f} mV")
    assert drop <= 5e-3 < narrower


def test_pad_rise_meets_least_area(rules):
    pad = pad_size(rules)
    for metal, area in (("Metal1", "M1_d"), ("Metal2", "Mn_d")):
        rise = pad_rise(rules, metal, "Via1")
        assert pad * 2 * rise >= rules.nm2(area)
        assert rise == pad // 2 or pad * 2 * (rise - rules.grid) < rules.nm2(area)


def test_bars_clear_the_gate_strap(rules):
    canvas = Canvas(rules, "probe")
    mos = Mos(canvas, 0, 0, 4, 2500, 130)
    half = pad_size(rules) // 2
    top = mos.top_bar_y()
    strap_centre = (mos.strap[0] + mos.strap[1]) // 2
    assert top + half <= mos.stripe_top
    assert strap_centre - pad_rise(rules, "Metal2", "Via1") - (top + half) >= rules.nm("Mn_b")
    assert mos.bottom_bar_y() - half == mos.stripe_bottom


@pytest.mark.parametrize("name", sorted(CELLS))
def test_cells_on_grid(rules, name):
    canvas = CELLS[name](rules)
    grid = rules.grid
    outline = canvas.region("prBoundary").bbox()
    assert outline.width() % Template(rules).site_width == 0
    for layer in canvas.layout.layer_indexes():
        for shape in canvas.cell.shapes(layer).each():
            box = shape.bbox()
            assert all(value % grid == 0 for value in (box.left, box.bottom, box.right, box.top)), (name, box)


def test_bias_filter_too_tall(rules, monkeypatch):
    monkeypatch.setitem(sizing.SIZES["ucml_bias"], "filter", {"fingers": 2, "finger_width": 20000, "length": 1000})
    with pytest.raises(ValueError, match="do not fit"):
        CELLS["ucml_bias"](rules)


def test_bias_replica_of_two_fingers(rules, monkeypatch):
    monkeypatch.setitem(sizing.SIZES["ucml_bias"], "replica", {"fingers": 2, "finger_width": 600, "length": 130})
    with pytest.raises(ValueError, match="one finger"):
        CELLS["ucml_bias"](rules)


def test_bias_replica_too_wide(rules, monkeypatch):
    monkeypatch.setitem(sizing.SIZES["ucml_bias"], "replica", {"fingers": 1, "finger_width": 9000, "length": 130})
    with pytest.raises(ValueError, match="lower band"):
        CELLS["ucml_bias"](rules)


def test_bias_resistor_too_long(rules, monkeypatch):
    monkeypatch.setitem(sizing.SIZES["ucml_bias"], "gate_resistor", {"width": 800, "length": 40000})
    with pytest.raises(ValueError, match="VDD rail"):
        CELLS["ucml_bias"](rules)


@pytest.mark.parametrize("name", sorted(floorplan.PARTS))
def test_floorplan_bands_fit(rules, name):
    template = Template(rules)
    bands, width = floorplan.plan(template, name)
    print(f"{name}: {width} nm wide, {template.height} nm high")
    bottoms = [band[3][0] for band in bands]
    assert bottoms == sorted(bottoms)
    assert bands[-1][3][1] < template.height
    assert all(band[2] + 2 * template.edge <= width for band in bands)
    assert width - template.site_width < max(band[2] for band in bands) + 2 * template.edge


def test_floorplan_follows_a_wider_pair(rules, monkeypatch):
    wide = dict(sizing.SIZES["ucml_mux2"], data={"fingers": 16, "finger_width": 2500, "length": 130})
    template = Template(rules)
    _, width = floorplan.plan(template, "ucml_mux2")
    monkeypatch.setitem(sizing.SIZES, "ucml_mux2", wide)
    _, wider = floorplan.plan(template, "ucml_mux2")
    assert wider > width


def test_floorplan_unknown_cell():
    assert floorplan.main(["nocell"]) == 2


@pytest.mark.parametrize("name", sorted(floorplan.PARTS))
def test_floorplan_width_is_the_drawn_width(rules, name):
    _, width = floorplan.plan(Template(rules), name)
    assert CELLS[name](rules).region("prBoundary").bbox().width() == width


# A clock pair narrower than its upper pairs leaves no shared track, so the lower drain jogs out to one
def test_latch_clock_pair_narrower_than_its_upper_pairs_draws(rules, monkeypatch):
    narrow = dict(sizing.SIZES["ucml_latch"], clock={"fingers": 4, "finger_width": 2500, "length": 130})
    monkeypatch.setitem(sizing.SIZES, "ucml_latch", narrow)
    canvas = CELLS["ucml_latch"](rules)
    assert not canvas.region("prBoundary").is_empty()


def test_latch_jumper_needs_room_below_the_loads(rules, monkeypatch):
    from ucml.cells import two_level

    class Lower(Template):
        def __init__(self, rules):
            super().__init__(rules)
            self.load_y -= rules.nm("M1_b")

    CELLS["ucml_latch"](rules)
    monkeypatch.setattr(two_level, "Template", Lower)
    with pytest.raises(ValueError, match="feedback jumper"):
        CELLS["ucml_latch"](rules)
