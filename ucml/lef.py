# LEF views from the drawn layout
import klayout.db as db

from .template import Template

DIRECTIONS = {
    "A": "INPUT", "A_N": "INPUT", "A0": "INPUT", "A0_N": "INPUT", "A1": "INPUT", "A1_N": "INPUT",
    "B": "INPUT", "B_N": "INPUT", "S": "INPUT", "S_N": "INPUT", "D": "INPUT", "D_N": "INPUT",
    "CLK": "INPUT", "CLK_N": "INPUT", "IREF": "INPUT",
    "Y": "OUTPUT", "Y_N": "OUTPUT", "Q": "OUTPUT", "Q_N": "OUTPUT",
}
# ucml_bias drives the bias track that every other cell only reads
OWN_DIRECTIONS = {"ucml_bias": {"VBN": "OUTPUT"}}
SUPPLIES = {"VDD": "POWER", "VSS": "GROUND"}
METALS = ("Metal1", "Metal2", "Metal3")


def um(value):
    text = f"{value / 1000:.3f}"
    return text.rstrip("0").rstrip(".") if "." in text else text


def _rects(region):
    boxes = []
    for polygon in region.each_merged():
        for piece in polygon.decompose_trapezoids(db.Polygon.TD_simple):
            boxes.append(piece.bbox())
    return sorted(boxes, key=lambda b: (b.bottom, b.left, b.top, b.right))


def _header(command):
    return [f"# Made by {command}; do not edit", "VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;']


def write_site_lef(rules, path):
    template = Template(rules)
    lines = _header("make cells (python -m ucml.build)") + [
        "",
        "SITE ucml_site",
        "  CLASS CORE ;",
        "  SYMMETRY Y ;",
        f"  SIZE {um(template.site_width)} BY {um(template.height)} ;",
        "END ucml_site",
        "",
        "END LIBRARY",
    ]
    path.write_text("\n".join(lines) + "\n")


def write_cell_lef(canvas, path):
    cell, name = canvas.cell, canvas.cell.name
    outline = canvas.region("prBoundary").bbox()

    # Pin shapes by net, from the labels
    pins = {}
    for metal in METALS:
        shapes = canvas.region(metal + ".pin")
        for text in cell.each_shape(canvas.index(metal + ".text")):
            point = db.Point(text.text_pos.x, text.text_pos.y)
            for polygon in shapes.each():
                if polygon.bbox().contains(point):
                    pins.setdefault(text.text_string, []).append((metal, polygon.bbox()))
    lines = _header("make cells (python -m ucml.build)") + [
        "",
        f"MACRO {name}",
        "  CLASS BLOCK ;",
        "  ORIGIN 0 0 ;",
        f"  SIZE {um(outline.width())} BY {um(outline.height())} ;",
        "  SYMMETRY X Y ;",
        "  SITE ucml_site ;",
    ]
    for net in sorted(pins):
        direction = "INOUT" if net in SUPPLIES else OWN_DIRECTIONS.get(name, {}).get(net, DIRECTIONS.get(net, "INPUT"))
        lines += [f"  PIN {net}", f"    DIRECTION {direction} ;"]
        if net in SUPPLIES:
            lines.append(f"    USE {SUPPLIES[net]} ;")
        elif net in ("VBN", "IREF"):
            lines.append("    USE ANALOG ;")
        else:
            lines.append("    USE SIGNAL ;")
        lines.append("    PORT")
        for metal, box in sorted(pins[net], key=lambda item: (item[0], item[1].bottom, item[1].left)):
            lines += [f"      LAYER {metal} ;",
                      f"        RECT {um(box.left)} {um(box.bottom)} {um(box.right)} {um(box.top)} ;"]
        lines += ["    END", f"  END {net}"]

    # Obstructions on all metal that is not a pin
    lines.append("  OBS")
    for metal in METALS:
        rest = canvas.region(metal) - canvas.region(metal + ".pin")
        boxes = _rects(rest)
        if boxes:
            lines.append(f"    LAYER {metal} ;")
            lines += [f"      RECT {um(b.left)} {um(b.bottom)} {um(b.right)} {um(b.top)} ;" for b in boxes]
    lines += ["  END", f"END {name}", "", "END LIBRARY"]
    path.write_text("\n".join(lines) + "\n")
