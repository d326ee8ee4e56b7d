# ucml_bias
from ..draw import Canvas, Mos, Rppd, mos_span, pad_size, via_pad
from ..sizing import SIZES
from ..template import Template, track_tap, vertical
from .common import tail, tail_span

SIZE = SIZES["ucml_bias"]


def draw(rules, layout=None, name="ucml_bias"):
    template = Template(rules)
    canvas = Canvas(rules, name, layout)
    r = rules.nm
    pad = pad_size(rules)
    half = pad // 2
    wire = template.track_width
    pitch = template.site_width
    units, replica = SIZE["diode_units"], SIZE["replica"]
    resistor, filter_cap = SIZE["gate_resistor"], SIZE["filter"]
    frame = template.ring_width + template.inner_side

    # Reference unit in the tail band, replica of a pair half above it, both at the left
    ref_left = template.edge
    ref_inside = ref_left + frame
    diode = tail(template, canvas, ref_inside, units)
    ref_right = ref_inside + tail_span(rules, units) + frame
    template.ring(canvas, ref_left, ref_right, template.tail_ring)
    template.bias_tap(canvas, template.tracks(diode.gate_bar.left + half, diode.gate_bar.right - half)[-1])

    # Replica gate at VDD, its source on the reference drain
    if replica["fingers"] != 1:
        raise ValueError(f"{name}: the replica is wired as one finger, not {replica['fingers']}")
    series = Mos(canvas, ref_inside, template.lower_y, replica["fingers"], replica["finger_width"], replica["length"])
    if series.top > template.lower_ring[1] - template.ring_width - template.inner_top_m1:
        raise ValueError(f"{name}: replica of {replica['finger_width']} nm does not fit the lower band")
    series_right = ref_inside + mos_span(rules, replica["fingers"], replica["length"]) + frame
    template.ring(canvas, ref_left, max(series_right, ref_right), template.lower_ring)
    source_x, drain_x = series.stripes[0], series.stripes[1]
    drain_bar = diode.bar(diode.drains(), diode.top_bar_y(), left=min(diode.drains()[0], source_x) - half)
    series.bar([source_x], series.bottom_bar_y())
    vertical(canvas, source_x, drain_bar.center().y, series.bottom_bar_y(), wire)
    gate_x = (series.gate_bar.left + series.gate_bar.right) // 2
    gate_y = (series.strap[0] + series.strap[1]) // 2
    via_pad(canvas, "Metal1", "Via1", "Metal2", gate_x, gate_y)
    vdd_y = template.height - template.rail // 2
    via_pad(canvas, "Metal1", "Via1", "Metal2", gate_x, vdd_y)
    vertical(canvas, gate_x, gate_y, vdd_y, wire)

    # IREF two tracks past the replica gate, up to the gate resistor in the load band
    iref_x = template.tracks(gate_x + 2 * pitch - half, gate_x + 3 * pitch)[0]
    series.bar([drain_x], series.top_bar_y(), right=iref_x + half)
    bottom = template.resistor_above(template.lower_ring[1])
    bar = Rppd(canvas, iref_x - resistor["width"] // 2, bottom, resistor["width"], resistor["length"])
    low = bar.heads[0].center().y
    via_pad(canvas, "Metal1", "Via1", "Metal2", iref_x, low)
    iref = vertical(canvas, iref_x, series.top_bar_y(), low, wire)
    canvas.pin("Metal2", iref, "IREF")

    # Filter capacitor right of the IREF column, one ring over the tail to upper bands
    cap_left = rules.snap_up(max(max(ref_right, series_right, iref_x + half + r("Mn_b")) + template.ring_gap,
                                 bar.outline[2] + r("pSD_c1") + r("EXTB_c")))
    cap_inside = cap_left + frame
    cap_bottom = template.tail_ring[0]
    cap_top = template.upper_ring[1]
    cap_y = template.rail + template.inner_bottom
    cap = Mos(canvas, cap_inside, cap_y, filter_cap["fingers"], filter_cap["finger_width"], filter_cap["length"])
    if cap.top > cap_top - template.ring_width - template.inner_top_m1:
        raise ValueError(f"{name}: filter fingers of {filter_cap['finger_width']} nm do not fit below the load band")
    cap_right = cap_inside + mos_span(rules, filter_cap["fingers"], filter_cap["length"]) + frame
    width = -(-(cap_right + template.edge) // pitch) * pitch
    cap_right = width - template.edge
    template.ring(canvas, cap_left, cap_right, (cap_bottom, cap_top))
    for x in cap.stripes:
        canvas.box("Metal1", x - half, template.rail - half, x + half, cap.stripe_bottom)

    # Resistor head over to a VBN column on the filter gate and down to the bias track
    vbn_x = template.tracks(cap.gate_bar.left + half, cap.gate_bar.right - half)[0]
    high = bar.heads[1].center().y
    via_pad(canvas, "Metal1", "Via1", "Metal2", iref_x, high)
    canvas.box("Metal2", iref_x - half, high - wire // 2, vbn_x + wire // 2, high + wire // 2)
    via_pad(canvas, "Metal1", "Via1", "Metal2", vbn_x, (cap.strap[0] + cap.strap[1]) // 2)
    vertical(canvas, vbn_x, template.bias_y, high, wire)
    track_tap(canvas, vbn_x, template.bias_y)
    if bar.heads[1].top + r("M1_e") > template.height - template.rail:
        raise ValueError(f"{name}: gate resistor of {resistor['length']} nm reaches the VDD rail")

    template.frame(canvas, width, cap_top)
    return canvas
