# ucml_latch
from ..sizing import SIZES
from . import two_level

# Hold pair mirrored, so both inner drains are Q and its gates take Q_N and Q
PARTS = ("clock", "data", "hold")
LOWER_PINS = ("CLK", "CLK_N")
UPPER_PINS = ("D", "D_N", "Q_N", "Q")
OUTPUTS = ("Q", "Q_N")


def draw(rules, layout=None, name="ucml_latch"):
    return two_level.draw(rules, layout, name, SIZES["ucml_latch"], PARTS, LOWER_PINS, UPPER_PINS, OUTPUTS)
