# Cell template
import klayout.db as db

from .draw import Canvas, Mos, mos_span, pad_size, ring, rppd_ends, via_pad
from .rules import nm, snap_up
from .sizing import PAIRS, TAIL_UNIT, largest

# Slice that sets the rail width: current, rail length and allowed VSS drop
SLICE_CURRENT_A = 4.0e-3
SLICE_LENGTH_UM = 120.0
SLICE_DROP_V = 5e-3


# Rails fed at both ends of a slice: a current spread evenly along them drops I x R / 8 at the middle
def rail_width(rules):
    sheet = rules.sheet_resistance("Metal1")
    width_um = SLICE_CURRENT_A * sheet * SLICE_LENGTH_UM / (8 * SLICE_DROP_V)
    return rules.snap_up(nm(width_um))


class Template:
    def __init__(self, rules):
        self.rules = rules
        r = rules.nm
        pad = pad_size(rules)

        # Site and track grid from the kit's routing pitches
        self.site_width = rules.pitch("Metal2")
        self.row_pitch = rules.pitch("Metal3")
        self.track_offset = self.site_width // 2
        self.track_width = r("Mn_a")
        self.stub_length = self.row_pitch + pad

        # Rings and their clearances
        self.rail = rail_width(rules)
        self.ring_width = rules.ring_width
        self.edge = rules.snap_up(-(-r("pSD_b") // 2)) + r("pSD_c1")
        self.ring_gap = 2 * r("pSD_c1") + r("pSD_b")
        stripe_overhang = max(0, pad // 2 - r("Cnt_c") - r("Cnt_a") // 2)
        self.inner_side = rules.snap_up(max(r("pSD_c1") + r("pSD_d"), r("M1_e") + stripe_overhang))
        self.inner_bottom = r("pSD_c1") + r("pSD_j")
        self.inner_top_m1 = r("M1_e")

        # Tail band, its gate strap centred on the bias track
        probe = _probe_mos(rules, TAIL_UNIT["finger_width"], TAIL_UNIT["length"])
        tail_y = self.rail + self.inner_bottom
        strap_centre = tail_y + probe["strap_centre"]
        self.bias_y = snap_up(strap_centre, self.row_pitch)
        self.bias_track = self.bias_y // self.row_pitch
        self.tail_y = tail_y + self.bias_y - strap_centre
        self.tail_ring = (self.rail - self.ring_width,
                          self.tail_y + probe["top"] + self.inner_top_m1 + self.ring_width)

        # Lower and upper pair bands, as high as the widest pair finger
        pair = _probe_mos(rules, largest(PAIRS, "finger_width"), largest(PAIRS, "length"))
        bottom = self.tail_ring[1] + self.ring_gap
        self.lower_ring = (bottom, bottom + 2 * self.ring_width + self.inner_bottom + pair["top"] + self.inner_top_m1)
        self.lower_y = bottom + self.ring_width + self.inner_bottom
        bottom = self.lower_ring[1] + self.ring_gap
        self.upper_ring = (bottom, bottom + 2 * self.ring_width + self.inner_bottom + pair["top"] + self.inner_top_m1)
        self.upper_y = bottom + self.ring_width + self.inner_bottom

        # Load band under the VDD rail, as long as the longest load
        head, implant = rppd_ends(rules)
        load_length = largest("load", "length")
        head_m1 = r("Rppd_c") - r("M1_c1")
        lowest = self.resistor_above(self.upper_ring[1])
        height = max(lowest + self.rail + r("M1_e") - head_m1,
                     lowest + load_length + head + implant + self.edge - r("pSD_c1"))
        self.height = snap_up(height, self.row_pitch)
        self.load_y = min(self.height - self.rail - r("M1_e") + head_m1,
                          self.height - load_length - head - implant - self.edge + r("pSD_c1"))

    # Lowest body bottom of an rppd bar above a ring whose top edge is at ring_top
    def resistor_above(self, ring_top):
        r = self.rules.nm
        head, implant = rppd_ends(self.rules)
        return ring_top + r("pSD_c1") + r("EXTB_c") + implant + head

    def tracks(self, left, right):
        pitch = self.site_width
        first = -(-(left - self.track_offset) // pitch)
        x = self.track_offset + first * pitch
        found = []
        while x <= right:
            found.append(x)
            x += pitch
        return found

    # Gap between the two halves of a pair that keeps their drains apart
    def pair_gap(self, length):
        rules = self.rules
        edge = (mos_span(rules, 2, length) - rules.nm("Cnt_a") - 2 * rules.nm("Cnt_f")) // 2
        return rules.snap_up(max(rules.nm("Act_b"), rules.drain_spacing - 2 * edge))

    def ring_span(self, inner_width):
        return inner_width + 2 * (self.inner_side + self.ring_width + self.edge)

    def cell_width(self, inner_width):
        return snap_up(self.ring_span(inner_width), self.site_width)

    # Rails, bias track, outline
    def frame(self, canvas, width, rings_top):
        c = canvas
        c.box("prBoundary", 0, 0, width, self.height)
        c.pin("Metal1", db.Box(0, 0, width, self.rail), "VSS")
        c.pin("Metal1", db.Box(0, self.height - self.rail, width, self.height), "VDD")
        half = self.track_width // 2
        c.pin("Metal3", db.Box(0, self.bias_y - half, width, self.bias_y + half), "VBN")

        # VSS straps joining the rings to the rail
        if rings_top:
            for x in (self.edge, width - self.edge - self.ring_width):
                c.box("Metal1", x, 0, x + self.ring_width, rings_top)

    def ring(self, canvas, left, right, band):
        bottom, top = band
        return ring(canvas, left, bottom, right, top)

    def bias_tap(self, canvas, x):
        via_pad(canvas, "Metal1", "Via1", "Metal2", x, self.bias_y)
        via_pad(canvas, "Metal2", "Via2", "Metal3", x, self.bias_y)


# Metal2 column onto the bias track, with no Metal1 below
def track_tap(canvas, x, y):
    via_pad(canvas, "Metal2", "Via2", "Metal3", x, y)


def _probe_mos(rules, finger_width, length):
    canvas = Canvas(rules, "probe")
    mos = Mos(canvas, 0, 0, 2, finger_width, length)
    return {"top": mos.top, "strap_centre": (mos.strap[0] + mos.strap[1]) // 2}


def vertical(canvas, x, y0, y1, width):
    half = width // 2
    return canvas.box("Metal2", x - half, min(y0, y1), x + half, max(y0, y1))
