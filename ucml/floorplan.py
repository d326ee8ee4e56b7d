# Band floorplan of the two-level cells
import argparse
import sys

from .cells.two_level import pair_ring, plan as ring_plan
from .cells.common import tail_span
from .rules import KitError, RuleError, Rules
from .sizing import PLANNED, SIZES
from .template import Template

# Lower pair and upper pairs of each two-level cell
PARTS = {"ucml_latch": ("clock", "data", "hold"), "ucml_mux2": ("select", "data", "data")}


def sizes():
    return {**SIZES, **PLANNED}


# Band widths of a two-level cell, bottom to top, and the cell width they need
def plan(template, name):
    size = sizes()[name]
    parts = PARTS[name]
    rules = template.rules
    frame = template.inner_side + template.ring_width
    lower, left, right = parts
    tail = tail_span(rules, size["tail_units"]) + 2 * frame
    upper_width = pair_ring(template, size[left]) + template.ring_gap + pair_ring(template, size[right])
    load = size["load"]
    loads = 2 * (load["width"] + template.site_width)
    bands = [
        ("tail", f"{size['tail_units']} bias units", tail, template.tail_ring),
        ("lower pair", lower, pair_ring(template, size[lower]), template.lower_ring),
        ("upper pairs", " and ".join(dict.fromkeys((left, right))), upper_width, template.upper_ring),
        ("loads", f"two rppd {load['width'] / 1000:g} x {load['length'] / 1000:g} um", loads,
         (template.load_y, template.load_y + load["length"])),
    ]
    width, _, _ = ring_plan(template, size, parts)
    return bands, width


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ucml.floorplan")
    parser.add_argument("cells", nargs="*", default=sorted(PARTS))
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
        if name not in PARTS or name not in sizes():
            print(f"error: {name} is not a two-level cell", file=sys.stderr)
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
