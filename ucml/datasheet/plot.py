# Delay against load as a plain SVG plot
import math

from . import COMMAND
from .liberty import arcs, worst_edge

WIDTH, HEIGHT = 480, 300
LEFT, RIGHT, TOP, BOTTOM = 60, 20, 34, 48
COLOURS = ("#1f5fa8", "#c0392b")
STEPS = (5, 10, 20, 25, 50, 100, 200, 250, 500)
PS = 1000.0
FF = 1000.0


# Take the worst edge of one arc at each load
def curve(library, name, related, outputs, slew, loads):
    (timings,) = [timings for arc, timings in arcs(library, name, outputs).items() if arc.startswith(f"{related} to ")]
    return [max(worst_edge(library, timing, slew, load) for timing in timings) for load in loads]


def _number(value):
    return f"{value:.1f}"


def svg(curves, loads, slew, corner, sources):
    top = max(max(delays) for _, delays in curves) * PS
    step = next((step for step in STEPS if top / step <= 6), STEPS[-1])
    ceiling = step * math.ceil(top / step)
    reach = math.ceil(loads[-1] * FF / 20) * 20
    inner_width, inner_height = WIDTH - LEFT - RIGHT, HEIGHT - TOP - BOTTOM

    def x(load):
        return LEFT + inner_width * load * FF / reach

    def y(delay):
        return TOP + inner_height * (1 - delay * PS / ceiling)

    lines = [
        f'<svg xmlns="http://www.w3.org/2000/svg" width="{WIDTH}" height="{HEIGHT}" viewBox="0 0 {WIDTH} {HEIGHT}" '
        'font-family="sans-serif" font-size="11">',
        f"<desc>Made by {COMMAND} from {' and '.join(sources)}</desc>",
        f'<text x="{WIDTH / 2:.0f}" y="16" text-anchor="middle" font-size="12">'
        f"Delay against load at {corner}, input slew {slew * PS:.0f} ps</text>",
        f'<rect x="{LEFT}" y="{TOP}" width="{inner_width}" height="{inner_height}" fill="none" stroke="#000"/>',
    ]

    # Draw the grid and tick labels
    for load in range(0, reach + 1, 20):
        left = _number(x(load / FF))
        lines.append(f'<line x1="{left}" y1="{TOP}" x2="{left}" y2="{TOP + inner_height}" stroke="#ddd"/>')
        lines.append(f'<text x="{left}" y="{TOP + inner_height + 14}" text-anchor="middle">{load}</text>')
    for delay in range(0, int(ceiling) + 1, step):
        height = _number(y(delay / PS))
        lines.append(f'<line x1="{LEFT}" y1="{height}" x2="{LEFT + inner_width}" y2="{height}" stroke="#ddd"/>')
        lines.append(f'<text x="{LEFT - 6}" y="{height}" text-anchor="end" dominant-baseline="middle">{delay}</text>')
    lines.append(f'<text x="{LEFT + inner_width / 2:.0f}" y="{HEIGHT - 10}" text-anchor="middle">load on each output (fF)</text>')
    lines.append(f'<text x="16" y="{TOP + inner_height / 2:.0f}" text-anchor="middle" '
                 f'transform="rotate(-90 16 {TOP + inner_height / 2:.0f})">delay, worst edge (ps)</text>')

    # Draw each curve and its legend entry
    for index, ((label, delays), colour) in enumerate(zip(curves, COLOURS)):
        points = " ".join(f"{_number(x(load))},{_number(y(delay))}" for load, delay in zip(loads, delays))
        lines.append(f'<polyline points="{points}" fill="none" stroke="{colour}" stroke-width="2"/>')
        height = TOP + 16 + 16 * index
        lines.append(f'<line x1="{LEFT + 12}" y1="{height}" x2="{LEFT + 36}" y2="{height}" stroke="{colour}" stroke-width="2"/>')
        lines.append(f'<text x="{LEFT + 42}" y="{height}" dominant-baseline="middle">{label}</text>')
    lines.append("</svg>")
    return "\n".join(lines) + "\n"
