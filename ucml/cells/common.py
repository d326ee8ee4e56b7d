# Shared cell parts
from ..draw import Mos, mos_span, pad_size
from ..sizing import TAIL_UNIT


# Tail of a stage: the bias diode repeated, sources on the VSS rail
def tail(template, canvas, x0, units):
    fingers = TAIL_UNIT["fingers"] * units
    mos = Mos(canvas, x0, template.tail_y, fingers, TAIL_UNIT["finger_width"], TAIL_UNIT["length"])
    half = pad_size(canvas.rules) // 2
    for x in mos.sources():
        canvas.box("Metal1", x - half, template.rail - half, x + half, mos.stripe_bottom)
    return mos


def tail_span(rules, units):
    return mos_span(rules, TAIL_UNIT["fingers"] * units, TAIL_UNIT["length"])
