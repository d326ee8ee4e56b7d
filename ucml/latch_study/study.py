# Latch sizing study runs
import json
import queue
import resource
import shlex
import subprocess
import time
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from pathlib import Path

from ..characterise import CharacteriseError, corners as locked_corners, logic_cells, read_config, usable_cores
from ..characterise.arcs import LOADS, SLEWS, Latch
from ..characterise.hardened import LATEST, point_holds
from ..upset.variants import ROOT
from . import VARIANTS, LatchStudyError, say
from . import layout, measure, storage, toggle
from .report import document, rows_met, write_atomic

CELL = "ucml_latch"
# Slew points of the hardened hold, data and clock: the corners of the hold grid and one inside it
HOLD_POINTS = {"10/10": (10e-12, 10e-12), "10/320": (10e-12, 320e-12), "320/10": (320e-12, 10e-12),
               "320/320": (320e-12, 320e-12), "30/30": (30e-12, 30e-12)}
# CLK to Q at every clock slew of the delay tables and their least load, where the least delay lies
CLOCK_LOAD = LOADS[0]
# The hardened hold's search ends at its latest D change. A latch still upset there has its hold beyond the search,
# which misses the hold rows instead of stopping the study; any other error of the search stops it.
BEYOND = "the latch is still upset with D turning"


def revision():
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                                check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise LatchStudyError(f"git cannot name the commit of this run: {error}") from None
    return commit + (" with uncommitted changes" if changed else "")


def child_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


class Setup:
    """Everything the runs read, checked before the first of them."""

    def __init__(self, variant_names, corner_names, out, extracted):
        unknown = [name for name in variant_names if name not in VARIANTS]
        if unknown:
            raise LatchStudyError(f"variant {unknown[0]} is not one of the study ({', '.join(VARIANTS)})")
        try:
            self.config = read_config(ROOT / "signoff" / "ucml.toml")
            locked = locked_corners(self.config)
            self.cell = logic_cells(self.config)[CELL]
        except CharacteriseError as error:
            raise LatchStudyError(str(error)) from None
        except KeyError:
            raise LatchStudyError(f"{CELL} is not a logic cell of the configuration") from None
        unknown = [name for name in corner_names if name not in locked]
        if unknown:
            raise LatchStudyError(f"corner {unknown[0]} is not a locked corner ({', '.join(locked)})")
        self.variants = [VARIANTS[name] for name in dict.fromkeys(variant_names or VARIANTS)]
        self.corners = [locked[name] for name in dict.fromkeys(corner_names or locked)]
        self.out = Path(out)
        if not self.out.parent.is_dir():
            raise LatchStudyError(f"{self.out.parent} does not exist, so {self.out.name} cannot be written there")
        self.shared = layout.check_shared(extracted)
        if not measure.LATCH_BENCH.is_file():
            raise LatchStudyError(f"{measure.LATCH_BENCH}: no latch bench")
        self.libraries = storage.storage_libraries(self.config, ROOT, [corner.name for corner in self.corners])


class Pool:
    """Runs tasks on a pool of threads, one run folder a thread; stops at the first error."""

    def __init__(self, folder, jobs, report):
        self.jobs = jobs
        self.report = report
        self.folders = queue.Queue()
        for number in range(jobs):
            self.folders.put(Path(folder) / f"worker{number}")

    def _call(self, function, arguments):
        folder = self.folders.get()
        try:
            folder.mkdir(parents=True, exist_ok=True)
            return function(folder, *arguments)
        finally:
            self.folders.put(folder)

    def run(self, tasks):
        """Run (label, function, arguments) items, each function taking a run folder first; return results by label."""
        results = {}
        begin = time.time()
        with ThreadPoolExecutor(self.jobs) as pool:
            futures = {pool.submit(self._call, function, arguments): label for label, function, arguments in tasks}
            pending = set(futures)
            while pending:
                done, pending = wait(pending, return_when=FIRST_COMPLETED)
                for future in done:
                    error = future.exception()
                    if error is not None:
                        for other in pending:
                            other.cancel()
                        if isinstance(error, (CharacteriseError, LatchStudyError)):
                            raise LatchStudyError(f"{futures[future]}: {error}") from None
                        raise error
                    results[futures[future]] = future.result()
                    self.report(f"[{len(results)}/{len(futures)}] {futures[future]} done, "
                                f"{time.time() - begin:.0f} s")
        return results


# Tasks, each on its own run folder

def _toggle(folder, setup, extracted, corner, buffers, label):
    return toggle.scan(folder, extracted / f"{CELL}.spice", setup.shared, corner, buffers, label=label)


def _storage(folder, setup, extracted, corner, label):
    latch = extracted / f"{CELL}.spice"
    target, buffer = storage.latch_target(setup.config, latch, setup.shared, setup.libraries)
    return storage.critical_charge(folder, target, buffer, corner, latch, setup.shared, label=label)


def _hold(folder, setup, extracted, corner, point):
    data_slew, clock_slew = HOLD_POINTS[point]
    try:
        return point_holds(setup.cell, corner, folder, data_slew, clock_slew, extracted)
    except CharacteriseError as error:
        if BEYOND not in str(error):
            raise
        say(f"note: {extracted.parent.parent.name} {corner.name} hold {point}: {error}")
        return {"beyond": LATEST}


def _clock(folder, setup, extracted, corner):
    found = Latch("D", "CLK", extracted=extracted).clock(setup.cell, corner, folder, SLEWS, (CLOCK_LOAD,))
    delays = [(response["delay"], response["slew_in"]) for response in found["responses"]
              if response["pin"] in ("Q", "Q_N")]
    missing = sorted(set(SLEWS) - {slew for _, slew in delays})
    if missing:
        raise LatchStudyError(f"CLK to Q at {corner.name}: no output switched at a clock slew of "
                              f"{missing[0] * 1e12:g} ps")
    return min(delays)


