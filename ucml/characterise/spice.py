# ngspice runs for the characteriser
import os
import subprocess
from pathlib import Path

import numpy as np

from . import CharacteriseError

MODELS = "ihp-sg13g2/libs.tech/ngspice"
OSDI = ("mosvar", "psp103", "psp103_nqs", "r3_cmc")
RUN_LIMIT_S = 300
RUNS = 0


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


# Write the same model set-up that signoff writes for a corner
def header(corner):
    models = pdk_root() / MODELS / "models"
    lines = [
        f"* {corner.name}: {corner.process}, {corner.vdd:g} V, {corner.temp:g} C, res {corner.res}",
        f".lib {models}/cornerMOSlv.lib mos_{corner.process}",
        f".lib {models}/cornerMOShv.lib mos_{corner.process}",
        f".lib {models}/cornerRES.lib res_{corner.res}",
        f".lib {models}/cornerCAP.lib cap_typ",
        f".lib {models}/cornerHBT.lib hbt_typ",
        f".lib {models}/cornerDIO.lib dio_{corner.process}",
        f".include {models}/sg13g2_bondpad.lib",
        ".option seed=1",
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
    ]
    lines += [f".param {key}={value:g}" for key, value in sorted(corner.params.items())]
    return "\n".join(lines) + "\n"


def spiceinit():
    osdi = pdk_root() / MODELS / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {osdi}/{name}.osdi" for name in OSDI]
    return "\n".join(lines) + "\n"


# Run one deck in its folder after removing the files that it is to write; keep and return its log
def execute(folder, deck, unlink=()):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("run.log", *unlink):
        (folder / name).unlink(missing_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "run.sp").write_text(deck)
    try:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                              text=True, stdin=subprocess.DEVNULL, timeout=RUN_LIMIT_S)
    except FileNotFoundError:
        raise CharacteriseError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise CharacteriseError(f"{folder}/run.sp: ngspice ran past {RUN_LIMIT_S} s") from None
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    failed = [line for line in log.splitlines()
              if ("error" in line.lower() and "no error" not in line.lower())
              or line.lower().startswith("warning")]
    if done.returncode != 0 or failed:
        reason = failed[0] if failed else f"exit {done.returncode}"
        raise CharacteriseError(f"{folder}/run.sp: ngspice failed ({reason.strip()})")
    return log


# Run one deck in its folder and read back every table that it wrote
def run(folder, deck, tables):
    global RUNS
    RUNS += 1
    execute(folder, deck, unlink=tables)
    return [read_table(Path(folder) / name) for name in tables]


# Read a wrdata table with its vector names on the first line
def read_table(path):
    if not path.is_file():
        raise CharacteriseError(f"{path}: ngspice wrote no table")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise CharacteriseError(f"{path}: table holds no points")
    names = lines[0].split()
    try:
        values = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError:
        raise CharacteriseError(f"{path}: garbled table line") from None
    if values.ndim != 2 or values.shape[1] != len(names) or not np.all(np.isfinite(values)):
        raise CharacteriseError(f"{path}: garbled table")
    return {name: values[:, index] for index, name in enumerate(names)}
