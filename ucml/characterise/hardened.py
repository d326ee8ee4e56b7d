# Hardened hold of a latch
from ..upset import CHARGE_TOLERANCE, strike_charge
from . import CharacteriseError
from .bench import START, simulate, stored
from .search import lockstep
from .waves import integral

# The stated strike, and where it falls after the closing edge at the pins
STRIKE_CHARGE = 30e-15
STRIKE_DELAY = 20e-12
# Time from the strike to the verdict, long enough for a flipped latch to settle at its new level
SURVIVE_AFTER = 1e-9
# The outputs carry the least load of the delay tables, where a strike moves them most
STRIKE_LOAD = 5e-15
# Bisection window of the D change after the closing edge, and its fixed step count (1 ps)
EARLIEST = -64e-12
LATEST = 192e-12
STEPS = 8
# Slew points measured at each corner: the corners of the hold grid
MEASURED = ((10e-12, 10e-12), (10e-12, 320e-12), (320e-12, 10e-12), (320e-12, 320e-12))


# Search the earliest surviving offset: the window's earliest end, then its latest, then halves of the bracket.
# The search yields each probe and is sent whether the latch survived there.
def bisection(earliest=EARLIEST, latest=LATEST, steps=STEPS, what="hardened hold"):
    if (yield earliest):
        return earliest
    if not (yield latest):
        raise CharacteriseError(f"{what}: the latch is still upset with D turning {latest * 1e12:.0f} ps after the edge")
    low, high = earliest, latest
    for _ in range(steps):
        middle = 0.5 * (low + high)
        if (yield middle):
            high = middle
        else:
            low = middle
    return high


# Lay out one strike run: the hold run of the latch with its outputs at the strike load and the strike on one output
def plan(latch, cell, value, data_slew, clock_slew, offset, net_high=True):
    drives, _, _, expected = latch.plan("hold", value, data_slew, clock_slew, offset)
    clock = drives[latch.enable]
    closing = clock.middle(clock.edges[0])
    true = cell.outputs[0]
    high, low = (true, cell.complement[true]) if expected else (cell.complement[true], true)
    strike = closing + STRIKE_DELAY
    return {"drives": drives, "stop": strike + SURVIVE_AFTER, "expected": expected,
            "strike": (high if net_high else low, strike, STRIKE_CHARGE)}


# Judge one run: the latch keeps at least half its starting differential with the stored sign
def survives(table, cell, run):
    if run["strike"] is not None:
        net, at, charge = run["strike"]
        delivered = integral(table["time"], table[f"i(vstrike_{net.lower()})"], at, run["stop"])
        expected = strike_charge(charge, run["stop"] - at)
        if abs(delivered - expected) > CHARGE_TOLERANCE * charge:
            raise CharacteriseError(f"strike on {net} delivered {delivered * 1e15:.2f} fC, "
                                    f"expected {expected * 1e15:.2f} fC")
    start = stored(table, cell, START - 1e-12)
    final = stored(table, cell, run["stop"] - 1e-12)
    wanted = 1 if run["expected"] else -1
    return final * wanted >= 0.5 * abs(start)


def check_runs(latch, cell, corner, folder, runs, includes=None):
    tables = simulate(folder, cell, corner, [(run["drives"], STRIKE_LOAD, run["stop"], run["strike"]) for run in runs],
                      latch.extracted, includes)
    return [survives(table, cell, run) for table, run in zip(tables, runs)]


# Hardened holds at several slew points for both D values, searched together, each bisection on a strike of the
# high output. A strike on the low output is then run at each result, and an upset there fails the point.
def measure(latch, cell, corner, folder, points, steps=STEPS):
    keys = [(value, data_slew, clock_slew) for data_slew, clock_slew in points for value in (1, 0)]
    searches = [bisection(steps=steps, what=f"{cell.name} at {corner.name}, {_where(key)}") for key in keys]

    def check_all(probes):
        return check_runs(latch, cell, corner, folder, [plan(latch, cell, *keys[index], offset) for index, offset in probes])

    found = dict(zip(keys, lockstep(searches, check_all)))

    runs = [plan(latch, cell, *key, found[key], net_high=False) for key in keys]
    for key, verdict in zip(keys, check_runs(latch, cell, corner, folder, runs)):
        if not verdict:
            raise CharacteriseError(f"{cell.name} at {corner.name}, {_where(key)}: a strike on the low output upsets "
                                    f"the latch at the hardened hold of {found[key] * 1e12:.1f} ps")
    return found


def _where(key):
    value, data_slew, clock_slew = key
    return f"D {value} at slews {data_slew * 1e12:g}/{clock_slew * 1e12:g} ps"


# Fill a hold table from the functional holds of every grid point and the hardened holds measured at every data slew
# and some clock slews. The hold bends upwards with clock slew, so between measured clock slews the straight line
# lies on the late side; where the measured points of a row do not bend upwards, the later neighbour is taken.
# No point is earlier than its functional hold.
def fill(functional, measured, data_slews, clock_slews):
    table = {}
    for value in (1, 0):
        for data_slew in data_slews:
            known = sorted((clock, hold) for (own, slew, clock), hold in measured.items()
                           if own == value and slew == data_slew)
            if len(known) < 2:
                raise CharacteriseError(f"hardened hold of D {value} at data slew {data_slew * 1e12:g} ps: "
                                        f"{len(known)} measured clock slews, at least two needed")
            for clock_slew in clock_slews:
                key = (value, data_slew, clock_slew)
                if key not in functional:
                    raise CharacteriseError(f"no functional hold at D {value}, slews "
                                            f"{data_slew * 1e12:g}/{clock_slew * 1e12:g} ps")
                table[key] = max(functional[key], between(known, clock_slew))
    return table


# Hold at a clock slew from the measured (clock slew, hold) points of one row, in order of clock slew
def between(known, clock_slew):
    for clock, hold in known:
        if clock == clock_slew:
            return hold
    if not known[0][0] < clock_slew < known[-1][0]:
        raise CharacteriseError(f"clock slew {clock_slew * 1e12:g} ps lies outside the measured "
                                f"{known[0][0] * 1e12:g} to {known[-1][0] * 1e12:g} ps")
    slopes = [(second[1] - first[1]) / (second[0] - first[0]) for first, second in zip(known, known[1:])]
    upwards = all(later >= earlier for earlier, later in zip(slopes, slopes[1:]))
    for (low, low_hold), (high, high_hold) in zip(known, known[1:]):
        if low < clock_slew < high:
            if not upwards:
                return max(low_hold, high_hold)
            return low_hold + (high_hold - low_hold) * (clock_slew - low) / (high - low)
    raise CharacteriseError(f"clock slew {clock_slew * 1e12:g} ps: no measured neighbours")


# Functional and hardened hold of a latch at one slew point, for D rising (1) and falling (0), in seconds
def point_holds(cell, corner, folder, data_slew, clock_slew, extracted=None):
    from .arcs import Latch, Task, VALUES
    latch = Latch("D", "CLK") if extracted is None else Latch("D", "CLK", extracted=extracted)
    task = Task(cell.name, corner.name, "hold", ((data_slew,), (clock_slew,)))
    functional = latch.constraint(task, cell, corner, folder)["values"]
    measured = measure(latch, cell, corner, folder, [(data_slew, clock_slew)])
    return {"functional": {value: functional[(value, data_slew, clock_slew)] for value in VALUES},
            "hardened": {value: max(functional[(value, data_slew, clock_slew)], measured[(value, data_slew, clock_slew)])
                         for value in VALUES}}
