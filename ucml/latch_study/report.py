# Rows, choice and the sizing document
import os
from pathlib import Path

from ..upset import charge_passes, format_charge
from . import HELD_MV, HOLD_MARGIN_PS, KIT_RATIO, STATED_FC, TAIL_UA, TOGGLE_GHZ, LatchStudyError, half_widths
from .toggle import JUDGED, SETTLE, START, WINDOW, STEP as STEP_GHZ, format_rate, rate_reaches

ROWS = {
    "storage": "storage at the hardened hold",
    "hold_margin": f"hold margin of at least {HOLD_MARGIN_PS:g} ps (`latch_hold_margin`)",
    "toggle": f"divide-by-two at {TOGGLE_GHZ:g} GHz",
    "kit_delay": f"kit delay ratio of at most {KIT_RATIO:g} (`kit_latch_delay`)",
    "held": f"held differential of at least {HELD_MV:g} mV (`latch.held_mv`)",
    "tail": f"tail current of {TAIL_UA[0]:g} to {TAIL_UA[1]:g} uA",
}
DRAWN = "drawn"


def rows_met(figures):
    """Which rows one variant meets at one corner."""
    low, high = figures["itail_ua"]
    return {
        "storage": not figures["hold_beyond"] and charge_passes(tuple(figures["charge"]), STATED_FC),
        "hold_margin": not figures["hold_beyond"] and figures["margin_ps"] >= HOLD_MARGIN_PS,
        "toggle": rate_reaches(tuple(figures["toggle"]["each"]), TOGGLE_GHZ),
        "kit_delay": all(ratio <= KIT_RATIO for ratio in figures["kit"].values()),
        "held": figures["held_mv"] >= HELD_MV,
        "tail": TAIL_UA[0] <= low and high <= TAIL_UA[1],
    }


def met_everywhere(met):
    """Rows that a variant meets at every corner, from {corner: {row: met}}."""
    if not met:
        raise LatchStudyError("no corner to judge the rows at")
    return [row for row in ROWS if all(corner[row] for corner in met.values())]


def choose(met, margins):
    """Pick the variant that meets the most rows at every corner. The drawn latch is kept on a tie; between other
    tied variants the larger least hold margin wins, then the name that sorts first."""
    if not met:
        raise LatchStudyError("no variant to choose from")
    counts = {name: len(met_everywhere(corners)) for name, corners in met.items()}
    best = max(counts.values())
    tied = sorted(name for name, count in counts.items() if count == best)
    if DRAWN in tied:
        return DRAWN, counts
    return min(tied, key=lambda name: (-margins[name], name)), counts


def missed_by_all(met):
    return [row for row in ROWS if not any(row in met_everywhere(corners) for corners in met.values())]


def write_atomic(path, text):
    """Write a file through a temporary beside it, so that a failure leaves the old one whole."""
    path = Path(path)
    temporary = path.with_name(f".{path.name}.tmp")
    temporary.write_text(text)
    os.replace(temporary, path)


# Document

def _pair(size):
    (left, left_fingers), (right, right_fingers) = half_widths(size)
    text = f"{left / 1000:g} um ({left_fingers} x {size['finger_width'] / 1000:g})"
    if (left, left_fingers) != (right, right_fingers):
        text += f" and {right / 1000:g} um ({right_fingers} x {size['right']['finger_width'] / 1000:g})"
    return text


def _make(command):
    return ", which `make latch-study` runs," if command == "python -m ucml.latch_study" else ""


def _ps(seconds, beyond=False):
    return ("> " if beyond else "") + f"{seconds * 1e12:+.1f}"


def _short(corner):
    return corner.split("_")[0]


