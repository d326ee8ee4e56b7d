# Band floorplan of the two-level cells
import argparse
import sys

from .draw import mos_span
from .rules import KitError, RuleError, Rules
from .sizing import PLANNED, TAIL_UNIT
from .template import Template


def pair_span(template, size):
    rules = template.rules
    half = mos_span(rules, size["fingers"], size["length"])
    return template.ring_span(2 * half + template.pair_gap(size["length"]))


# Band widths of a planned cell, bottom to top, and the cell width they need
def plan(template, name):
    size = PLANNED[name]
    rules = template.rules
    lower = "clock" if "clock" in size else "select"
    upper = ("data", "hold") if "hold" in size else ("data", "data")
    tail = template.ring_span(mos_span(rules, TAIL_UNIT["fingers"] * size["tail_units"], TAIL_UNIT["length"]))
    upper_width = sum(pair_span(template, size[part]) for part in upper) + template.ring_gap
    load = size["load"]
    loads = 2 * (load["width"] + template.site_width)
    bands = [
        ("tail", f"{size['tail_units']} bias units", tail, template.tail_ring),
        ("lower pair", lower, pair_span(template, size[lower]), template.lower_ring),
        ("upper pairs", " and ".join(dict.fromkeys(upper)), upper_width, template.upper_ring),
        ("loads", f"two rppd {load['width'] / 1000:g} x {load['length'] / 1000:g} um", loads,
         (template.load_y, template.load_y + load["length"])),
    ]
    width = template.cell_width(max(band[2] for band in bands) - 2 * (template.inner_side + template.ring_width + template.edge))
    return bands, width


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ucml.floorplan")
    parser.add_argument("cells", nargs="*", default=sorted(PLANNED))
    args = parser.parse_args(argv)
    try:
        template = Template(Rules())
    except (KitError, RuleError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    um = lambda value: f"{value / 1000:.2f}"
    print(f"height {um(template.height)} um ({template.height // template.row_pitch} x 0.42 um), "
          f"rails {um(template.rail)} um, bias track {template.bias_track}")
    for name in args.cells:
        if name not in PLANNED:
            print(f"error: {name} is not a planned cell", file=sys.stderr)
            return 2
        bands, width = plan(template, name)
        print(f"\n{name}: width {um(width)} um, area {template.height * width / 1e6:.1f} um2\n")
        print("| band | holds | width (um) | from (um) | to (um) |")
        print("|---|---|---|---|---|")
        for band, holds, span, (bottom, top) in bands:
            print(f"| {band} | {holds} | {um(span)} | {um(bottom)} | {um(top)} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
