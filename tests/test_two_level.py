# Two-level stage tests
import copy
import json
import os
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from ucml.cells import two_level, ucml_latch, ucml_mux2
from ucml.checks import rings, spacing, template as template_check
from ucml.draw import Canvas, mos_span, pad_size
from ucml.lef import write_cell_lef, write_site_lef
from ucml.sizing import SIZES
from ucml.template import Template

ROOT = Path(__file__).resolve().parent.parent
MODULES = {"ucml_latch": ucml_latch, "ucml_mux2": ucml_mux2}


def pair(fingers, right=None, finger_width=2500):
    size = {"fingers": fingers, "finger_width": finger_width, "length": 130}
    if right is not None:
        size["right"] = {"fingers": right, "finger_width": finger_width}
    return size


# Sizes that the variants start from: the latch as first drawn, with equal clock halves, and the committed mux2
BASE = {
    "ucml_latch": {"tail_units": 6, "clock": pair(6), "data": pair(6), "hold": pair(8),
                   "load": {"width": 800, "length": 4400}},
    "ucml_mux2": SIZES["ucml_mux2"],
}


def draw(rules, name="ucml_latch", **parts):
    size = copy.deepcopy(BASE[name])
    size.update(copy.deepcopy(parts))
    module = MODULES[name]
    return two_level.draw(rules, None, name, size, module.PARTS, module.LOWER_PINS, module.UPPER_PINS,
                          module.OUTPUTS)


# Gate fingers of each device island in a band, left to right, as (count, finger widths, island box)
def fingers_in_band(canvas, band):
    width = canvas.cell.bbox().width()
    window = db.Region(db.Box(0, band[0], width, band[1]))
    islands = sorted((canvas.region("Activ") - canvas.region("pSD")) & window, key=lambda p: p.bbox().left)
    poly = canvas.region("GatPoly")
    found = []
    for island in islands:
        gates = list((poly & db.Region(island)).each())
        found.append((len(gates), {gate.bbox().height() for gate in gates}, island.bbox()))
    return found


def label_x(canvas, net):
    for text in canvas.cell.each_shape(canvas.index("Metal2.text")):
        if text.text_string == net:
            return text.text_pos.x
    raise AssertionError(f"no label {net}")


def shapes(canvas):
    found = {}
    for index in canvas.layout.layer_indexes():
        info = canvas.layout.get_info(index)
        found[(info.layer, info.datatype)] = sorted(shape.to_s() for shape in canvas.cell.shapes(index).each())
    return found


# Asymmetric pair

@pytest.mark.parametrize("left, right", [(6, 8), (8, 6)])
def test_asymmetric_clock_pair_draws_each_half(rules, left, right):
    canvas = draw(rules, clock=pair(left, right), data=pair(4), hold=pair(6))
    band = Template(rules).lower_ring
    found = fingers_in_band(canvas, band)
    print(f"clock {left}/{right}: lower band halves {found}")
    assert [(count, widths) for count, widths, _ in found] == [(left, {2500}), (right, {2500})]

    # Check that CLK drives the left half and CLK_N the right one
    for (_, _, box), net in zip(found, ("CLK", "CLK_N")):
        assert box.left < label_x(canvas, net) < box.right


def test_asymmetric_pair_widens_the_ring(rules):
    template = Template(rules)
    even = two_level.pair_ring(template, pair(6))
    wider = two_level.pair_ring(template, pair(6, 8))
    print(f"ring round 6/6 fingers {even} nm, round 6/8 fingers {wider} nm")
    assert wider - even == mos_span(rules, 8, 130) - mos_span(rules, 6, 130)


def test_asymmetric_halves_have_their_own_widths(rules):
    size = pair(6)
    size["right"] = {"fingers": 4, "finger_width": 3000}
    canvas = draw(rules, clock=size, data=pair(4), hold=pair(6))
    found = fingers_in_band(canvas, Template(rules).lower_ring)
    print(f"clock 6 x 2500 / 4 x 3000: {found}")
    assert [(count, widths) for count, widths, _ in found] == [(6, {2500}), (4, {3000})]


@pytest.mark.parametrize("right", [{"fingers": 8}, {"fingers": 8, "finger_width": 2500, "length": 200}, {}])
def test_garbled_right_half_is_refused(rules, right):
    size = pair(6)
    size["right"] = right
    with pytest.raises(ValueError, match="exactly fingers and finger_width"):
        draw(rules, clock=size)


