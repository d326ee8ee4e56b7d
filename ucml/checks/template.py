# Template check
import argparse
import sys
from dataclasses import dataclass, field
from decimal import Decimal, InvalidOperation
from pathlib import Path

import klayout.db as db

from ..lef import um
from . import CheckError, Item, command, load

NAME = "template"
SITE = "ucml_site"
RAILS = {"VSS": "bottom", "VDD": "top"}
BIAS = "VBN"
SINGLE_ENDED = ("VDD", "VSS", "VBN", "IREF")
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")


@dataclass
class Macro:
    name: str
    size: tuple | None = None
    origin: tuple = (0, 0)
    site: str | None = None
    pins: dict = field(default_factory=dict)


@dataclass
class Library:
    sites: dict = field(default_factory=dict)
    macros: dict = field(default_factory=dict)


@dataclass
class Drawing:
    outline: list
    pins: dict
    faults: dict
    unlabelled: list


# LEF reading, one statement a line as the project writes it
class _Reader:
    def __init__(self, path):
        self.path = path
        if not path.is_file():
            raise CheckError(f"{path}: no such LEF")
        try:
            text = path.read_text()
        except (OSError, UnicodeDecodeError) as error:
            raise CheckError(f"{path}: unreadable LEF ({error})") from None
        self.lines = []
        for number, line in enumerate(text.splitlines(), 1):
            words = line.split("#", 1)[0].split()
            if words:
                self.lines.append((number, words))
        self.position = 0
        self.number = 0

    def error(self, message):
        return CheckError(f"{self.path}:{self.number}: {message}")

    def next(self, inside):
        if self.position == len(self.lines):
            raise CheckError(f"{self.path}: ends inside {inside}")
        self.number, words = self.lines[self.position]
        self.position += 1
        return words

    # Values of a statement that ends in a semicolon
    def values(self, words, count=None):
        if len(words) < 2 or words[-1] != ";":
            raise self.error(f"{words[0]} does not end with ' ;'")
        body = words[1:-1]
        if count is not None and len(body) != count:
            raise self.error(f"{words[0]} takes {count} values, not {len(body)}")
        return body

    # Length in um to database units of 1 nm
    def length(self, text):
        try:
            value = Decimal(text) * 1000
        except InvalidOperation:
            raise self.error(f"{text!r} is not a number") from None
        if not value.is_finite() or value != value.to_integral_value():
            raise self.error(f"{text} um is not on the 1 nm database grid")
        return int(value)

    def size(self, words):
        width, by, height = self.values(words, 3)
        if by != "BY":
            raise self.error(f"SIZE needs 'W BY H', not {' '.join(words[1:-1])!r}")
        width, height = self.length(width), self.length(height)
        if width <= 0 or height <= 0:
            raise self.error("SIZE is not positive")
        return width, height

    def unexpected(self, words, inside):
        return self.error(f"unparsed line in {inside}: {' '.join(words)!r}")


def read_lef(path):
    reader = _Reader(Path(path))
    library = Library()
    while True:
        words = reader.next("the library (no END LIBRARY)")
        keyword = words[0]
        if keyword in ("VERSION", "BUSBITCHARS", "DIVIDERCHAR", "NAMESCASESENSITIVE"):
            reader.values(words)
        elif keyword == "SITE" and len(words) == 2:
            if words[1] in library.sites:
                raise reader.error(f"SITE {words[1]} given twice")
            library.sites[words[1]] = _site(reader, words[1])
        elif keyword == "MACRO" and len(words) == 2:
            if words[1] in library.macros:
                raise reader.error(f"MACRO {words[1]} given twice")
            library.macros[words[1]] = _macro(reader, words[1])
        elif words == ["END", "LIBRARY"]:
            break
        else:
            raise reader.unexpected(words, "the library")
    if reader.position != len(reader.lines):
        reader.number = reader.lines[reader.position][0]
        raise reader.error("text after END LIBRARY")
    return library


def _site(reader, name):
    size = None
    while True:
        words = reader.next(f"SITE {name}")
        if words[0] in ("CLASS", "SYMMETRY"):
            reader.values(words)
        elif words[0] == "SIZE":
            size = reader.size(words)
        elif words == ["END", name]:
            break
        else:
            raise reader.unexpected(words, f"SITE {name}")
    if size is None:
        raise CheckError(f"{reader.path}: SITE {name} has no SIZE")
    return size


