# Critical charge of the storage nets 0.5 ns into the hold phase
from pathlib import Path

from ..characterise import CharacteriseError, spice
from ..upset import Bisection, least_charge
from ..upset import nets as netlists
from ..upset.errors import UpsetError
from ..upset.hold import Library
from ..upset.strikes import Case, calibrate, calibration_plan, deck, strike_batch, targets
from ..upset.study import library_paths
from . import LatchStudyError, say

CELL = "ucml_latch"
NETS = ("Q", "Q_N")
# Strike 0.5 ns after the closing edge, with D turning opposite at the same time
TIME = "t500p"
DATA = "late"


class Worker:
    """Runs the upset decks of one latch and corner in one run folder."""

    def __init__(self, folder, corner, netlists_):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        header = self.folder / "header.spice"
        header.write_text(spice.header(corner))
        self.includes = [header.resolve()] + [Path(path).resolve() for path in netlists_]

    def simulate(self, target, corner, runs):
        text, tables = deck(target, corner, runs, self.includes)
        try:
            return spice.run(self.folder, text, tables)
        except CharacteriseError as error:
            raise UpsetError(f"{target.name} at {corner.name}: {error}") from None


def storage_libraries(config, root, corner_names):
    """The committed Liberty of each corner, read only for which pins open and feed the latch."""
    paths = library_paths(config, root)
    found = {}
    for name in corner_names:
        if name not in paths:
            raise LatchStudyError(f"corner {name} has no Liberty file in the configuration")
        try:
            found[name] = Library(paths[name])
        except UpsetError as error:
            raise LatchStudyError(str(error)) from None
    return found


def latch_target(config, latch, shared, libraries):
    subcircuits = {}
    try:
        for path in (latch, shared["ucml_buf_x1"], shared["ucml_bias"]):
            subcircuits.update(netlists.read(path))
        found, buffer = targets(config, subcircuits, libraries, [CELL])
    except UpsetError as error:
        raise LatchStudyError(str(error)) from None
    (target,) = found
    missing = [net for net in NETS if net not in target.struck]
    if target.kind != "storage" or missing:
        raise LatchStudyError(f"{latch}: {CELL} is no latch with storage nets {' and '.join(NETS)}")
    return target, buffer


def cases(target, corner):
    return [Case(target.name, corner.name, net, ((target.storage.data, stored),), TIME, DATA)
            for net in NETS for stored in (1, 0)]


def critical_charge(folder, target, buffer, corner, latch, shared, report=say, label=""):
    """Bisect the least charge on either storage net in either stored state; returns the least and each case's."""
    worker = Worker(folder, corner, [latch, shared["ucml_buf_x1"], shared["ucml_bias"]])
    try:
        # Time the clock and data edges at the pins for each stored value
        plans = {stored: calibration_plan(target, buffer, stored) for stored in (1, 0)}
        tables = worker.simulate(target, corner, [(None, 0.0, plans[stored]) for stored in (1, 0)])
        found = {(target.name, corner.name, stored): calibrate(table, target, plans[stored])
                 for stored, table in zip((1, 0), tables)}

        # Bisect every case together, one step of each in one ngspice run
        searches = {case: Bisection() for case in cases(target, corner)}
        while pending := [case for case, search in searches.items() if not search.finished]:
            batch = [(case, searches[case].charge()) for case in pending]
            for outcome in strike_batch(worker, target, buffer, corner, batch, found):
                searches[outcome.case].record(outcome.upset)
    except UpsetError as error:
        raise LatchStudyError(f"{label} storage strikes at {corner.name}: {error}") from None
    results = {case.label(): search.result for case, search in searches.items()}
    least = least_charge(results.values())
    report(f"{label} least charge 0.5 ns into the hold at {corner.name}: {least[0]} {least[1]:.1f} fC")
    return least, results
