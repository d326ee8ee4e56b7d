# ucml_bias
from ..draw import Canvas, Rppd, pad_size, via_pad
from ..template import LOAD, Template, vertical
from .common import tail, tail_span


def draw(rules, layout=None, name="ucml_bias"):
    template = Template(rules)
    canvas = Canvas(rules, name, layout)
    pad = pad_size(rules)
    wire = template.track_width

    # Diode, one tail unit in its own ring
    inner = max(tail_span(rules, 1), 2 * LOAD["width"] + 2000)
    width = template.cell_width(inner)
    ring_left = (width - template.ring_span(inner)) // 2 + template.edge
    ring_right = width - ring_left
    inside = ring_left + template.ring_width + template.inner_side
    diode = tail(template, canvas, inside + (inner - tail_span(rules, 1)) // 2, 1)
    drain_y = diode.activ.top - 200 - pad // 2 + 5
    drain_bar = diode.bar(diode.drains(), drain_y, left=diode.drains()[0] - 1000 - pad // 2)
    template.ring(canvas, ring_left, ring_right, template.tail_ring)
    template.frame(canvas, width, template.tail_ring[1])
    gate_x = diode.gate_bar.right - pad // 2
    template.bias_tap(canvas, gate_x)

    # Gate resistor from the drain to VBN, upright in the pair band
    tracks = template.tracks(drain_bar.left + pad // 2, drain_bar.right - pad // 2)
    iref_x = tracks[0]
    bottom = template.lower_ring[0] + 2000
    resistor = Rppd(canvas, iref_x - LOAD["width"] // 2, bottom, LOAD["width"], LOAD["length"])
    low = resistor.heads[0].center().y
    high = resistor.heads[1].center().y
    via_pad(canvas, "Metal1", "Via1", "Metal2", iref_x, low)
    iref = vertical(canvas, iref_x, drain_bar.center().y, low, wire)
    canvas.pin("Metal2", iref, "IREF")

    # Top head down to the gate strap, one track over
    return_x = iref_x + 480
    via_pad(canvas, "Metal1", "Via1", "Metal2", return_x, high)
    canvas.box("Metal1", resistor.heads[1].left, resistor.heads[1].bottom,
               return_x + pad // 2, resistor.heads[1].top)
    vertical(canvas, return_x, template.bias_y, high, wire)
    via_pad(canvas, "Metal2", "Via2", "Metal3", return_x, template.bias_y)
    return canvas