def _macro(reader, name):
    macro = Macro(name)
    while True:
        words = reader.next(f"MACRO {name}")
        keyword = words[0]
        if keyword in ("CLASS", "SYMMETRY", "FOREIGN"):
            reader.values(words)
        elif keyword == "ORIGIN":
            macro.origin = tuple(reader.length(value) for value in reader.values(words, 2))
        elif keyword == "SIZE":
            macro.size = reader.size(words)
        elif keyword == "SITE":
            macro.site = reader.values(words, 1)[0]
        elif keyword == "PIN" and len(words) == 2:
            if words[1] in macro.pins:
                raise reader.error(f"PIN {words[1]} given twice")
            macro.pins[words[1]] = _pin(reader, words[1])
        elif words == ["OBS"]:
            while reader.next(f"OBS of MACRO {name}") != ["END"]:
                pass
        elif words == ["END", name]:
            break
        else:
            raise reader.unexpected(words, f"MACRO {name}")
    if macro.size is None:
        raise CheckError(f"{reader.path}: MACRO {name} has no SIZE")
    return macro


def _pin(reader, name):
    rects = set()
    while True:
        words = reader.next(f"PIN {name}")
        if words[0] in ("DIRECTION", "USE", "SHAPE"):
            reader.values(words, 1)
        elif words == ["PORT"]:
            rects |= _port(reader, name)
        elif words == ["END", name]:
            break
        else:
            raise reader.unexpected(words, f"PIN {name}")
    if not rects:
        raise CheckError(f"{reader.path}: PIN {name} has no RECT")
    return rects


def _port(reader, name):
    rects, layer = set(), None
    while True:
        words = reader.next(f"a PORT of PIN {name}")
        if words[0] == "LAYER":
            layer = reader.values(words, 1)[0]
        elif words[0] == "RECT":
            if layer is None:
                raise reader.error(f"RECT before any LAYER in PIN {name}")
            left, bottom, right, top = (reader.length(value) for value in reader.values(words, 4))
            if left >= right or bottom >= top:
                raise reader.error(f"RECT of PIN {name} is empty or has its corners swapped")
            rects.add((layer, (left, bottom, right, top)))
        elif words == ["END"]:
            return rects
        else:
            raise reader.unexpected(words, f"PIN {name}")


# Pins of the GDS: shapes on METAL.pin, named by labels on METAL.text
def read_drawing(layout, top, rules):
    def index(name):
        layer, datatype = rules.layer(name)
        return layout.find_layer(db.LayerInfo(layer, datatype))

    def region(name):
        found = index(name)
        return db.Region() if found is None else db.Region(top.begin_shapes_rec(found)).merged()

    def texts(name):
        found = index(name)
        return [] if found is None else list(db.Texts(top.begin_shapes_rec(found)).each())

    outline = list(region("prBoundary").each())
    pins, faults, unlabelled = {}, {}, []
    for metal in METALS:
        drawn = region(metal)
        labels = texts(metal + ".text")
        placed = set()
        for polygon in region(metal + ".pin").each():
            box = polygon.bbox()
            found = [k for k, label in enumerate(labels) if polygon.inside(label.position())]
            placed.update(found)
            nets = sorted({labels[k].string for k in found})
            if not nets:
                unlabelled.append(f"{metal} {_corners_text(_corners(box))}")
                continue
            bare = not (db.Region(polygon) - drawn).is_empty()
            for net in nets:
                pins.setdefault(net, set()).add((metal, _corners(box)))
                notes = faults.setdefault(net, [])
                if not polygon.is_box():
                    notes.append(f"{metal} pin shape around {_corners_text(_corners(box))} is not a rectangle")
                if len(nets) > 1:
                    others = ", ".join(other for other in nets if other != net)
                    notes.append(f"{metal} pin shape {_corners_text(_corners(box))} is labelled {others} too")
                if bare:
                    notes.append(f"{metal} pin shape {_corners_text(_corners(box))} is not covered by drawn {metal}")
        for k, label in enumerate(labels):
            if k not in placed:
                faults.setdefault(label.string, []).append(
                    f"label on {metal}.text at {um(label.x)} {um(label.y)} lies on no {metal} pin shape")
    faults = {net: notes for net, notes in faults.items() if notes}
    return Drawing(outline, pins, faults, unlabelled)


def _corners(box):
    return (box.left, box.bottom, box.right, box.top)


def _corners_text(corners):
    return " ".join(um(value) for value in corners)