def document(run, variants, corners, figures, met):
    """The sizing document from every figure of one run."""
    chosen, counts = choose(met, {name: min(figures[name, corner]["margin_ps"] for corner in corners)
                                  for name in variants})
    missed = missed_by_all(met)
    lines = [
        "# Latch sizing",
        "",
        f"This file is written by `{run['command']}`{_make(run['command'])} at commit {run['commit']}. That run took "
        f"{run['wall_s'] / 60:.1f} minutes on {run['jobs']} cores ({run['core_minutes']:.0f} core-minutes).",
        "",
        "## Design of the study",
        "",
        "Each variant of ucml_latch is drawn by the two-level generator under its own folder in "
        "`build/latch_study/`, with a CDL written from the same sizes, and extracted with `signoff extract`, whose "
        "match against that CDL must pass. The benches run on the extracted variant beside the main build's "
        "ucml_bias, ucml_buf_x1 and sg13g2_dlhq_1, with the kit's models at every locked corner.",
        "",
        "| figure | how it is measured |",
        "|---|---|",
        "| divide-by-two | Two latches in a ring, the second one's outputs fed back crossed to the first one's D, "
        "clocked in opposite phases from an ideal clock (30 ps ramps at the legal levels) through one ucml_buf_x1 for "
        f"both latch clocks (shared) or one for each (each). After {SETTLE} input periods of settling, {JUDGED} "
        "output half-cycles are sampled at their centres, which must alternate in sign with at least "
        f"{WINDOW * 1e3:.0f} mV each. The scan starts at {START:g} GHz and climbs in {STEP_GHZ:g} GHz steps while it "
        "passes, or steps down while it fails. The rate is the highest passing step below the lowest failing one. |",
        "| hardened hold | The characteriser's hardened hold, at the four corners of the hold slew grid (data and "
        "clock slews of 10 and 320 ps) and at 30/30 ps, for D rising and falling. The latest of all five points "
        "is kept. |",
        "| least CLK to Q | The characteriser's CLK to Q decks at every clock slew of the delay tables (10 to "
        "400 ps) with 5 fF on each output, least over slews, edges and outputs. |",
        "| hold margin | Least CLK to Q less the latest hardened hold, as `latch_hold_margin` takes them from the "
        "Liberty of the corner. |",
        "| least charge | The upset study's strike bisected on Q and Q_N in both stored states, 0.5 ns after the "
        "closing edge, from 1 to 1000 fC in 8 steps. D turns 0.5 ns after the edge, at the strike. |",
        "| held, tail | `benches/latch.sp` with its header and includes written by the study. The tail current is "
        "given as the least and greatest over the bench's four states. |",
        "| kit delay | The latch part of the kit bench: ucml_latch CLK to Q over sg13g2_dlhq_1 GATE to Q, worst "
        "edges, 30 ps ramps, 5 and 20 fF on each output. |",
        "",
        "Storage at the hardened hold is met when the hardened hold was found at every measured point, where by "
        "its definition a 30 fC strike 20 ps after the closing edge does not upset the latch, and the least charge "
        "0.5 ns into the hold phase lies above 30 fC. A latch that is still upset with D turning at the end of the "
        "hardened hold's search has its hold beyond that end, which misses both hold rows. The divide-by-two row "
        "is judged with one buffer for each latch clock, as ucml_dff is built.",
        "",
        "## Variants",
        "",
        "| variant | clock pair, CLK and CLK_N halves | data pair | hold pair | note |",
        "|---|---|---|---|---|",
    ]
    for name in variants:
        sizes, about = variants[name]
        lines.append(f"| {name} | {_pair(sizes['clock'])} | {_pair(sizes['data'])} | {_pair(sizes['hold'])} | "
                     f"{about} |")
    lines += ["", "Widths are per half, in um, with fingers x finger width in parentheses.", ""]

    for corner in corners:
        lines += [f"## Results at {corner}", "",
                  "| variant | divide-by-two shared (GHz) | each (GHz) | latest hardened hold (ps) | "
                  "hardened hold at 30/30 ps (ps) | least CLK to Q (ps) | hold margin (ps) | least charge | "
                  "held (mV) | tail (uA) | kit delay 5 fF | kit delay 20 fF |",
                  "|---|---|---|---|---|---|---|---|---|---|---|---|"]
        for name in variants:
            figure = figures[name, corner]
            low, high = figure["itail_ua"]
            kit = [figure["kit"][load] for load in sorted(figure["kit"], key=float)]
            lines.append(
                f"| {name} | {format_rate(tuple(figure['toggle']['shared']))} | "
                f"{format_rate(tuple(figure['toggle']['each']))} | "
                f"{_ps(figure['hold_latest'], figure['hold_beyond'])} | "
                f"{_ps(figure['hold_30'], figure['hold_30_beyond'])} | {figure['clock_q_ps']:.1f} | "
                f"{'< ' if figure['hold_beyond'] else ''}{figure['margin_ps']:.1f} | "
                f"{format_charge(tuple(figure['charge']))} | {figure['held_mv']:.0f} | {low:.0f} to {high:.0f} | "
                + " | ".join(f"{ratio:.3f}" for ratio in kit) + " |")
        lines.append("")

    lines += ["## Rows", "",
              "A row is met when it holds at every corner of the run. Where it does not, the corners that miss it are "
              "named.", "",
              "| variant | " + " | ".join(ROWS.values()) + " | rows met |",
              "|---|" + "---|" * (len(ROWS) + 1)]
    for name in variants:
        cells = []
        for row in ROWS:
            missing = [_short(corner) for corner in corners if not met[name][corner][row]]
            cells.append("met" if not missing else "missed at " + ", ".join(missing))
        lines.append(f"| {name} | " + " | ".join(cells) + f" | {counts[name]} |")

    reason = _reason(chosen, counts, met, figures, corners)
    lines += ["", "## Choice", "",
              "The variant that meets the most rows at every corner is chosen. On a tie the drawn latch is kept, and "
              "between other tied variants the one with the larger least hold margin is taken.", "",
              f"The chosen variant is **{chosen}**. {reason}", ""]
    lines += ["## Rows that no variant meets", ""]
    if missed:
        lines += [f"No variant meets the {ROWS[row]} at every corner." for row in missed]
    else:
        lines.append("Every row is met by at least one variant.")
    lines += ["", "## Notes", "", _buffer_gain(variants, corners, figures), "", _latest_slew(variants, corners, figures)]
    if same := _same_as_drawn(variants):
        lines += ["", same]
    if "d10_h20" in variants:
        lines += ["", "The d10_h20 variant, an 8-finger hold pair beside a 4-finger data pair, leaves the data-side "
                  "lower drain no free track straight up to its upper pair. The two-level generator carries that "
                  "drain along its row to a track under the data pair's common source."]
    lines.append("")
    return "\n".join(lines), chosen