# A half just taller than the template's band
@pytest.mark.parametrize("finger_width, fits", [(3000, True), (3005, False)])
def test_right_half_taller_than_the_band(rules, finger_width, fits):
    size = pair(6)
    size["right"] = {"fingers": 6, "finger_width": finger_width}
    if fits:
        draw(rules, data=size)
    else:
        with pytest.raises(ValueError, match="data half 1 .* above its band"):
            draw(rules, data=size)


# Unchanged cells

@pytest.mark.parametrize("name", sorted(MODULES))
def test_equal_right_half_draws_the_same(rules, name):
    size = copy.deepcopy(BASE[name])
    module = MODULES[name]
    plain = draw(rules, name)
    for part in set(module.PARTS):
        size[part]["right"] = {"fingers": size[part]["fingers"], "finger_width": size[part]["finger_width"]}
    explicit = two_level.draw(rules, None, name, size, module.PARTS, module.LOWER_PINS, module.UPPER_PINS,
                              module.OUTPUTS)
    assert plain.cell.bbox() == explicit.cell.bbox()
    assert shapes(plain) == shapes(explicit)


# The committed LEF holds the outline, the pins and every metal shape of the cell as last built
@pytest.mark.parametrize("name", sorted(MODULES))
def test_committed_sizes_give_the_committed_lef(rules, name, tmp_path):
    path = tmp_path / f"{name}.lef"
    write_cell_lef(MODULES[name].draw(rules), path)
    assert path.read_text() == (ROOT / "lef" / f"{name}.lef").read_text()


# Lower drain routes

def _spy_jogs(monkeypatch):
    jogs = []
    jog = two_level._drain_jog

    def spy(template, canvas, lower, k, *rest):
        jogs.append(k)
        return jog(template, canvas, lower, k, *rest)

    monkeypatch.setattr(two_level, "_drain_jog", spy)
    return jogs


VARIANTS = {
    "data 4 hold 8": ("ucml_latch", {"data": pair(4), "hold": pair(8)}, [0]),
    "data 8 hold 4": ("ucml_latch", {"data": pair(8), "hold": pair(4)}, [1]),
    "clock 6/4 data 6 hold 10": ("ucml_latch", {"clock": pair(6, 4), "data": pair(6), "hold": pair(10)}, [0, 1]),
    "data 4 hold 5": ("ucml_latch", {"data": pair(4), "hold": pair(5)}, []),
    "clock 5 data 5 hold 7": ("ucml_latch", {"clock": pair(5), "data": pair(5), "hold": pair(7)}, []),
    "clock 6/8 data 4 hold 6": ("ucml_latch", {"clock": pair(6, 8), "data": pair(4), "hold": pair(6)}, []),
    "mux2 select 10/8": ("ucml_mux2", {"select": pair(10, 8, 3000)}, []),
}


@pytest.mark.parametrize("variant", sorted(VARIANTS))
def test_variant_passes_the_project_checks(rules, monkeypatch, tmp_path, variant):
    name, parts, expected = VARIANTS[variant]
    jogs = _spy_jogs(monkeypatch)
    canvas = draw(rules, name, **parts)
    gds = tmp_path / f"{name}.gds"
    canvas.layout.write(str(gds))
    write_cell_lef(canvas, tmp_path / f"{name}.lef")
    write_site_lef(rules, tmp_path / "ucml_site.lef")
    items = rings.check(gds, rules) + spacing.check(gds, rules) + template_check.check(gds, rules, tmp_path)
    print(f"{variant}: {canvas.cell.bbox().width()} nm wide, jogs on lower drains {jogs}")
    for item in items:
        print(item.line())
    assert jogs == expected
    assert items and all(item.ok for item in items)
    assert sum(item.check == "spacing" and "drains" in item.text for item in items) == 3


