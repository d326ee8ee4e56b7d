# ucml_tap
from ..draw import Canvas, contacts
from ..rules import snap_up
from ..template import Template


def draw(rules, layout=None, name="ucml_tap"):
    template = Template(rules)
    canvas = Canvas(rules, name, layout)
    r = rules.nm
    tie = template.ring_width

    # Take the least whole sites that keep the edge clearance on both sides
    width = snap_up(tie + 2 * template.edge, template.site_width)
    left = rules.snap_down((width - tie) // 2)
    right = left + tie

    # Draw the tie over the tail, lower and upper bands, as high as the rings
    bottom, top = template.tail_ring[0], template.upper_ring[1]
    if top + r("M1_b") > template.height - template.rail:
        raise ValueError(f"{name}: tie up to {top} nm leaves no Metal1 space below the VDD rail")
    canvas.box("Activ", left, bottom, right, top)
    enclosure = r("pSD_c1")
    canvas.box("pSD", left - enclosure, bottom - enclosure, right + enclosure, top + enclosure)
    inset = r("Cnt_c")
    contacts(canvas, left + inset, bottom + inset, right - inset, top - inset)

    # Run its Metal1 down into the VSS rail
    canvas.box("Metal1", left, 0, right, top)

    template.frame(canvas, width, None)
    return canvas
