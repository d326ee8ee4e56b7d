# ucml_bias
from ..draw import Canvas, Rppd, pad_size, rppd_ends, via_pad
from ..sizing import SIZES
from ..template import Template, vertical
from .common import tail, tail_span

SIZE = SIZES["ucml_bias"]
MAX_SITES = 64


def draw(rules, layout=None, name="ucml_bias"):
    template = Template(rules)
    pad = pad_size(rules)
    wire = template.track_width
    units, resistor = SIZE["diode_units"], SIZE["gate_resistor"]

    # Widen the cell one site at a time until the gate resistor and its two tracks fit
    inner = tail_span(rules, units)
    for _ in range(MAX_SITES):
        canvas = Canvas(rules, name, layout)
        placed = _place(template, canvas, inner, units, resistor)
        if placed:
            break
        if layout is not None:
            layout.delete_cell(canvas.cell.cell_index())
        inner += template.site_width
    else:
        raise ValueError(f"{name}: the gate resistor does not fit within {MAX_SITES} more sites")
    width, ring_left, diode, iref_x, return_x = placed
    half = pad // 2

    # Diode, one tail unit in its own ring
    left = min(diode.drains()[0], iref_x) - half
    right = max(diode.drains()[-1], iref_x) + half
    drain_bar = diode.bar(diode.drains(), diode.top_bar_y(), left=left, right=right)
    template.ring(canvas, ring_left, width - ring_left, template.tail_ring)
    template.frame(canvas, width, template.tail_ring[1])
    template.bias_tap(canvas, return_x)

    # Gate resistor from the drain to VBN, upright above the diode's ring
    bottom = template.resistor_above(template.tail_ring[1])
    bar = Rppd(canvas, iref_x - resistor["width"] // 2, bottom, resistor["width"], resistor["length"])
    low = bar.heads[0].center().y
    high = bar.heads[1].center().y
    via_pad(canvas, "Metal1", "Via1", "Metal2", iref_x, low)
    iref = vertical(canvas, iref_x, drain_bar.center().y, low, wire)
    canvas.pin("Metal2", iref, "IREF")

    # Top head down to the gate tap, one track over
    via_pad(canvas, "Metal1", "Via1", "Metal2", return_x, high)
    canvas.box("Metal1", bar.heads[1].left, bar.heads[1].bottom, return_x + half, bar.heads[1].top)
    vertical(canvas, return_x, template.bias_y, high, wire)
    if bar.heads[1].top + rules.nm("M1_e") > template.height - template.rail:
        raise ValueError(f"{name}: gate resistor of {resistor['length']} nm reaches the VDD rail")
    return canvas


# Diode, its ring and the two tracks of the resistor, or None where the resistor leaves the cell
def _place(template, canvas, inner, units, resistor):
    rules = canvas.rules
    half = pad_size(rules) // 2
    width = template.cell_width(inner)
    ring_left = (width - template.ring_span(inner)) // 2 + template.edge
    inside = ring_left + template.ring_width + template.inner_side
    diode = tail(template, canvas, inside + (inner - tail_span(rules, units)) // 2, units)

    # Gate tap on the last track over the gate bar, IREF on the track before it
    return_x = template.tracks(diode.gate_bar.left + half, diode.gate_bar.right - half)[-1]
    iref_x = return_x - template.site_width
    implant = rppd_ends(rules)[1]
    outline_left = iref_x - resistor["width"] // 2 - implant
    outline_right = iref_x + resistor["width"] - resistor["width"] // 2 + implant
    margin = template.edge - rules.nm("pSD_c1")
    if outline_left < margin or outline_right > width - margin or return_x + half > width - template.edge:
        return None
    return width, ring_left, diode, iref_x, return_x
