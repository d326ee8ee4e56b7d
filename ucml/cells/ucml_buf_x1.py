# ucml_buf_x1
from ..draw import Canvas, Mos, Rppd, mos_span, pad_size, via_pad
from ..sizing import SIZES
from ..template import Template, vertical
from .common import tail, tail_span

SIZE = SIZES["ucml_buf_x1"]


def draw(rules, layout=None, name="ucml_buf_x1"):
    template = Template(rules)
    canvas = Canvas(rules, name, layout)
    pad = pad_size(rules)
    wire = template.track_width
    pair, load, units = SIZE["pair"], SIZE["load"], SIZE["tail_units"]

    # Widths and placement
    half_span = mos_span(rules, pair["fingers"], pair["length"])
    gap = template.pair_gap(pair["length"])
    pair_span = 2 * half_span + gap
    inner = max(tail_span(rules, units), pair_span)
    width = template.cell_width(inner)
    ring_left = (width - template.ring_span(inner)) // 2 + template.edge
    ring_right = width - ring_left
    inside = ring_left + template.ring_width + template.inner_side

    # Tail
    tail_left = inside + (inner - tail_span(rules, units)) // 2
    tail_mos = tail(template, canvas, tail_left, units)
    tail_bar = tail_mos.bar(tail_mos.drains(), tail_mos.top_bar_y())
    for x in (tail_mos.gate_bar.left + pad // 2, tail_mos.gate_bar.right - pad // 2):
        template.bias_tap(canvas, x)
    template.ring(canvas, ring_left, ring_right, template.tail_ring)

    # Pair halves, A on the left
    pair_left = inside + (inner - pair_span) // 2
    halves = []
    for k in range(2):
        x0 = pair_left + k * (half_span + gap)
        halves.append(Mos(canvas, x0, template.upper_y, pair["fingers"], pair["finger_width"], pair["length"]))
    sources = halves[0].sources() + halves[1].sources()
    source_bar = halves[0].bar(sources, halves[0].bottom_bar_y())
    drain_bars = [half.bar(half.drains(), half.top_bar_y()) for half in halves]
    template.ring(canvas, ring_left, ring_right, template.upper_ring)

    # Common source down to the tail drain
    tracks = template.tracks(source_bar.left + pad, source_bar.right - pad)
    middle = min(tracks, key=lambda x: abs(x - width // 2))
    vertical(canvas, middle, tail_bar.center().y, source_bar.center().y, wire)

    # Gates, loads and outputs of each half
    template.frame(canvas, width, template.upper_ring[1])
    pins = [("A", "Y_N"), ("A_N", "Y")]
    for k, half in enumerate(halves):
        gate_net, drain_net = pins[k]
        drain_tracks = template.tracks(drain_bars[k].left + pad // 2, drain_bars[k].right - pad // 2)
        outer = drain_tracks[0] if k == 0 else drain_tracks[-1]
        choices = template.tracks(half.gate_bar.left + pad // 2, half.gate_bar.right - pad // 2)
        inner_track = choices[-1] if k == 0 else choices[0]
        gate_y = (half.strap[0] + half.strap[1]) // 2
        via_pad(canvas, "Metal1", "Via1", "Metal2", inner_track, gate_y)
        stub = vertical(canvas, inner_track, gate_y - pad // 2, gate_y - pad // 2 + template.stub_length, wire)
        canvas.pin("Metal2", stub, gate_net)

        load_x = outer - load["width"] // 2
        resistor = Rppd(canvas, load_x, template.load_y, load["width"], load["length"])
        head_y = resistor.heads[0].center().y
        via_pad(canvas, "Metal1", "Via1", "Metal2", outer, head_y)
        out = vertical(canvas, outer, drain_bars[k].center().y, head_y, wire)
        canvas.pin("Metal2", out, drain_net)
    return canvas