def _buffer_gain(variants, corners, figures):
    gains = {}
    for name in variants:
        for corner in corners:
            shared, each = (tuple(figures[name, corner]["toggle"][buffers]) for buffers in ("shared", "each"))
            if shared[1] == "at" and each[1] == "at":
                gains[name, corner] = round((each[0] - shared[0]) / STEP_GHZ)
    if not gains:
        return "No variant has a divide-by-two rate inside the scan with both clock arrangements."
    (name, corner), most = max(gains.items(), key=lambda item: item[1])
    least = min(gains.values())
    if least == most:
        return (f"A buffer for each latch clock gains {_steps(most)} of {STEP_GHZ:g} GHz over one shared buffer "
                "for every variant at every corner.")
    return (f"A buffer for each latch clock gains between {least} and {_steps(most)} of {STEP_GHZ:g} GHz over one "
            f"shared buffer, the most for {name} at {corner}.")


def _latest_slew(variants, corners, figures):
    quickest = sorted({figures[name, corner]["clock_q_slew_ps"] for name in variants for corner in corners})
    text = f"The least CLK to Q lies at a clock slew of {_joined(quickest)} ps."
    measured = [figures[name, corner] for name in variants for corner in corners
                if not figures[name, corner]["hold_beyond"]]
    if not measured:
        return text
    slews = sorted({float(point.split("/")[1]) for figure in measured for point in figure["hold_latest_at"]})
    return (f"Wherever the hardened hold was found at every point, its latest lies at a clock slew of "
            f"{_joined(slews)} ps. " + text)


def _listed(names):
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def _same_as_drawn(variants):
    if DRAWN not in variants:
        return ""
    same = [name for name, (sizes, _) in variants.items() if name != DRAWN and sizes == variants[DRAWN][0]]
    if not same:
        return ""
    noun, verb, whose = ("variant", "has", "its") if len(same) == 1 else ("variants", "have", "their")
    return f"The {_listed(same)} {noun} {verb} the sizes of the drawn latch, so {whose} figures repeat those of drawn."


def _joined(values):
    return " and ".join(f"{value:g}" for value in values)


def _steps(count):
    return "one step" if count == 1 else f"{count} steps"


def _reason(chosen, counts, met, figures, corners):
    rows = met_everywhere(met[chosen])
    text = f"It meets {counts[chosen]} of the {len(ROWS)} rows at every corner"
    others = [name for name in counts if name != chosen]
    tied = [name for name in others if counts[name] == counts[chosen]]
    if tied:
        verb = "does" if len(tied) == 1 else "do"
        keeps = "the drawn latch is kept on a tie" if chosen == DRAWN else "it has the largest least hold margin of them"
        text += f", as {_listed(tied)} {verb}, and {keeps}"
    elif others:
        text += f", where no other variant meets more than {max(counts[name] for name in others)}"
    missing = [f"the {ROWS[row]}" for row in ROWS if row not in rows]
    if missing:
        text += ". It misses " + " and ".join(missing)
    least_margin = min(figures[chosen, corner]["margin_ps"] for corner in corners)
    least_rate = min((tuple(figures[chosen, corner]["toggle"]["each"]) for corner in corners),
                     key=lambda result: (result[1] != "below", result[0]))
    return text + (f". Its least hold margin is {least_margin:.1f} ps and its lowest divide-by-two rate with a buffer "
                   f"for each clock is {format_rate(least_rate)} GHz.")