def _rects_text(rects):
    return ", ".join(f"{layer} {_corners_text(corners)}" for layer, corners in sorted(rects)) or "nothing"


def check(gds_path, rules, lef_dir):
    layout, top = load(gds_path)
    if abs(layout.dbu - 0.001) > 1e-9:
        raise CheckError(f"{gds_path}: database unit {layout.dbu} um, expected 0.001")
    cell = top.name
    lef_dir = Path(lef_dir)

    # Committed site and cell views
    site_path = lef_dir / f"{SITE}.lef"
    sites = read_lef(site_path).sites
    if SITE not in sites:
        raise CheckError(f"{site_path}: no SITE {SITE}")
    cell_path = lef_dir / f"{cell}.lef"
    macros = read_lef(cell_path).macros
    if list(macros) != [cell]:
        raise CheckError(f"{cell_path}: holds MACRO {', '.join(macros) or 'nothing'}, expected {cell} alone")
    macro = macros[cell]

    drawing = read_drawing(layout, top, rules)
    items = [_outline(cell, drawing, macro, sites[SITE])]
    frame = _frame(drawing, macro)
    for net, edge in RAILS.items():
        items.append(_rail(cell, net, edge, drawing, macro, frame))
    items.append(_bias(cell, drawing, macro, frame, rules.pitch("Metal3")))
    others = (set(drawing.pins) | set(macro.pins) | set(drawing.faults)) - set(RAILS) - {BIAS}
    for net in sorted(others):
        items.append(_pin_item(cell, net, drawing, macro, sites[SITE][0]))
    if drawing.unlabelled:
        items.append(Item(NAME, cell, "labels", False, "pin shapes with no label: " + ", ".join(drawing.unlabelled)))
    else:
        items.append(Item(NAME, cell, "labels", True, "every pin shape carries a label"))
    return items


# Drawn outline where it is one rectangle, else the LEF's
def _frame(drawing, macro):
    if len(drawing.outline) == 1 and drawing.outline[0].is_box():
        return drawing.outline[0].bbox()
    return db.Box(0, 0, *macro.size)


def _outline(cell, drawing, macro, site):
    width, height = macro.size
    site_width, site_height = site
    problems = []
    sizes = {"LEF SIZE": macro.size}
    if len(drawing.outline) != 1 or not drawing.outline[0].is_box():
        problems.append(f"prBoundary is {len(drawing.outline)} shapes, not one rectangle")
    else:
        box = drawing.outline[0].bbox()
        sizes["prBoundary"] = (box.width(), box.height())
        if _corners(box) != (0, 0, width, height):
            problems.append(f"prBoundary {_corners_text(_corners(box))} differs from the LEF SIZE "
                            f"{um(width)} BY {um(height)}")
    if macro.origin != (0, 0):
        problems.append(f"LEF ORIGIN {_corners_text(macro.origin)}, expected 0 0")
    for source, (along, up) in sizes.items():
        if up != site_height:
            problems.append(f"{source} height {um(up)} differs from the site height {um(site_height)}")
        if along % site_width:
            problems.append(f"{source} width {um(along)} is not a multiple of the site width {um(site_width)}")
    if macro.site != SITE:
        problems.append(f"LEF names SITE {macro.site}, expected {SITE}")
    if problems:
        return Item(NAME, cell, "outline", False, "; ".join(problems))
    return Item(NAME, cell, "outline", True,
                f"prBoundary {um(width)} BY {um(height)} equals the LEF SIZE, "
                f"{width // site_width} sites of {um(site_width)} BY {um(site_height)} on SITE {SITE}")


# One full-width pin on a metal, inside the frame
def _full_width(net, metal, rects, frame, problems):
    if not rects:
        problems.append(f"{net} is missing from the GDS")
        return None
    if len(rects) != 1:
        problems.append(f"{net} has {len(rects)} pin shapes ({_rects_text(rects)}), expected one")
        return None
    (layer, corners), = rects
    left, bottom, right, top = corners
    if layer != metal:
        problems.append(f"{net} is on {layer}, not {metal}")
    if left != frame.left or right != frame.right:
        problems.append(f"{net} spans x {um(left)} to {um(right)}, not the full width "
                        f"{um(frame.left)} to {um(frame.right)}")
    if bottom < frame.bottom or top > frame.top:
        problems.append(f"{net} spans y {um(bottom)} to {um(top)}, outside the cell "
                        f"{um(frame.bottom)} to {um(frame.top)}")
    return corners


