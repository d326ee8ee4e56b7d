# Ring continuity check tests
import klayout.db as db
import pytest

from ucml.cells import CELLS
from ucml.checks import CheckError, rings
from ucml.draw import Canvas, Mos, ring
from ucml.rules import Rules, snap_down

WIDTH = 600
CUT = 160
PITCH = CUT + 200


def write(canvas, path):
    canvas.layout.write(str(path))
    return path


def judge(path, rules):
    items = rings.check(path, rules)
    for item in items:
        print(item.line())
    return items


def one_ring(items):
    found = [item for item in items if item.name.startswith("ring")]
    assert len(found) == 1
    return found[0]


# Two-finger device centred in a box
def device(canvas, box):
    probe = Mos(Canvas(canvas.rules, "probe"), 0, 0, 2, 600, 130)
    x0 = snap_down(box.center().x - (probe.left + probe.right) // 2, 5)
    y0 = snap_down(box.center().y - (probe.bottom + probe.top) // 2, 5)
    return Mos(canvas, x0, y0, 2, 600, 130)


# Centres from a to b at the pitch, with one contact at each end
def fill(a, b, pitch):
    centres = [a]
    while centres[-1] + 2 * pitch <= b:
        centres.append(centres[-1] + pitch)
    if b > a:
        centres.append(b)
    return centres


def contact_ring(canvas, across=8 * PITCH, high=8 * PITCH, pitch=PITCH, bottom=None, drop=()):
    """Ring with a device, its contacts centred on the ring's centre line.

    across and high are centre-line lengths. bottom gives the gaps between the contacts
    of the bottom side in place of the pitch, and drop gives contact centres to leave out.
    """
    if bottom is not None:
        across = sum(gap + CUT for gap in bottom)
    half = WIDTH // 2
    outer = db.Box(0, 0, across + WIDTH, high + WIDTH)
    inner = outer.enlarged(-WIDTH, -WIDTH)
    band = db.Region(outer) - db.Region(inner)
    for layer in ("Activ", "Metal1"):
        canvas.cell.shapes(canvas.index(layer)).insert(band)
    implant = db.Region(outer.enlarged(30, 30)) - db.Region(inner.enlarged(-30, -30))
    canvas.cell.shapes(canvas.index("pSD")).insert(implant)

    # Contacts along each side
    across_centres = fill(half, half + across, pitch)
    bottom_centres = across_centres
    if bottom is not None:
        bottom_centres = [half]
        for gap in bottom:
            bottom_centres.append(bottom_centres[-1] + gap + CUT)
    high_centres = fill(half, half + high, pitch)
    centres = {(x, half) for x in bottom_centres} | {(x, half + high) for x in across_centres}
    centres |= {(half, y) for y in high_centres} | {(half + across, y) for y in high_centres}
    for x, y in sorted(centres - set(drop)):
        canvas.box("Cont", x - CUT // 2, y - CUT // 2, x + CUT // 2, y + CUT // 2)

    device(canvas, inner)
    return outer


# Replace a layer by itself less a box
def cut(canvas, layer, box):
    shapes = canvas.cell.shapes(canvas.index(layer))
    left = db.Region(shapes) - db.Region(box)
    shapes.clear()
    shapes.insert(left)


# Slot across the right side, between two contacts
def right_slot(outer):
    y = WIDTH // 2 + 4 * PITCH + PITCH // 2
    return db.Box(outer.right - WIDTH - 100, y - 50, outer.right + 100, y + 50)


# Rings round the tail, each pair and each bias device; the tap has a tie and no ring
RINGS = {"ucml_bias": 3, "ucml_buf_x1": 2, "ucml_latch": 4, "ucml_mux2": 4, "ucml_tap": 0}


@pytest.mark.parametrize("name", sorted(CELLS))
def test_drawn_cells_pass(built, rules, name):
    items = judge(built[name], rules)
    assert len(items) == RINGS[name] and all(item.ok for item in items)
    assert all(item.value_um <= rules.ring_contact_gap / 1000 for item in items)


# Generator's own ring, at the hardened width and one grid step under it
@pytest.mark.parametrize("width, ok", [(0.600, True), (0.595, False)])
def test_drawn_ring_width(tmp_path, rules, width, ok):
    canvas = Canvas(Rules(ring_width=width), "case")
    ring(canvas, 0, 0, 4000, 4000)
    device(canvas, db.Box(0, 0, 4000, 4000))
    item = one_ring(judge(write(canvas, tmp_path / "case.gds"), rules))
    assert item.ok is ok
    if not ok:
        assert "0.595 um wide" in item.text


@pytest.mark.parametrize("side", ["left", "right", "bottom", "top"])
def test_one_side_a_step_narrow(tmp_path, rules, side):
    canvas = Canvas(rules, "case")
    outer = contact_ring(canvas)
    step = rules.grid
    strips = {"left": db.Box(outer.left, outer.bottom, outer.left + step, outer.top),
              "right": db.Box(outer.right - step, outer.bottom, outer.right, outer.top),
              "bottom": db.Box(outer.left, outer.bottom, outer.right, outer.bottom + step),
              "top": db.Box(outer.left, outer.top - step, outer.right, outer.top)}
    cut(canvas, "Activ", strips[side])
    item = one_ring(judge(write(canvas, tmp_path / "case.gds"), rules))
    assert not item.ok
    assert f"0.595 um wide on its {side} side" in item.text


def test_uniform_ring_passes(tmp_path, rules):
    canvas = Canvas(rules, "case")
    contact_ring(canvas)
    items = judge(write(canvas, tmp_path / "case.gds"), rules)
    assert len(items) == 1 and items[0].ok
    assert items[0].value_um == pytest.approx(0.200)


def test_contacts_drawn_0_8_apart(tmp_path, rules):
    canvas = Canvas(rules, "case")
    pitch = CUT + 800
    contact_ring(canvas, across=3 * pitch, high=3 * pitch, pitch=pitch)
    item = one_ring(judge(write(canvas, tmp_path / "case.gds"), rules))
    assert item.ok
    assert item.value_um == pytest.approx(0.800)


# Gap round a corner: both sides of it count
def test_gap_round_a_corner(tmp_path, rules):
    canvas = Canvas(rules, "case")
    contact_ring(canvas, drop=[(WIDTH // 2, WIDTH // 2)])
    item = one_ring(judge(write(canvas, tmp_path / "case.gds"), rules))
    assert item.value_um == pytest.approx(2 * (PITCH - CUT // 2) / 1000)


@pytest.mark.parametrize("gap, ok", [(1000, True), (1005, False)])
def test_contact_gap_at_the_limit(tmp_path, rules, gap, ok):
    assert rules.ring_contact_gap == 1000
    canvas = Canvas(rules, "case")
    contact_ring(canvas, bottom=[200] * 4 + [gap] + [200] * 4)
    item = one_ring(judge(write(canvas, tmp_path / "case.gds"), rules))
    assert item.ok is ok
    assert item.value_um == pytest.approx(gap / 1000)
    if not ok:
        assert "contact gap of 1.005 um, over 1.000 um" in item.text


@pytest.mark.parametrize("gaps", [[600, 900], [900, 600]])
def test_largest_of_two_gaps(tmp_path, rules, gaps):
    canvas = Canvas(rules, "case")
    contact_ring(canvas, bottom=[200] * 3 + [gaps[0]] + [200] * 3 + [gaps[1]] + [200] * 3)
    item = one_ring(judge(write(canvas, tmp_path / "case.gds"), rules))
    assert item.value_um == pytest.approx(0.900)


def test_ring_without_contacts(tmp_path, rules):
    canvas = Canvas(rules, "case")
    outer = contact_ring(canvas)
    cut(canvas, "Cont", outer)
    item = one_ring(judge(write(canvas, tmp_path / "case.gds"), rules))
    assert not item.ok and "has no contact" in item.text


@pytest.mark.parametrize("layer, words", [("Activ", "is open in Activ"), ("pSD", "is open in pSD"),
                                          ("Metal1", "has its Metal1 open")])
def test_opened_ring(tmp_path, rules, layer, words):
    canvas = Canvas(rules, "case")
    outer = contact_ring(canvas)
    cut(canvas, layer, right_slot(outer))
    items = judge(write(canvas, tmp_path / "case.gds"), rules)
    item = one_ring(items)
    assert not item.ok and words in item.text
    if layer != "Metal1":
        assert any(not entry.ok and "has no ring" in entry.text for entry in items)


# A hole punched in the Metal1 elsewhere does not close a cut loop
def test_metal1_cut_with_a_hole_elsewhere(tmp_path, rules):
    canvas = Canvas(rules, "case")
    outer = contact_ring(canvas)
    cut(canvas, "Metal1", right_slot(outer))
    y = WIDTH // 2 + 2 * PITCH + PITCH // 2
    cut(canvas, "Metal1", db.Box(200, y - 50, 400, y + 50))
    item = one_ring(judge(write(canvas, tmp_path / "case.gds"), rules))
    assert not item.ok and "has its Metal1 open" in item.text


def test_device_outside_a_ring(tmp_path, rules):
    canvas = Canvas(rules, "case")
    outer = contact_ring(canvas)
    device(canvas, db.Box(outer.right + 1000, 0, outer.right + 4000, outer.top))
    items = judge(write(canvas, tmp_path / "case.gds"), rules)
    lost = [item for item in items if "has no ring" in item.text]
    assert len(lost) == 1 and not lost[0].ok
    assert one_ring(items).ok


def test_ring_not_a_rectangle(tmp_path, rules):
    canvas = Canvas(rules, "case")
    outer = contact_ring(canvas)
    for layer in ("Activ", "pSD", "Metal1"):
        canvas.box(layer, outer.right, 0, outer.right + 1000, WIDTH)
    item = one_ring(judge(write(canvas, tmp_path / "case.gds"), rules))
    assert not item.ok and "not a rectangle" in item.text


def test_cell_without_device_has_nothing_to_judge(tmp_path, rules):
    canvas = Canvas(rules, "case")
    canvas.box("Metal1", 0, 0, 1000, 1000)
    assert judge(write(canvas, tmp_path / "case.gds"), rules) == []


# A tap strip that holds no device is a tie, while the ring beside it is still judged
def test_tie_beside_a_ring_is_not_a_ring(tmp_path, rules):
    canvas = Canvas(rules, "case")
    ring(canvas, 0, 0, 4000, 4000)
    device(canvas, db.Box(0, 0, 4000, 4000))
    for layer in ("Activ", "Metal1"):
        canvas.box(layer, 6000, 0, 6600, 4000)
    canvas.box("pSD", 5970, -30, 6630, 4030)
    items = judge(write(canvas, tmp_path / "case.gds"), rules)
    assert len(items) == 1 and items[0].ok and items[0].name == "ring 0.000,0.000"




def test_exit_codes(tmp_path, built, rules):
    canvas = Canvas(rules, "case")
    outer = contact_ring(canvas)
    cut(canvas, "Activ", right_slot(outer))
    opened = write(canvas, tmp_path / "open.gds")
    assert rings.main([str(built["ucml_latch"])]) == 0
    assert rings.main([str(opened)]) == 1
    assert rings.main([str(tmp_path / "none.gds")]) == 2
