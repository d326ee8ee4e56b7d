# Upset study of the extracted cells
import math

from .errors import UpsetError

STRIKE_RISE = 30e-12
STRIKE_FALL = 150e-12
STATED_FC = 30.0
BISECT_LOW_FC = 1.0
BISECT_HIGH_FC = 1000.0
BISECT_STEPS = 8

# Judging windows after the strike
STORAGE_AFTER = 3e-9
COMBINATIONAL_AFTER = 1e-9
SCHEMATIC_AFTER = 3e-9

# Delivered charge must match the double exponential this closely, as a share of the charge
CHARGE_TOLERANCE = 0.02


def strike_current(charge, since):
    if since <= 0:
        return 0.0
    rise, fall = STRIKE_RISE, STRIKE_FALL
    return charge / (fall - rise) * (math.exp(-since / fall) - math.exp(-since / rise))


# Charge of the double exponential delivered within duration
def strike_charge(charge, duration):
    rise, fall = STRIKE_RISE, STRIKE_FALL
    return charge * (fall * (1 - math.exp(-duration / fall)) - rise * (1 - math.exp(-duration / rise))) / (fall - rise)


def check_delivered(delivered, charge, duration):
    expected = strike_charge(charge, duration)
    if abs(delivered - expected) > CHARGE_TOLERANCE * charge + 1e-18:
        raise UpsetError(f"strike delivered {delivered * 1e15:.3f} fC, expected {expected * 1e15:.3f} fC")


# Judging

def stated_swing(itail, rl):
    return itail * rl


def storage_upset(diff_after, sign, swing):
    return sign * diff_after < swing / 2


def static_upset(least_signed_diff, swing):
    return least_signed_diff < swing / 2


# Bisection on a log scale, one step at a time, so that many nets can share each simulation
class Bisection:
    def __init__(self, low=BISECT_LOW_FC, high=BISECT_HIGH_FC, steps=BISECT_STEPS):
        self.low, self.high, self.steps = low, high, steps
        self.taken = None
        self.below = True
        self.result = None

    @property
    def finished(self):
        return self.result is not None

    def charge(self):
        if self.finished:
            raise UpsetError("the bisection has finished")
        return self.high if self.taken is None else math.sqrt(self.low * self.high)

    def record(self, upset):
        if self.taken is None:
            self.taken = 0
            if not upset:
                self.result = ("above", self.high)
            return
        middle = math.sqrt(self.low * self.high)
        if upset:
            self.high = middle
        else:
            self.low = middle
            self.below = False
        self.taken += 1
        if self.taken == self.steps:
            self.result = ("below", self.high) if self.below else ("at", self.high)


# Returns ("above", high), ("below", charge) or ("at", least charge that upsets)
def bisect_charge(upset, low=BISECT_LOW_FC, high=BISECT_HIGH_FC, steps=BISECT_STEPS):
    search = Bisection(low, high, steps)
    while not search.finished:
        search.record(upset(search.charge()))
    return search.result


def strike_once(upset, charge):
    return ("fail" if upset(charge) else "pass", charge)


def format_charge(result):
    kind, value = result
    if kind == "above":
        return f"> {value:.0f} fC"
    if kind == "below":
        return f"< {value:.2f} fC"
    if kind == "at":
        return f"{value:.1f} fC"
    return f"{kind} at {value:g} fC"


def charge_passes(result, stated):
    kind, value = result
    if kind == "above":
        return True
    if kind == "below":
        return False
    if kind == "at":
        return value > stated
    if kind == "pass" and value >= stated:
        return True
    if kind == "fail" and value <= stated:
        return False
    raise UpsetError(f"a strike that was a {kind} at {value:g} fC cannot judge {stated:g} fC")


# Order by charge, and at equal charge put the stronger evidence of an upset first
def charge_order(result):
    kind, value = result
    return (value, {"below": 0, "fail": 1, "at": 2, "pass": 3, "above": 4}[kind])


# Keep the least charge of a net over its states, times and corners
def least_charge(results):
    results = list(results)
    if not results:
        raise UpsetError("no strike result to take the least of")
    return min(results, key=charge_order)
