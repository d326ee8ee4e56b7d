# Pair drain spacing check tests
import klayout.db as db
import pytest

from ucml.cells import CELLS
from ucml.checks import CheckError, spacing
from ucml.draw import Canvas, Mos, mos_span, via_pad
from ucml.rules import RuleError, Rules

LENGTH = 130
FINGER_WIDTH = 1000
PAIRS = {"ucml_bias": 0, "ucml_buf_x1": 1, "ucml_latch": 3, "ucml_mux2": 3, "ucml_tap": 0}


def write(canvas, path):
    canvas.layout.write(str(path))
    return path


def judge(path, rules, multiplier=None):
    items = spacing.check(path, rules, multiplier)
    for item in items:
        print(item.line())
    return items


# From the middle drain of a two-finger device to the far edge of its Activ
def drain_edge(rules):
    return (mos_span(rules, 2, LENGTH) - rules.nm("Cnt_a") - 2 * rules.nm("Cnt_f")) // 2


def gap_for(rules, distance):
    gap = distance - 2 * drain_edge(rules)
    assert gap >= rules.nm("Act_b")
    return gap


# Row of two-finger devices with the given gaps between their Activ
def row(canvas, x0, y0, gaps):
    span = mos_span(canvas.rules, 2, LENGTH)
    devices, x = [], x0
    for gap in [0] + list(gaps):
        x += gap
        devices.append(Mos(canvas, x, y0, 2, FINGER_WIDTH, LENGTH))
        x += span
    return devices


def join_sources(devices):
    sources = [x for device in devices for x in device.sources()]
    devices[0].bar(sources, devices[0].bottom_bar_y())


def drain(canvas, device, net):
    bar = device.bar(device.drains(), device.top_bar_y())
    canvas.label("Metal2.text", bar.center().x, bar.center().y, net)
    return bar


# Metal3 jumper between two drain bars
def jumper(canvas, first, second):
    y = first.center().y
    for bar in (first, second):
        via_pad(canvas, "Metal2", "Via2", "Metal3", bar.center().x, y)
    half = canvas.rules.nm("Mn_a") // 2
    canvas.box("Metal3", first.center().x, y - half, second.center().x, y + half)


def ground(canvas, x0, y0):
    canvas.pin("Metal1", db.Box(x0, y0, x0 + 2000, y0 + 500), "VSS")


# Tail under a row, its sources on the ground net and its drain up to the row's sources
def tail(canvas, devices, net="VSS"):
    first = devices[0]
    mos = Mos(canvas, first.left, first.activ.bottom - 4000, 2, FINGER_WIDTH, LENGTH)
    bar = mos.bar(mos.sources(), mos.bottom_bar_y())
    canvas.label("Metal2.text", bar.center().x, bar.center().y, net)
    mos.bar(mos.drains(), mos.top_bar_y())
    half = canvas.rules.nm("Mn_a") // 2
    x = mos.drains()[0]
    canvas.box("Metal2", x - half, mos.top_bar_y(), x + half, first.bottom_bar_y())
    return bar


def pair(canvas, x0, y0, distance, nets, ground_net="VSS"):
    halves = row(canvas, x0, y0, [gap_for(canvas.rules, distance)])
    join_sources(halves)
    bars = [drain(canvas, half, net) for half, net in zip(halves, nets)]
    rail = tail(canvas, halves, ground_net) if ground_net else None
    return halves, bars, rail


# Metal2 between two bars at one height
def link(canvas, first, second):
    canvas.box("Metal2", first.right, first.bottom, second.left, first.top)


def pairs_of(items):
    return [item for item in items if item.name.startswith("pair")]


@pytest.mark.parametrize("name", sorted(CELLS))
def test_drawn_cells_at_the_spacing(built, rules, name):
    items = judge(built[name], rules)
    assert all(item.ok for item in items)
    found = pairs_of(items)
    assert len(found) == PAIRS[name]
    assert all(item.value_um == pytest.approx(rules.drain_spacing / 1000) for item in found)


def test_multiplier_raises_the_limit(built, rules):
    items = judge(built["ucml_latch"], rules, multiplier=2)
    assert len(items) == 3
    assert all(not item.ok and "under 3.000 um" in item.text for item in items)
    with pytest.raises(RuleError):
        spacing.check(built["ucml_latch"], rules, multiplier=4)


@pytest.mark.parametrize("distance, ok", [(1500, True), (1495, False)])
def test_pair_at_the_spacing(tmp_path, rules, distance, ok):
    canvas = Canvas(rules, "case")
    pair(canvas, 0, 0, distance, ("OUT_N", "OUT"))
    items = judge(write(canvas, tmp_path / "case.gds"), rules)
    assert len(items) == 1 and items[0].ok is ok
    assert items[0].value_um == pytest.approx(distance / 1000)
    assert "OUT_N/OUT" in items[0].name


def test_drains_drawn_2_um_apart(tmp_path, rules):
    canvas = Canvas(rules, "case")
    halves, _, _ = pair(canvas, 0, 0, 2000, ("OUT_N", "OUT"))

    # Drain diffusions lie between the two gates of each half
    assert halves[1].gates[0][1] - halves[0].gates[1][0] == 2000
    items = judge(write(canvas, tmp_path / "case.gds"), rules)
    assert items[0].value_um == pytest.approx(2.000)