def _against_lef(net, rects, macro, problems):
    lef = macro.pins.get(net)
    if lef is None:
        problems.append(f"{net} is missing from the LEF")
    elif rects and rects != lef:
        problems.append(f"{net} {_rects_text(rects)} in the GDS differs from {_rects_text(lef)} in the LEF")


def _rail(cell, net, edge, drawing, macro, frame):
    problems = list(drawing.faults.get(net, []))
    rects = drawing.pins.get(net, set())
    corners = _full_width(net, "Metal1", rects, frame, problems)
    if corners is not None:
        bottom, top = corners[1], corners[3]
        if edge == "bottom" and bottom != frame.bottom:
            problems.append(f"{net} starts at y {um(bottom)}, not on the bottom edge {um(frame.bottom)}")
        if edge == "top" and top != frame.top:
            problems.append(f"{net} ends at y {um(top)}, not on the top edge {um(frame.top)}")
    _against_lef(net, rects, macro, problems)
    if problems:
        return Item(NAME, cell, net, False, "; ".join(problems))
    return Item(NAME, cell, net, True, f"Metal1 {_corners_text(corners)} along the {edge} edge, "
                                       "the full width, equal to the LEF")


def _bias(cell, drawing, macro, frame, pitch):
    problems = list(drawing.faults.get(BIAS, []))
    rects = drawing.pins.get(BIAS, set())
    corners = _full_width(BIAS, "Metal3", rects, frame, problems)
    centre = None
    if corners is not None:
        bottom, top = corners[1], corners[3]
        rise = bottom + top - 2 * frame.bottom
        if rise % 2 or (rise // 2) % pitch:
            problems.append(f"{BIAS} centre {um((bottom + top) / 2)} is not on a Metal3 track "
                            f"(a multiple of {um(pitch)} above the bottom edge)")
        else:
            centre = rise // 2
        for rail in RAILS:
            for _, (_, rail_bottom, _, rail_top) in drawing.pins.get(rail, set()):
                if bottom < rail_top and rail_bottom < top:
                    problems.append(f"{BIAS} lies over the {rail} rail")
    _against_lef(BIAS, rects, macro, problems)
    if problems:
        return Item(NAME, cell, BIAS, False, "; ".join(problems))
    return Item(NAME, cell, BIAS, True,
                f"Metal3 {_corners_text(corners)} on track {centre // pitch} (pitch {um(pitch)}), "
                "the full width, equal to the LEF", value_um=centre / 1000)


def _pin_item(cell, net, drawing, macro, site_width):
    problems = list(drawing.faults.get(net, []))
    rects = drawing.pins.get(net, set())
    lef = macro.pins.get(net)
    if not rects:
        problems.append(f"{net} is missing from the GDS")
    if lef is None:
        problems.append(f"{net} is missing from the LEF")
    elif rects and rects != lef:
        extra, lacking = rects - lef, lef - rects
        if extra and lacking:
            problems.append(f"{net} {_rects_text(extra)} in the GDS differs from {_rects_text(lacking)} in the LEF")
        elif extra:
            problems.append(f"{net} {_rects_text(extra)} in the GDS is not in the LEF")
        else:
            problems.append(f"{net} {_rects_text(lacking)} in the LEF is not in the GDS")

    # Differential pins on the Metal2 track grid
    if net not in SINGLE_ENDED:
        for layer, (left, _, right, _) in sorted(rects):
            if layer != "Metal2":
                problems.append(f"{net} has a pin shape on {layer}, not Metal2")
            # Tracks from the committed site, half a site in from each side
            if (left + right - site_width) % (2 * site_width):
                problems.append(f"{net} centre x {um((left + right) / 2)} is off the Metal2 track grid "
                                f"x = {um(site_width / 2)} + j x {um(site_width)}")
    if problems:
        return Item(NAME, cell, f"pin {net}", False, "; ".join(problems))
    text = f"{_rects_text(rects)} equal to the LEF"
    if net not in SINGLE_ENDED:
        text += ", on the Metal2 track grid"
    return Item(NAME, cell, f"pin {net}", True, text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ucml.checks.template",
                                     description="Compare built cell GDS with the committed LEF views.")
    parser.add_argument("gds", nargs="+", help="built cell GDS, one top cell each")
    parser.add_argument("--lef", default="lef", help="folder of the committed LEF views")
    args = parser.parse_args(argv)
    return command(NAME, lambda path, rules: check(path, rules, args.lef), args.gds)


if __name__ == "__main__":
    sys.exit(main())
