# Cell template
import klayout.db as db

from .draw import Canvas, Mos, mos_span, ring, via_pad
from .rules import snap_up

SITE_WIDTH = 480
ROW_PITCH = 420
TRACK_OFFSET = 240

# Slice that sets the rail width: current, rail length and allowed VSS drop
SLICE_CURRENT_A = 2.65e-3
SLICE_LENGTH_UM = 120.0
SLICE_DROP_V = 5e-3

# Devices of the bands, in nm
TAIL_UNIT = {"fingers": 2, "finger_width": 2000, "length": 500}
PAIR_FINGER_WIDTH = 2500
PAIR_LENGTH = 130
LOAD = {"width": 800, "length": 6800}


def rail_width(rules):
    sheet = rules.sheet_resistance("Metal1")
    width_um = SLICE_CURRENT_A * sheet * SLICE_LENGTH_UM / (2 * SLICE_DROP_V)
    return snap_up(int(round(width_um * 1000)), 10)


class Template:
    def __init__(self, rules):
        self.rules = rules
        r = rules.nm
        self.rail = rail_width(rules)
        self.ring_width = rules.ring_width
        self.edge = snap_up(r("pSD_b") // 2 + 1) + r("pSD_c1")
        self.ring_gap = 2 * r("pSD_c1") + r("pSD_b")
        self.inner_side = snap_up(max(r("pSD_c1") + r("pSD_d"), r("M1_e") + 5))
        self.inner_bottom = r("pSD_c1") + r("pSD_j")
        self.inner_top_m1 = r("M1_e")
        self.track_width = r("Mn_a")

        # Tail band, its gate strap centred on the bias track
        probe = _probe_mos(rules, TAIL_UNIT["finger_width"], TAIL_UNIT["length"])
        tail_y = self.rail + self.inner_bottom
        strap_centre = tail_y + probe["strap_centre"]
        self.bias_y = snap_up(strap_centre, ROW_PITCH)
        self.bias_track = self.bias_y // ROW_PITCH
        self.tail_y = tail_y + self.bias_y - strap_centre
        self.tail_ring = (self.rail - self.ring_width,
                          self.tail_y + probe["top"] + self.inner_top_m1 + self.ring_width)

        # Lower and upper pair bands
        pair = _probe_mos(rules, PAIR_FINGER_WIDTH, PAIR_LENGTH)
        bottom = self.tail_ring[1] + self.ring_gap
        self.lower_ring = (bottom, bottom + 2 * self.ring_width + self.inner_bottom + pair["top"] + self.inner_top_m1)
        self.lower_y = bottom + self.ring_width + self.inner_bottom
        bottom = self.lower_ring[1] + self.ring_gap
        self.upper_ring = (bottom, bottom + 2 * self.ring_width + self.inner_bottom + pair["top"] + self.inner_top_m1)
        self.upper_y = bottom + self.ring_width + self.inner_bottom

        # Load band under the VDD rail
        head = r("Rppd_c") + r("Cnt_a") + r("Cnt_d")
        implant = max(r("Rppd_b"), r("Rppd_d"))
        head_m1 = r("Rppd_c") - r("M1_c1")
        lowest = self.upper_ring[1] + r("pSD_c1") + r("EXTB_c") + implant + head
        height = max(lowest + self.rail + r("M1_e") - head_m1,
                     lowest + LOAD["length"] + head + implant + self.edge - r("pSD_c1"))
        self.height = snap_up(height, ROW_PITCH)
        self.load_y = min(self.height - self.rail - r("M1_e") + head_m1,
                          self.height - LOAD["length"] - head - implant - self.edge + r("pSD_c1"))

    def tracks(self, left, right):
        first = (left - TRACK_OFFSET + SITE_WIDTH - 1) // SITE_WIDTH
        x = TRACK_OFFSET + first * SITE_WIDTH
        found = []
        while x <= right:
            found.append(x)
            x += SITE_WIDTH
        return found

    def pair_gap(self):
        rules = self.rules
        edge = (mos_span(rules, 2, PAIR_LENGTH) - rules.nm("Cnt_a") - 2 * rules.nm("Cnt_f")) // 2
        return snap_up(max(rules.nm("Act_b"), rules.drain_spacing - 2 * edge))

    def ring_span(self, inner_width):
        return inner_width + 2 * (self.inner_side + self.ring_width + self.edge)

    def cell_width(self, inner_width):
        return snap_up(self.ring_span(inner_width), SITE_WIDTH)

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


def _probe_mos(rules, finger_width, length):
    canvas = Canvas(rules, "probe")
    mos = Mos(canvas, 0, 0, 2, finger_width, length)
    return {"top": mos.top, "strap_centre": (mos.strap[0] + mos.strap[1]) // 2}


def vertical(canvas, x, y0, y1, width):
    half = width // 2
    return canvas.box("Metal2", x - half, min(y0, y1), x + half, max(y0, y1))
