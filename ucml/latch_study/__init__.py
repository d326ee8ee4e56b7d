# Latch sizing study
import copy
import threading
from dataclasses import dataclass

from ..sizing import SIZES


class LatchStudyError(Exception):
    """An input or run that the latch study cannot use; the study stops and writes no document."""


FINGER_NM = 2500
_PRINTING = threading.Lock()

# Figures that decide a variant, against the project's limits
STATED_FC = 30.0
TOGGLE_GHZ = 4.0
HOLD_MARGIN_PS = 20.0
KIT_RATIO = 0.7
HELD_MV = 320.0
TAIL_UA = (270.0, 330.0)


@dataclass(frozen=True)
class Variant:
    name: str
    sizes: dict
    about: str


# Every variant has the tail and loads of the committed latch and its own pairs
def _sizes(clock, data, hold, clock_right=None):
    sizes = {key: copy.deepcopy(value) for key, value in SIZES["ucml_latch"].items()
             if key not in ("clock", "data", "hold")}
    for part, fingers in (("clock", clock), ("data", data), ("hold", hold)):
        sizes[part] = {"fingers": fingers, "finger_width": FINGER_NM, "length": 130}
    if clock_right is not None:
        sizes["clock"]["right"] = {"fingers": clock_right, "finger_width": FINGER_NM}
    return sizes


VARIANTS = {
    variant.name: variant for variant in (
        Variant("drawn", copy.deepcopy(SIZES["ucml_latch"]), "the committed ucml_latch"),
        Variant("first", _sizes(6, 6, 8), "ucml_latch as first drawn, before this study"),
        Variant("d10_h10", _sizes(6, 4, 4), "data and hold pairs narrowed to 10 um"),
        Variant("d10_h12p5", _sizes(6, 4, 5), "10 um data pair, 12.5 um hold pair"),
        Variant("d10_h15", _sizes(6, 4, 6), "10 um data pair, 15 um hold pair"),
        Variant("d10_h20", _sizes(6, 4, 8), "10 um data pair, hold pair of the first latch"),
        Variant("clock_asym", _sizes(6, 4, 6, clock_right=8), "hold-side clock half wider than the data side"),
        Variant("clock_wide", _sizes(8, 4, 6), "20 um clock pair, meant for a clock buffer of its own"),
    )
}


# Print one line of progress whole, since the runs report from several threads
def say(text):
    with _PRINTING:
        print(text, flush=True)


def half_widths(size):
    """Width of the left and right half of a pair in nm, with its finger counts."""
    left = (size["fingers"] * size["finger_width"], size["fingers"])
    right = size.get("right")
    if right is None:
        return left, left
    return left, (right["fingers"] * right["finger_width"], right["fingers"])