# Two pairs in one cell, the one under the spacing first and then second
@pytest.mark.parametrize("distances", [(1495, 1500), (1500, 1495)])
def test_two_pairs(tmp_path, rules, distances):
    canvas = Canvas(rules, "case")
    rails = [pair(canvas, k * 6000, 0, distance, (f"A{k}", f"B{k}"))[2] for k, distance in enumerate(distances)]
    link(canvas, *rails)
    items = judge(write(canvas, tmp_path / "case.gds"), rules)
    values = {item.name.split()[1]: (item.value_um, item.ok) for item in items}
    assert values == {f"A{k}/B{k}": (distance / 1000, distance >= 1500) for k, distance in enumerate(distances)}


# One half in two devices on either side of the other: the nearer drain counts
@pytest.mark.parametrize("distances", [(1600, 1800), (1800, 1600)])
def test_least_of_two_drains(tmp_path, rules, distances):
    canvas = Canvas(rules, "case")
    devices = row(canvas, 0, 0, [gap_for(rules, distance) for distance in distances])
    join_sources(devices)
    tail(canvas, devices)
    bars = [drain(canvas, device, net) for device, net in zip(devices, ("OUT", "OUT_N", "OUT"))]
    jumper(canvas, bars[0], bars[2])
    items = judge(write(canvas, tmp_path / "case.gds"), rules)
    assert len(items) == 1
    assert items[0].value_um == pytest.approx(1.600)


# A drain on the same net in a neighbouring pair is not part of this pair
def test_drain_of_another_pair(tmp_path, rules):
    canvas = Canvas(rules, "case")
    first, first_bars, first_rail = pair(canvas, 0, 0, 1500, ("Q", "Q_N"))
    second, second_bars, second_rail = pair(canvas, first[1].right + 400, 0, 1500, ("Q", "R"))
    jumper(canvas, first_bars[0], second_bars[0])
    link(canvas, first_rail, second_rail)

    # Q of the second pair lies nearer to Q_N than Q of the first
    assert second[0].gates[0][1] - first[1].gates[1][0] < 1500
    items = judge(write(canvas, tmp_path / "case.gds"), rules)
    assert len(items) == 2
    assert all(item.ok and item.value_um == pytest.approx(1.500) for item in items)


def test_three_drains_on_one_source(tmp_path, rules):
    canvas = Canvas(rules, "case")
    devices = row(canvas, 0, 0, [gap_for(rules, 1500)] * 2)
    join_sources(devices)
    tail(canvas, devices)
    for device, net in zip(devices, ("A", "B", "C")):
        drain(canvas, device, net)
    items = judge(write(canvas, tmp_path / "case.gds"), rules)
    assert len(items) == 1 and not items[0].ok
    assert "feeds 3 nets (A, B, C)" in items[0].text


def test_tail_and_single_device_are_no_pair(tmp_path, rules):
    canvas = Canvas(rules, "case")
    tail, single = row(canvas, 0, 0, [gap_for(rules, 1500)])
    join_sources([tail, single])
    drain(canvas, tail, "VSS")
    drain(canvas, single, "OUT")
    items = judge(write(canvas, tmp_path / "case.gds"), rules)
    assert len(items) == 1 and items[0].ok and "no differential pair" in items[0].text


def test_no_ground_fails(tmp_path, rules):
    canvas = Canvas(rules, "case")
    pair(canvas, 0, 0, 1500, ("OUT_N", "OUT"), ground_net="GND")
    items = judge(write(canvas, tmp_path / "case.gds"), rules)
    assert len(items) == 1 and not items[0].ok and "VSS" in items[0].text


# A pair with no tail cannot tell its sources from its drains
def test_pair_cut_off_from_ground_fails(tmp_path, rules):
    canvas = Canvas(rules, "case")
    ground(canvas, 0, -3000)
    pair(canvas, 0, 0, 1500, ("OUT_N", "OUT"), ground_net=None)
    items = judge(write(canvas, tmp_path / "case.gds"), rules)
    assert len(items) == 1 and not items[0].ok
    assert "no source nearer to VSS" in items[0].text


def test_no_device_has_nothing_to_judge(tmp_path, rules):
    canvas = Canvas(rules, "case")
    ground(canvas, 0, 0)
    assert judge(write(canvas, tmp_path / "case.gds"), rules) == []


# Boxes 0.3 um across and 0.4 um up from each other, in both orders
def test_least_distance_is_euclidean():
    first = db.Region(db.Box(0, 0, 100, 100))
    second = db.Region(db.Box(400, 500, 600, 700))
    assert spacing.least_distance(first, second) == 500
    assert spacing.least_distance(second, first) == 500
    assert spacing.least_distance(first, first.moved(100, 0)) == 0




def test_exit_codes(tmp_path, built):
    assert spacing.main([str(built["ucml_latch"])]) == 0
    assert spacing.main(["--multiplier", "2", str(built["ucml_latch"])]) == 1
    assert spacing.main([str(tmp_path / "none.gds")]) == 2
