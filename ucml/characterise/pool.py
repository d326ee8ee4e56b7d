# Worker pool for characterisation runs
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from multiprocessing import Manager
from pathlib import Path

from . import CharacteriseError
from . import spice

_folder = None


def _claim(folders):
    global _folder
    _folder = folders.get()


def _run(task, cell, corner, kind):
    spice.RUNS = 0
    begin = time.time()
    try:
        result = kind.run(task, cell, corner, _folder)
    except CharacteriseError as error:
        return task, None, f"{task.label()}: {error}", spice.RUNS, time.time() - begin
    return task, result, None, spice.RUNS, time.time() - begin


# Run every task on its own worker, one run folder a worker, and stop at the first error
def run_tasks(entries, jobs, folder):
    results = {}
    spent = {}
    begin = time.time()
    with Manager() as manager:
        folders = manager.Queue()
        for number in range(jobs):
            folders.put(str(Path(folder).resolve() / f"worker{number}"))
        with ProcessPoolExecutor(jobs, initializer=_claim, initargs=(folders,)) as pool:
            futures = [pool.submit(_run, *entry) for entry in entries]
            for done, future in enumerate(as_completed(futures), 1):
                task, result, error, runs, seconds = future.result()
                if error:
                    for other in futures:
                        other.cancel()
                    raise CharacteriseError(error)
                results[task] = result
                figures = spent.setdefault(task.corner, {"seconds": 0.0, "runs": 0, "finished": 0.0})
                figures["seconds"] += seconds
                figures["runs"] += runs
                figures["finished"] = time.time() - begin
                if done % max(1, len(entries) // 10) == 0 or done == len(entries):
                    print(f"  {done} of {len(entries)} tasks done, {time.time() - begin:.0f} s", flush=True)
    return results, spent
