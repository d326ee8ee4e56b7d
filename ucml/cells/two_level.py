# Two-level stages
from ..draw import Canvas, Mos, Rppd, mos_span, pad_rise, pad_size, via_pad
from ..sizing import PAIRS, largest
from ..template import Template, vertical
from .common import tail, tail_span


# Fingers and finger width of each half, the right one from its own entry when the size has one
def half_sizes(size):
    left = (size["fingers"], size["finger_width"])
    right = size.get("right")
    if right is None:
        return [left, left]
    if set(right) != {"fingers", "finger_width"}:
        raise ValueError(f"right half {right} must give exactly fingers and finger_width; the length is the pair's")
    return [left, (right["fingers"], right["finger_width"])]


def half_spans(rules, size):
    return [mos_span(rules, fingers, size["length"]) for fingers, _ in half_sizes(size)]


# Outer width of the ring round a pair
def pair_ring(template, size):
    spans = half_spans(template.rules, size)
    return sum(spans) + template.pair_gap(size["length"]) + 2 * (template.inner_side + template.ring_width)


# Cell width and ring extents shared by every band
def plan(template, size, parts):
    frame = template.inner_side + template.ring_width
    lower, left, right = (size[part] for part in parts)
    upper = pair_ring(template, left) + template.ring_gap + pair_ring(template, right)
    rings = max(tail_span(template.rules, size["tail_units"]) + 2 * frame, pair_ring(template, lower), upper)
    width = -(-(rings + 2 * template.edge) // template.site_width) * template.site_width
    ring_left = template.rules.snap_down((width - rings) // 2)
    return width, ring_left, ring_left + rings


class Pair:
    """Two halves centred in a ring, sources joined on Metal2, a drain bar on each half."""

    def __init__(self, template, canvas, left, right, y, size, label):
        rules = template.rules
        frame = template.inner_side + template.ring_width
        spans = half_spans(rules, size)
        gap = template.pair_gap(size["length"])
        x = rules.snap_down(left + frame + (right - left - 2 * frame - sum(spans) - gap) // 2)
        self.halves = []
        for (fingers, finger_width), span in zip(half_sizes(size), spans):
            self.halves.append(Mos(canvas, x, y, fingers, finger_width, size["length"]))
            x += span + gap

        # Swap the stripes of an odd left half, whose last stripe would be a drain next to the gap
        roles = [(half.sources(), half.drains()) for half in self.halves]
        if self.halves[0].fingers % 2:
            roles[0] = roles[0][::-1]
        self.source_bar = self.halves[0].bar(roles[0][0] + roles[1][0], self.halves[0].bottom_bar_y())
        self.drain_bars = [half.bar(drains, half.top_bar_y()) for half, (_, drains) in zip(self.halves, roles)]
        self.template = template
        self.size, self.label = size, label

    # Track of each half's gate via, next to the pair's centre
    def gate_track(self, k):
        half = self.halves[k]
        pad = pad_size(self.template.rules)
        choices = self.template.tracks(half.gate_bar.left + pad // 2, half.gate_bar.right - pad // 2)
        if not choices:
            raise ValueError(f"{self.label} half {k} ({_half_text(self.size, k)}) has no track for its gate via")
        return choices[-1] if k == 0 else choices[0]

    def gate_y(self, k):
        strap = self.halves[k].strap
        return (strap[0] + strap[1]) // 2

    # Track of each half's drain column, on the pair's outer side
    def drain_track(self, k):
        bar = self.drain_bars[k]
        pad = pad_size(self.template.rules)
        choices = self.template.tracks(bar.left + pad // 2, bar.right - pad // 2)
        if not choices:
            raise ValueError(f"{self.label} half {k} ({_half_text(self.size, k)}) has no track for its drain column")
        return choices[0] if k == 0 else choices[-1]


def draw(rules, layout, name, size, parts, lower_pins, upper_pins, outputs):
    template = Template(rules)
    canvas = Canvas(rules, name, layout)
    r = rules.nm
    pad = pad_size(rules)
    half_pad = pad // 2
    wire = template.track_width
    out, out_n = outputs
    width, ring_left, ring_right = plan(template, size, parts)
    lower_size, left_size, right_size = (size[part] for part in parts)

    # Tail in its band, centred
    units = size["tail_units"]
    tail_mos = tail(template, canvas, rules.snap_down((width - tail_span(rules, units)) // 2), units)
    tail_bar = tail_mos.bar(tail_mos.drains(), tail_mos.top_bar_y())
    for x in (tail_mos.gate_bar.left + half_pad, tail_mos.gate_bar.right - half_pad):
        template.bias_tap(canvas, x)
    template.ring(canvas, ring_left, ring_right, template.tail_ring)

    # Lower pair, centred, and the two upper pairs at the ring ends
    lower = Pair(template, canvas, ring_left, ring_right, template.lower_y, lower_size, f"{name}: {parts[0]}")
    template.ring(canvas, ring_left, ring_right, template.lower_ring)
    left_ring = ring_left + pair_ring(template, left_size)
    right_ring = ring_right - pair_ring(template, right_size)
    upper = [Pair(template, canvas, ring_left, left_ring, template.upper_y, left_size, f"{name}: {parts[1]}"),
             Pair(template, canvas, right_ring, ring_right, template.upper_y, right_size, f"{name}: {parts[2]}")]
    template.ring(canvas, ring_left, left_ring, template.upper_ring)
    template.ring(canvas, right_ring, ring_right, template.upper_ring)

    # Keep every half inside its band
    for pair, part, band in ((lower, parts[0], template.lower_ring), (upper[0], parts[1], template.upper_ring),
                             (upper[1], parts[2], template.upper_ring)):
        _check_band(template, pair, band, name, part, size[part])

    # Tail drain up to the lower common source
    bar = lower.source_bar
    tracks = template.tracks(bar.left + pad, bar.right - pad)
    middle = min(tracks, key=lambda x: abs(x - width // 2))
    vertical(canvas, middle, tail_bar.center().y, bar.center().y, wire)

    # Lower drains up to the upper common sources, away from the gate vias
    for k in range(2):
        drain_bar, source_bar = lower.drain_bars[k], upper[k].source_bar
        shared = template.tracks(max(drain_bar.left, source_bar.left) + half_pad,
                                 min(drain_bar.right, source_bar.right) - half_pad)
        gate = lower.gate_track(k)
        shared = [x for x in shared if abs(x - gate) > template.site_width]
        if shared:
            x = max(shared, key=lambda x: abs(x - gate))
        else:
            x = _drain_jog(template, canvas, lower, k, source_bar, name, parts, size)
        vertical(canvas, x, drain_bar.center().y, source_bar.center().y, wire)

    # Gate pins of the lower pair
    for k in range(2):
        _gate_pin(template, canvas, lower, k, lower_pins[k])

    # Output joining the inner drains of the upper pairs, its load above the ring gap
    inner_bars = [upper[0].drain_bars[1], upper[1].drain_bars[0]]
    gap_tracks = template.tracks(inner_bars[0].right - half_pad, inner_bars[1].left + half_pad)
    if not gap_tracks:
        raise ValueError(f"{name}: no track between the inner drains of the upper pairs")
    out_x = min(gap_tracks, key=lambda x: abs(2 * x - left_ring - right_ring))
    for drain_bar in inner_bars:
        y = drain_bar.center().y
        canvas.box("Metal2", min(drain_bar.right, out_x - half_pad), y - half_pad,
                   max(drain_bar.left, out_x + half_pad), y + half_pad)
    out_head = _load(template, canvas, out_x, size["load"])
    out_wire = vertical(canvas, out_x, min(b.center().y for b in inner_bars), out_head, wire)
    canvas.pin("Metal2", out_wire, out)

    # Complement from the outer drains, its load over the left one, joined above the loads
    outer = [upper[0].drain_track(0), upper[1].drain_track(1)]
    out_n_head = _load(template, canvas, outer[0], size["load"])
    joint_y = rules.snap_up(out_n_head + pad_rise(rules, "Metal2", "Via1") + r("Mn_b") + wire // 2)
    out_n_wire = vertical(canvas, outer[0], upper[0].drain_bars[0].center().y, out_n_head, wire)
    canvas.pin("Metal2", out_n_wire, out_n)
    vertical(canvas, outer[0], out_n_head, joint_y + wire // 2, wire)
    vertical(canvas, outer[1], upper[1].drain_bars[1].center().y, joint_y + wire // 2, wire)
    canvas.box("Metal2", outer[0] - wire // 2, joint_y - wire // 2, outer[1] + wire // 2, joint_y + wire // 2)

    # Upper gates: pins, or the outputs fed back
    pairs = [(upper[0], 0), (upper[0], 1), (upper[1], 0), (upper[1], 1)]
    for (pair, k), net in zip(pairs, upper_pins):
        x, y = pair.gate_track(k), pair.gate_y(k)
        if net == out_n:
            via_pad(canvas, "Metal1", "Via1", "Metal2", x, y)
            vertical(canvas, x, y, joint_y + wire // 2, wire)
        elif net == out:
            _jumper(template, canvas, x, y, out_x, out_head, name)
        else:
            _gate_pin(template, canvas, pair, k, net)

    template.frame(canvas, width, template.upper_ring[1])
    return canvas


# Size of a half as text, for messages
def _half_text(size, k):
    fingers, finger_width = half_sizes(size)[k]
    return f"{fingers} x {finger_width} nm"


# Drain bar of a lower half stretched along its row to a track under the upper common source
def _drain_jog(template, canvas, lower, k, source_bar, name, parts, size):
    # Take only tracks outside the gate via, because the drain row holds no other Metal2 there
    half_pad = pad_size(template.rules) // 2
    drain_bar, gate = lower.drain_bars[k], lower.gate_track(k)
    outward = -1 if k == 0 else 1
    tracks = [x for x in template.tracks(source_bar.left + half_pad, source_bar.right - half_pad)
              if (x - gate) * outward > template.site_width]
    if not tracks:
        lower_part, upper_part = parts[0], parts[1 + k]
        raise ValueError(
            f"{name}: lower drain {k} has no free track up to its upper pair. The common source of the "
            f"{upper_part} pair ({_half_text(size[upper_part], 0)} and {_half_text(size[upper_part], 1)}) runs "
            f"from {source_bar.left} to {source_bar.right} nm and holds no track more than one site outward of "
            f"the gate via at {gate} nm of {lower_part} half {k} ({_half_text(size[lower_part], k)})")
    x = min(tracks, key=lambda x: max(drain_bar.left - x, x - drain_bar.right, 0))
    canvas.box("Metal2", min(drain_bar.left, x - half_pad), drain_bar.bottom,
               max(drain_bar.right, x + half_pad), drain_bar.top)
    return x


# Every half below the top of its ring, less the ring and its inner clearance
def _check_band(template, pair, band, name, part, size):
    limit = band[1] - template.ring_width - template.inner_top_m1
    for k, half in enumerate(pair.halves):
        if half.top > limit:
            raise ValueError(
                f"{name}: the {part} half {k} ({_half_text(size, k)}, L = {size['length']} nm) reaches "
                f"{half.top - limit} nm above its band, which holds pair fingers up to "
                f"{largest(PAIRS, 'finger_width')} nm wide and {largest(PAIRS, 'length')} nm long")


# Gate via and a Metal2 stub as the pin
def _gate_pin(template, canvas, pair, k, net):
    pad = pad_size(template.rules)
    x, y = pair.gate_track(k), pair.gate_y(k)
    via_pad(canvas, "Metal1", "Via1", "Metal2", x, y)
    stub = vertical(canvas, x, y - pad // 2, y - pad // 2 + template.stub_length, template.track_width)
    canvas.pin("Metal2", stub, net)


# Load resistor above a track, returns the height of its lower head
def _load(template, canvas, x, load):
    resistor = Rppd(canvas, x - load["width"] // 2, template.load_y, load["width"], load["length"])
    head_y = resistor.heads[0].center().y
    via_pad(canvas, "Metal1", "Via1", "Metal2", x, head_y)
    return head_y


# Gate fed from the output through a Metal1 jumper above the upper rings
def _jumper(template, canvas, gate_x, gate_y, out_x, out_head, name):
    rules = template.rules
    half = pad_size(rules) // 2
    cut = rules.nm("V1_a") // 2
    rise, reach = cut + rules.nm("V1_c"), cut + rules.nm("V1_c1")
    y = rules.snap_up(template.upper_ring[1] + rules.nm("M1_e") + rise)
    head_bottom = template.load_y - rules.nm("Rppd_c") - rules.nm("Cnt_a") - rules.nm("M1_c1")
    if y + rise + rules.nm("M1_e") > head_bottom:
        raise ValueError(f"{name}: no room for the feedback jumper below the loads")
    canvas.box("Metal1", min(gate_x, out_x) - reach, y - rise, max(gate_x, out_x) + reach, y + rise)
    for x in (gate_x, out_x):
        canvas.box("Via1", x - cut, y - cut, x + cut, y + cut)

    # Metal2 from the gate, and a solid column up to the output's head pad to avoid a notch
    via_pad(canvas, "Metal1", "Via1", "Metal2", gate_x, gate_y)
    vertical(canvas, gate_x, gate_y, y, template.track_width)
    canvas.box("Metal2", gate_x - half, y - half, gate_x + half, y + half)
    canvas.box("Metal2", out_x - half, y - half, out_x + half, out_head)