def _held(folder, setup, extracted, corner):
    return measure.held(folder, extracted / f"{CELL}.spice", setup.shared, corner)


def _kit(folder, setup, extracted, corner):
    return measure.kit_delay(folder, extracted / f"{CELL}.spice", setup.shared, corner)


def tasks(setup, built):
    found = []
    for variant in setup.variants:
        extracted = built[variant.name]
        for corner in setup.corners:
            where = f"{variant.name} {corner.name}"
            for buffers in toggle.BUFFERS:
                found.append((f"{where} toggle {buffers}", _toggle,
                              (setup, extracted, corner, buffers, where)))
            found.append((f"{where} storage", _storage, (setup, extracted, corner, variant.name)))
            found += [(f"{where} hold {point}", _hold, (setup, extracted, corner, point)) for point in HOLD_POINTS]
            found += [(f"{where} clock", _clock, (setup, extracted, corner)),
                      (f"{where} held", _held, (setup, extracted, corner)),
                      (f"{where} kit", _kit, (setup, extracted, corner))]

    # Start the runs that may stop the study first, then the long scans, so that the short runs fill the end
    weight = {"clock": 0, "hold": 1, "storage": 2, "toggle": 3}
    return sorted(found, key=lambda task: weight.get(task[0].split()[2], 4))


def figures(variant, corner, results):
    where = f"{variant.name} {corner.name}"
    holds = {point: results[f"{where} hold {point}"] for point in HOLD_POINTS}
    beyond = any("beyond" in found for found in holds.values())
    each = {point: found["beyond"] if "beyond" in found else max(found["hardened"].values())
            for point, found in holds.items()}
    latest = max(each.values())
    clock_q, clock_slew = results[f"{where} clock"]
    held = results[f"{where} held"]
    kit = results[f"{where} kit"]
    charge, cases = results[f"{where} storage"]
    scans = {buffers: results[f"{where} toggle {buffers}"] for buffers in toggle.BUFFERS}
    return {
        "toggle": {buffers: list(scan[0]) for buffers, scan in scans.items()},
        "scans": {buffers: {f"{rate:.2f}": passed for rate, passed in scan[1].items()}
                  for buffers, scan in scans.items()},
        "holds": {point: found if "beyond" in found else {kind: {str(value): hold for value, hold in values.items()}
                                                          for kind, values in found.items()}
                  for point, found in holds.items()},
        "hold_latest": latest,
        "hold_latest_at": [point for point, hold in each.items() if hold == latest],
        "hold_beyond": beyond,
        "hold_30": holds["30/30"].get("beyond") or max(holds["30/30"]["hardened"].values()),
        "hold_30_beyond": "beyond" in holds["30/30"],
        "clock_q_ps": clock_q * 1e12,
        "clock_q_slew_ps": clock_slew * 1e12,
        "margin_ps": (clock_q - latest) * 1e12,
        "charge": list(charge),
        "charges": {label: list(result) for label, result in cases.items()},
        "held_mv": held["held_mv"],
        "swing_mv": held["swing_mv"],
        "itail_ua": list(held["itail_ua"]),
        "kit": {f"{load * 1e15:g}": values["ratio"] for load, values in kit.items()},
        "kit_ps": {f"{load * 1e15:g}": [values["ucml_ps"], values["kit_ps"]] for load, values in kit.items()},
    }


def run(variant_names, corner_names, out, jobs=0, extracted=ROOT / "build" / "extracted", folder=layout.FOLDER,
        command="python -m ucml.latch_study", report=say):
    """Run the whole study and write the document; nothing is written there unless every figure was measured."""
    begin, cpu = time.time(), child_seconds()
    setup = Setup(variant_names, corner_names, out, extracted)
    jobs = jobs or usable_cores()
    commit = revision()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    report(f"latch study of {', '.join(variant.name for variant in setup.variants)} at "
           f"{', '.join(corner.name for corner in setup.corners)} on {jobs} workers, commit {commit}")

    # Draw and extract every variant before any bench runs
    pool = Pool(folder / "runs", jobs, report)
    built = pool.run([(f"{variant.name} extraction", _build, (variant, setup.shared, folder / variant.name, report))
                      for variant in setup.variants])
    built = {variant.name: built[f"{variant.name} extraction"] for variant in setup.variants}

    results = pool.run(tasks(setup, built))
    found = {(variant.name, corner.name): figures(variant, corner, results)
             for variant in setup.variants for corner in setup.corners}
    met = {variant.name: {corner.name: rows_met(found[variant.name, corner.name]) for corner in setup.corners}
           for variant in setup.variants}

    wall = time.time() - begin
    core_minutes = (child_seconds() - cpu) / 60
    summary = {"command": command, "commit": commit, "jobs": jobs, "wall_s": wall, "core_minutes": core_minutes}
    variants = {variant.name: (variant.sizes, variant.about) for variant in setup.variants}
    text, chosen = document(summary, variants, [corner.name for corner in setup.corners], found, met)
    (folder / "results.json").write_text(json.dumps(
        {"run": summary, "figures": {f"{name} {corner}": value for (name, corner), value in found.items()},
         "met": met, "chosen": chosen}, indent=1) + "\n")
    write_atomic(setup.out, text)
    report(f"chosen variant: {chosen}")
    report(f"wrote {setup.out} in {wall:.0f} s, {core_minutes:.1f} core-minutes")
    return chosen


def _build(run_folder, variant, shared, folder, report):
    return layout.build(variant, shared, folder, cores=1, report=report)


def command_line(argv):
    return " ".join(["python -m ucml.latch_study"] + [shlex.quote(word) for word in argv])
