# ucml_mux2
from ..sizing import SIZES
from . import two_level

# A1 pair mirrored, so both inner drains are Y
PARTS = ("select", "data", "data")
LOWER_PINS = ("S_N", "S")
UPPER_PINS = ("A0", "A0_N", "A1_N", "A1")
OUTPUTS = ("Y", "Y_N")


def draw(rules, layout=None, name="ucml_mux2"):
    return two_level.draw(rules, layout, name, SIZES["ucml_mux2"], PARTS, LOWER_PINS, UPPER_PINS, OUTPUTS)
