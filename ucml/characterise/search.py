# Searches of a constraint's edge by repeated runs
from . import CharacteriseError

RESOLUTION = 1e-12
LIMIT = 1e-9


# Search the least passing value of a monotonic check: doubling steps to a bracket, then halves.
# The search yields each probe and is sent its verdict, so that several can share ngspice runs.
def search(start=0.0, step=16e-12, resolution=RESOLUTION, limit=LIMIT, what="constraint"):
    probe = start
    if (yield start):
        low, high = None, start
        while low is None:
            probe -= step
            step *= 2
            if probe < -limit:
                raise CharacteriseError(f"{what}: the cell still works at {probe * 1e12:.1f} ps")
            if (yield probe):
                high = probe
            else:
                low = probe
    else:
        low, high = start, None
        while high is None:
            probe += step
            step *= 2
            if probe > limit:
                raise CharacteriseError(f"{what}: the cell still fails at {probe * 1e12:.1f} ps")
            if (yield probe):
                high = probe
            else:
                low = probe
    while high - low > resolution:
        middle = 0.5 * (low + high)
        if (yield middle):
            high = middle
        else:
            low = middle
    return high


# Run several searches in step, giving each round's probes to one check of them all
def lockstep(searches, check_all):
    probes = [next(one) for one in searches]
    results = [None] * len(searches)
    active = list(range(len(searches)))
    while active:
        verdicts = check_all([(index, probes[index]) for index in active])
        still = []
        for index, verdict in zip(active, verdicts):
            try:
                probes[index] = searches[index].send(bool(verdict))
                still.append(index)
            except StopIteration as finished:
                results[index] = finished.value
        active = still
    return results


def boundary(check, start=0.0, step=16e-12, resolution=RESOLUTION, limit=LIMIT, what="constraint"):
    (found,) = lockstep([search(start, step, resolution, limit, what)],
                        lambda probes: [check(probe) for _, probe in probes])
    return found
