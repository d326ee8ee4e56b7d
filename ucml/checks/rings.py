# Ring continuity check
import argparse
import sys

import klayout.db as db

from . import Item, command, load

NAME = "rings"


def check(gds_path, rules):
    layout, top = load(gds_path)
    layers = {name: _region(layout, top, rules, name) for name in ("Activ", "pSD", "GatPoly", "Cont", "Metal1")}
    activ, implant = layers["Activ"], layers["pSD"]
    tap = (activ & implant).merged()
    devices = (activ - implant).merged().interacting(layers["GatPoly"])

    # A cell with no device has nothing to ring
    if devices.is_empty():
        return []

    # One item for every Activ loop that carries the implant round a device; a tap round none is a tie
    items = []
    for polygon in activ.interacting(tap).each():
        if devices.inside(db.Region(polygon.bbox())).is_empty():
            continue
        items.append(_judge(top.name, polygon, layers, rules))

    # Every nmos device inside the hole of a closed tap loop
    holes = db.Region()
    for polygon in tap.each():
        for index in range(polygon.holes()):
            holes.insert(db.Polygon(list(polygon.each_point_hole(index))))
    for device in devices.each():
        if db.Region(device).inside(holes).is_empty():
            x, y = _um(device.bbox().center().x), _um(device.bbox().center().y)
            items.append(Item(NAME, top.name, f"device {x:.3f},{y:.3f}", False,
                              f"device at ({x:.3f}, {y:.3f}) um has no ring"))
    return items


def _region(layout, top, rules, name):
    index = layout.layer(db.LayerInfo(*rules.layer(name)))
    return db.Region(top.begin_shapes_rec(index)).merged()


def _um(value_nm):
    return value_nm / 1000


# Judge one Activ polygon that overlaps pSD as a ring
def _judge(cell, polygon, layers, rules):
    outline = polygon.bbox()
    x, y = _um(outline.left), _um(outline.bottom)
    name = f"ring {x:.3f},{y:.3f}"
    where = f"ring at ({x:.3f}, {y:.3f}) um"

    def fail(text, value=None):
        return Item(NAME, cell, name, False, f"{where} {text}", value)

    # Closed in Activ, then in Activ and pSD together
    if polygon.holes() == 0:
        return fail("is open in Activ")
    if polygon.holes() > 1:
        return fail(f"has {polygon.holes()} holes in Activ, not one loop")
    tap = (db.Region(polygon) & layers["pSD"]).merged()
    shapes = list(tap.each())
    if len(shapes) != 1 or shapes[0].holes() == 0:
        return fail("is open in pSD")
    if shapes[0].holes() > 1:
        return fail(f"has {shapes[0].holes()} holes in Activ and pSD, not one loop")
    loop = shapes[0]
    outer = db.Polygon(list(loop.each_point_hull()))
    inner = db.Polygon(list(loop.each_point_hole(0)))
    if not (outer.is_box() and inner.is_box()):
        return fail("is not a rectangle, which this check does not judge")
    outer, inner = outer.bbox(), inner.bbox()

    # Width of each side
    problems = []
    sides = {"left": inner.left - outer.left, "right": outer.right - inner.right,
             "bottom": inner.bottom - outer.bottom, "top": outer.top - inner.top}
    side, width = min(sides.items(), key=lambda entry: entry[1])
    if width < rules.ring_width:
        problems.append(f"is {_um(width):.3f} um wide on its {side} side, under {_um(rules.ring_width):.3f} um")

    # Metal1 loop over the ring, round the whole of its hole
    band = db.Region(loop)
    metal = (layers["Metal1"] & band).merged()
    holes = db.Region([db.Polygon(list(shape.each_point_hole(index)))
                       for shape in metal.each() for index in range(shape.holes())])
    if db.Region(inner).inside(holes).is_empty():
        problems.append("has its Metal1 open")

    # Contacts under both the tap and Metal1
    cuts = layers["Cont"].inside(band & metal)
    gap = largest_gap(outer, inner, [shape.bbox() for shape in cuts.each()])
    limit = rules.ring_contact_gap
    if cuts.is_empty():
        problems.append("has no contact under its Metal1")
    elif gap > limit:
        problems.append(f"has a contact gap of {_um(gap):.3f} um, over {_um(limit):.3f} um")

    if problems:
        return fail(", ".join(problems), _um(gap))
    return Item(NAME, cell, name, True,
                f"{where} closed, {_um(width):.3f} um wide, largest contact gap {_um(gap):.3f} um", _um(gap))


def largest_gap(outer, inner, cuts):
    """Longest stretch of a rectangular ring's centre line that no contact covers, in nm."""
    left, right = (outer.left + inner.left) / 2, (outer.right + inner.right) / 2
    bottom, top = (outer.bottom + inner.bottom) / 2, (outer.top + inner.top) / 2
    across, high = right - left, top - bottom
    perimeter = 2 * (across + high)

    # Sides mitred at the corners, each with its axis and where its centre line starts on the loop
    corners = [(outer.left, outer.bottom, inner.left, inner.bottom), (outer.right, outer.bottom, inner.right, inner.bottom),
               (outer.right, outer.top, inner.right, inner.top), (outer.left, outer.top, inner.left, inner.top)]
    sides = []
    for k, axis, start, sense in ((0, "x", 0, 1), (1, "y", across, 1), (2, "x", across + high, -1),
                                  (3, "y", 2 * across + high, -1)):
        (x0, y0, u0, v0), (x1, y1, u1, v1) = corners[k], corners[(k + 1) % 4]
        trapezoid = db.Region(db.Polygon([db.Point(x0, y0), db.Point(x1, y1), db.Point(u1, v1), db.Point(u0, v0)]))
        low, end = (left, right) if axis == "x" else (bottom, top)
        sides.append((trapezoid, axis, low, end, start, sense))

    # Project the part of each contact on a side onto that side's centre line
    covered = []
    for box in cuts:
        for trapezoid, axis, low, end, start, sense in sides:
            piece = (db.Region(box) & trapezoid).bbox()
            if piece.empty() or piece.area() == 0:
                continue
            span = (piece.left, piece.right) if axis == "x" else (piece.bottom, piece.top)
            first, last = (min(max(value, low), end) for value in span)
            if sense > 0:
                covered.append((start + first - low, start + last - low))
            else:
                covered.append((start + end - last, start + end - first))
    if not covered:
        return perimeter

    # Largest uncovered stretch round the loop
    covered.sort()
    gap, reach = 0.0, covered[0][1]
    for first, last in covered[1:]:
        gap = max(gap, first - reach)
        reach = max(reach, last)
    gap = max(gap, perimeter - reach + covered[0][0])
    return gap


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ucml.checks.rings")
    parser.add_argument("gds", nargs="+")
    args = parser.parse_args(argv)
    return command(NAME, check, args.gds)


if __name__ == "__main__":
    sys.exit(main())