# Jog with a made-up common source ending next to the gate via
@pytest.mark.parametrize("k", [0, 1])
@pytest.mark.parametrize("step, fits", [(0, True), (5, False)])
def test_jog_needs_a_track_outside_the_gate_via(rules, k, step, fits):
    template = Template(rules)
    canvas = Canvas(rules, "probe")
    size = {"clock": pair(6), "data": pair(6), "hold": pair(6)}
    lower = two_level.Pair(template, canvas, 0, 20000, template.lower_y, size["clock"], "probe: clock")
    gate = lower.gate_track(k)
    half_pad = pad_size(rules) // 2
    outward = -1 if k == 0 else 1
    track = gate + outward * 2 * template.site_width
    edge = track + outward * (half_pad - step)
    far = gate - outward * 3000
    source_bar = db.Box(min(edge, far), template.upper_y, max(edge, far), template.upper_y + 2 * half_pad)
    if fits:
        assert two_level._drain_jog(template, canvas, lower, k, source_bar, "probe", ("clock", "data", "hold"),
                                    size) == track
    else:
        with pytest.raises(ValueError, match=rf"no free track .* clock half {k} \(6 x 2500 nm\)"):
            two_level._drain_jog(template, canvas, lower, k, source_bar, "probe", ("clock", "data", "hold"), size)


def test_two_finger_upper_half_names_its_limit(rules):
    with pytest.raises(ValueError, match=r"data half 0 \(2 x 2500 nm\) has no track for its drain column"):
        draw(rules, data=pair(2), hold=pair(8))


# Extraction of the asymmetric latch with a jog, against a schematic of its own widths

def _device(fingers, finger_width):
    return f"w={fingers * finger_width / 1000:g}u l=0.13u ng={fingers}"


def _schematic(sizes):
    lines = []
    for line in (ROOT / "cdl" / "ucml_latch.cdl").read_text().splitlines():
        words = line.split()
        if words and words[0] in sizes:
            line = " ".join(words[:6] + [_device(*sizes[words[0]])])
        lines.append(line)
    return "\n".join(lines) + "\n"


def _extract(rules, folder, canvas, sizes):
    for directory in ("build/gds", "lef", "signoff", "cdl"):
        (folder / directory).mkdir(parents=True)
    canvas.layout.write(str(folder / "build" / "gds" / "ucml_latch.gds"))
    write_cell_lef(canvas, folder / "lef" / "ucml_latch.lef")
    write_site_lef(rules, folder / "lef" / "ucml_site.lef")
    (folder / "cdl" / "ucml_latch.cdl").write_text(_schematic(sizes))
    (folder / "signoff" / "ucml.limits.toml").symlink_to(ROOT / "signoff" / "ucml.limits.toml")
    ports = "D D_N CLK CLK_N Q Q_N VBN VDD VSS"
    (folder / "signoff" / "ucml.toml").write_text("\n".join([
        'include = "signoff/ucml.limits.toml"', "", "[library]", 'cells = ["ucml_latch"]',
        'layout = "build/gds/{cell}.gds"', 'schematic = "cdl/{cell}.cdl"',
        'lef = ["lef/{cell}.lef", "lef/ucml_site.lef"]', "row = false", "",
        "[[cell]]", 'name = "ucml_latch"', f"ports = {json.dumps(ports)}", ""]))
    command = shutil.which("signoff")
    assert command, "signoff is not on the PATH"
    environment = dict(os.environ, PDK_ROOT=str(rules.kit_dir.parent))
    done = subprocess.run([command, "extract", "signoff/ucml.toml", "ucml_latch", "-j", "1"], cwd=folder,
                          env=environment, capture_output=True, text=True, timeout=300)
    return done.returncode, done.stdout + done.stderr


ASYMMETRIC = {"MD": (4, 2500), "MDN": (4, 2500), "MHN": (10, 2500), "MH": (10, 2500), "MC": (6, 2500),
              "MCN": (8, 2500)}


@pytest.mark.parametrize("clock_n, matches", [((8, 2500), True), ((6, 2500), False)])
def test_asymmetric_latch_extracts(rules, monkeypatch, tmp_path, clock_n, matches):
    jogs = _spy_jogs(monkeypatch)
    canvas = draw(rules, clock=pair(6, 8), data=pair(4), hold=pair(10))
    assert jogs == [0]
    code, output = _extract(rules, tmp_path, canvas, dict(ASYMMETRIC, MCN=clock_n))
    print(f"signoff extract with MCN {clock_n[0]} x {clock_n[1]} nm: exit {code}\n{output}")
    if matches:
        assert code == 0
        netlist = (tmp_path / "build" / "extracted" / "ucml_latch.spice").read_text()
        gates = [line.split()[2] for line in netlist.splitlines() if "sg13_lv_nmos" in line]
        assert (gates.count("CLK"), gates.count("CLK_N")) == (6, 8)
    else:
        assert code != 0 and "MCN" in output
