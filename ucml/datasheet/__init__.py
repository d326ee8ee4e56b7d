# Datasheet of the ucml library
import re

COMMAND = "make datasheet"
NUMBER = re.compile(r"(?<![\w.])-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?(?!\w)")


class DatasheetError(Exception):
    """A spec table, Liberty or LEF that the datasheet cannot use; nothing is written."""


def exponent(value):
    return int(f"{value:.2e}".split("e")[1])


# Write a number at three significant figures without an exponent
def figure(value):
    if value == 0:
        return "0"
    digits = 2 - exponent(value)
    if digits > 0:
        return f"{value:.{digits}f}"
    return f"{round(value, digits):.0f}"


# Tell whether two numbers differ at the third significant figure of the smaller one
def differs(first, second):
    smaller = min(abs(first), abs(second))
    if smaller == 0:
        return first != second
    # Allow for binary rounding, so that 99.9 and 100 still differ by one unit
    return abs(first - second) >= 10.0 ** (exponent(smaller) - 2) * (1 - 1e-9)
