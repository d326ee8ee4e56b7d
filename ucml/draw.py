# Drawing primitives
import klayout.db as db

from .rules import snap_down


class Canvas:
    def __init__(self, rules, name, layout=None):
        self.rules = rules
        self.layout = layout or db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self._layers = {}

    def index(self, name):
        if name not in self._layers:
            layer, datatype = self.rules.layer(name)
            self._layers[name] = self.layout.layer(layer, datatype)
        return self._layers[name]

    def box(self, layer, x0, y0, x1, y1):
        box = db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        self.cell.shapes(self.index(layer)).insert(box)
        return box

    def label(self, layer, x, y, text):
        self.cell.shapes(self.index(layer)).insert(db.Text(text, db.Trans(x, y)))

    # Metal shape, pin shape and label of a port
    def pin(self, metal, box, net):
        self.box(metal, box.left, box.bottom, box.right, box.top)
        self.box(metal + ".pin", box.left, box.bottom, box.right, box.top)
        centre = box.center()
        self.label(metal + ".text", self.rules.snap_down(centre.x), self.rules.snap_down(centre.y), net)

    def region(self, layer):
        return db.Region(self.cell.begin_shapes_rec(self.index(layer))).merged()


def cuts_along(start, stop, size, space, grid):
    count = max(1, (stop - start + space) // (size + space))
    used = count * size + (count - 1) * space
    first = start + snap_down((stop - start - used) // 2, grid)
    return [first + k * (size + space) for k in range(count)]


# Contacts filling a box on Activ or GatPoly
def contacts(canvas, x0, y0, x1, y1):
    rules = canvas.rules
    size, space = rules.nm("Cnt_a"), rules.nm("Cnt_b")
    for x in cuts_along(x0, x1, size, space, rules.grid):
        for y in cuts_along(y0, y1, size, space, rules.grid):
            canvas.box("Cont", x, y, x + size, y + size)


def _via_rules(via):
    return ("V1_a", "V1_c1") if via == "Via1" else ("Vn_a", "Vn_c1")


def via_pad(canvas, lower, via, upper, x, y, grow=True):
    rules = canvas.rules
    size_rule, endcap_rule = _via_rules(via)
    half = rules.nm(size_rule) // 2
    canvas.box(via, x - half, y - half, x + half, y + half)
    pad = half + rules.nm(endcap_rule)
    for metal in (lower, upper):
        rise = pad_rise(rules, metal, via) if grow else pad
        canvas.box(metal, x - pad, y - rise, x + pad, y + rise)


# Half height of a via pad on a metal, stretched to the metal's least area
def pad_rise(rules, metal, via):
    size_rule, endcap_rule = _via_rules(via)
    pad = rules.nm(size_rule) // 2 + rules.nm(endcap_rule)
    least = rules.nm2("M1_d" if metal == "Metal1" else "Mn_d")
    return max(pad, rules.snap_up(-(-least // (4 * pad))))


def pad_size(rules):
    return max(rules.nm("V1_a") + 2 * rules.nm("V1_c1"), rules.nm("Vn_a") + 2 * rules.nm("Vn_c1"))


class Mos:
    """Straight gate fingers on one Activ, gate strap above, S/D stripes in Metal1."""

    def __init__(self, canvas, x0, y0, fingers, finger_width, length):
        rules = canvas.rules
        self.canvas = canvas
        cnt, enc_act, to_gate = rules.nm("Cnt_a"), rules.nm("Cnt_c"), rules.nm("Cnt_f")
        endcap, poly_enc = rules.nm("Gat_c"), rules.nm("Cnt_d")
        m1_endcap, m1_space = rules.nm("M1_c1"), rules.nm("M1_b")
        stripe = pad_size(rules)
        self.fingers, self.width, self.length = fingers, finger_width, length
        end_sd = enc_act + cnt + to_gate
        mid_sd = 2 * to_gate + cnt
        x1 = x0 + mos_span(rules, fingers, length)
        y1 = y0 + finger_width
        self.activ = canvas.box("Activ", x0, y0, x1, y1)

        # Source and drain stripes between the fingers
        self.gates = [(left, left + length) for left in
                      (x0 + end_sd + k * (length + mid_sd) for k in range(fingers))]
        self.stripes = [x0 + enc_act + cnt // 2] + [right + to_gate + cnt // 2 for _, right in self.gates]
        for centre in self.stripes:
            contacts(canvas, centre - cnt // 2, y0 + enc_act, centre + cnt // 2, y1 - enc_act)
        self.stripe_bottom = y0 + enc_act - m1_endcap
        self.stripe_top = y1 - enc_act + m1_endcap
        for centre in self.stripes:
            canvas.box("Metal1", centre - stripe // 2, self.stripe_bottom, centre + stripe // 2, self.stripe_top)

        # Gate strap with its contacts
        strap_height = cnt + 2 * poly_enc
        bar = max(stripe, cnt + 2 * m1_endcap)
        lift = max(rules.nm("Gat_d"), rules.nm("Cnt_e") - poly_enc,
                   m1_space - (self.stripe_top - y1) - (strap_height - bar) // 2)
        lift = rules.snap_up(lift)
        strap_bottom = y1 + lift
        self.strap = (strap_bottom, strap_bottom + strap_height)
        for left, right in self.gates:
            canvas.box("GatPoly", left, y0 - endcap, right, strap_bottom)
        strap_left, strap_right = self.gates[0][0], self.gates[-1][1]
        if strap_right - strap_left < cnt + 2 * poly_enc:
            strap_right = strap_left + cnt + 2 * poly_enc
        canvas.box("GatPoly", strap_left, strap_bottom, strap_right, self.strap[1])
        contacts(canvas, strap_left + poly_enc, strap_bottom + poly_enc, strap_right - poly_enc, self.strap[1] - poly_enc)
        margin = (strap_height - bar) // 2
        self.gate_bar = canvas.box("Metal1", strap_left + poly_enc - m1_endcap, strap_bottom + margin,
                                   strap_right - poly_enc + m1_endcap, self.strap[1] - margin)
        self.top = max(self.strap[1], self.gate_bar.top)
        self.bottom = y0 - endcap
        self.left, self.right = x0, x1

    def sources(self):
        return self.stripes[0::2]

    # Via row at the foot of the stripes
    def bottom_bar_y(self):
        return self.stripe_bottom + pad_size(self.canvas.rules) // 2

    # Via row at the head of the stripes, clear of a Metal2 via pad on the gate strap
    def top_bar_y(self):
        rules = self.canvas.rules
        half = pad_size(rules) // 2
        rise = max(pad_rise(rules, "Metal2", "Via1"), pad_rise(rules, "Metal2", "Via2"))
        strap_pad = (self.strap[0] + self.strap[1]) // 2 - rise
        return rules.snap_down(min(self.stripe_top - half, strap_pad - rules.nm("Mn_b") - half))

    def drains(self):
        return self.stripes[1::2]

    # Metal2 bar over the chosen stripes, joined by Via1
    def bar(self, stripes, y, left=None, right=None):
        canvas, rules = self.canvas, self.canvas.rules
        half = pad_size(rules) // 2
        for x in stripes:
            via_pad(canvas, "Metal1", "Via1", "Metal2", x, y, grow=False)
        left = min(stripes) - half if left is None else left
        right = max(stripes) + half if right is None else right
        return canvas.box("Metal2", left, y - half, right, y + half)


def mos_span(rules, fingers, length):
    end_sd = rules.nm("Cnt_c") + rules.nm("Cnt_a") + rules.nm("Cnt_f")
    mid_sd = 2 * rules.nm("Cnt_f") + rules.nm("Cnt_a")
    return 2 * end_sd + fingers * length + (fingers - 1) * mid_sd


class Rppd:
    """Straight rppd bar, vertical, body from y0 to y0 + length."""

    def __init__(self, canvas, x0, y0, width, length):
        rules = canvas.rules
        cnt, poly_enc, m1_endcap = rules.nm("Cnt_a"), rules.nm("Cnt_d"), rules.nm("M1_c1")
        to_salblock = rules.nm("Rppd_c")
        head, implant = rppd_ends(rules)
        x1, y1 = x0 + width, y0 + length
        canvas.box("GatPoly", x0, y0 - head, x1, y1 + head)
        canvas.box("pSD", x0 - implant, y0 - head - implant, x1 + implant, y1 + head + implant)
        canvas.box("EXTBlock", x0 - implant, y0 - head - implant, x1 + implant, y1 + head + implant)
        salblock = rules.nm("Sal_c")
        canvas.box("SalBlock", x0 - salblock, y0, x1 + salblock, y1)
        canvas.box("PolyRes", x0, y0, x1, y1)
        self.heads = []
        for bottom in (y0 - to_salblock - cnt, y1 + to_salblock):
            contacts(canvas, x0 + poly_enc, bottom, x1 - poly_enc, bottom + cnt)
            self.heads.append(canvas.box("Metal1", x0 + poly_enc - m1_endcap, bottom - m1_endcap,
                                         x1 - poly_enc + m1_endcap, bottom + cnt + m1_endcap))
        self.outline = (x0 - implant, y0 - head - implant, x1 + implant, y1 + head + implant)


# Poly head beyond the body, and implant beyond the poly
def rppd_ends(rules):
    head = rules.nm("Rppd_c") + rules.nm("Cnt_a") + rules.nm("Cnt_d")
    return head, max(rules.nm("Rppd_b"), rules.nm("Rppd_d"))


# Closed ptap1 ring: Activ, pSD, contacts and Metal1 all round
def ring(canvas, x0, y0, x1, y1):
    rules = canvas.rules

    # Keep the ring's room when it is left out, so that nothing else moves
    if not rules.hardening["ring"]:
        return db.Box(x0, y0, x1, y1)

    width = rules.ring_width
    enclosure = rules.nm("pSD_c1")
    outer = db.Region(db.Box(x0, y0, x1, y1))
    inner = db.Region(db.Box(x0 + width, y0 + width, x1 - width, y1 - width))
    band = outer - inner
    for layer in ("Activ", "Metal1"):
        canvas.cell.shapes(canvas.index(layer)).insert(band)
    implant = outer.sized(enclosure) - inner.sized(-enclosure)
    canvas.cell.shapes(canvas.index("pSD")).insert(implant)

    # Contact rows along the middle of each side
    cnt = rules.nm("Cnt_a")
    offset = rules.snap_down((width - cnt) // 2)
    space = rules.nm("Cnt_b1")
    for y in (y0 + offset, y1 - offset - cnt):
        for x in cuts_along(x0 + offset, x1 - offset, cnt, space, rules.grid):
            canvas.box("Cont", x, y, x + cnt, y + cnt)
    for x in (x0 + offset, x1 - offset - cnt):
        for y in cuts_along(y0 + width + space, y1 - width - space, cnt, space, rules.grid):
            canvas.box("Cont", x, y, x + cnt, y + cnt)
    return db.Box(x0, y0, x1, y1)
