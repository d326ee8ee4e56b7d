# Latch variants drawn, with their own CDL, and extracted
import shutil
from pathlib import Path

import klayout.db as db

from ..cells import two_level, ucml_latch
from ..lef import write_cell_lef, write_site_lef
from ..rules import KitError, RuleError, Rules
from ..sizing import TAIL_UNIT
from ..upset.errors import UpsetError
from ..upset.variants import CONFIG, LIMITS, ROOT, _config, _extract, _fresh, _main_config
from . import LatchStudyError, half_widths, say

CELL = "ucml_latch"
COMMAND = "python -m ucml.latch_study"
FOLDER = ROOT / "build" / "latch_study"
# Netlists of the main build that every variant's benches include beside its own latch
SHARED = ("ucml_bias", "ucml_buf_x1", "sg13g2_dlhq_1")


def um(nm):
    return f"{nm / 1000:g}u"


def _mos(name, drain, gate, source, width, fingers, length):
    return f"{name} {drain} {gate} {source} VSS sg13_lv_nmos w={um(width)} l={um(length)} ng={fingers}"


def cdl_text(name, sizes, command=COMMAND):
    """CDL of a latch of the given sizes, in the form of the committed ucml_latch schematic."""
    (data, data_n), (hold_n, hold), (clock, clock_n) = (half_widths(sizes[part]) for part in ("data", "hold", "clock"))
    lengths = {part: sizes[part]["length"] for part in ("data", "hold", "clock")}
    tail_width = TAIL_UNIT["fingers"] * TAIL_UNIT["finger_width"]
    load = sizes["load"]
    lines = [
        f"* {CELL}, variant {name} of the latch sizing study, written by {command}",
        f".SUBCKT {CELL} D D_N CLK CLK_N Q Q_N VBN VDD VSS",
        "* data pair, steering while CLK is high",
        _mos("MD", "Q_N", "D", "SD", *data, lengths["data"]),
        _mos("MDN", "Q", "D_N", "SD", *data_n, lengths["data"]),
        "* hold pair, cross-coupled, steering while CLK is low",
        _mos("MHN", "Q", "Q_N", "SH", *hold_n, lengths["hold"]),
        _mos("MH", "Q_N", "Q", "SH", *hold, lengths["hold"]),
        "* clock pair",
        _mos("MC", "SD", "CLK", "TAIL", *clock, lengths["clock"]),
        _mos("MCN", "SH", "CLK_N", "TAIL", *clock_n, lengths["clock"]),
        f"* tail, {_count(sizes['tail_units'])} bias units",
    ]
    lines += [_mos(f"MT{unit}", "TAIL", "VBN", "VSS", tail_width, TAIL_UNIT["fingers"], TAIL_UNIT["length"])
              for unit in range(1, sizes["tail_units"] + 1)]
    lines += [
        "* loads",
        f"XRQ Q VDD VSS rppd w={um(load['width'])} l={um(load['length'])}",
        f"XRQN Q_N VDD VSS rppd w={um(load['width'])} l={um(load['length'])}",
        ".ENDS",
    ]
    return "\n".join(lines) + "\n"


def _count(number):
    words = {1: "one", 2: "two", 3: "three", 4: "four", 5: "five", 6: "six", 7: "seven", 8: "eight"}
    return words.get(number, str(number))


def draw(rules, sizes):
    return two_level.draw(rules, None, CELL, sizes, ucml_latch.PARTS, ucml_latch.LOWER_PINS,
                          ucml_latch.UPPER_PINS, ucml_latch.OUTPUTS)


def check_shared(extracted):
    """Return the main build's netlists that the benches include, and stop on any that is missing."""
    found = {}
    for name in SHARED:
        path = Path(extracted) / f"{name}.spice"
        if not path.is_file():
            raise LatchStudyError(f"{path}: no extracted netlist (run make cells)")
        if not path.read_text(errors="replace").startswith(f"* {name}, extracted by"):
            raise LatchStudyError(f"{path}: not a netlist that signoff extract wrote for {name}")
        found[name] = path.resolve()
    return found


def build(variant, shared, folder=None, cores=1, cdl=None, report=say):
    """Draw a variant into its own project folder, write its CDL and extract it; return its extracted folder.

    The folder also receives a copy of the main build's ucml_bias netlist, so that the characteriser's decks find
    the fixture beside the variant's latch."""
    try:
        rules = Rules()
    except (KitError, RuleError) as error:
        raise LatchStudyError(str(error)) from None
    try:
        main = _main_config()
        folder = _fresh(Path(folder) if folder else FOLDER / variant.name, variant.name)
    except UpsetError as error:
        raise LatchStudyError(str(error)) from None

    # Draw the latch and its LEF
    report(f"variant {variant.name}: drawing {CELL}")
    try:
        canvas = draw(rules, variant.sizes)
    except (ValueError, KeyError) as error:
        raise LatchStudyError(f"variant {variant.name}: {CELL} cannot be drawn ({error})") from None
    for directory in ("build/gds", "lef", "cdl", "signoff"):
        (folder / directory).mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    canvas.layout.write(str(folder / "build" / "gds" / f"{CELL}.gds"), options)
    write_cell_lef(canvas, folder / "lef" / f"{CELL}.lef")
    write_site_lef(rules, folder / "lef" / "ucml_site.lef")

    # Write the schematic from the sizes, and the configuration with the locked limits
    (folder / "cdl" / f"{CELL}.cdl").write_text(cdl if cdl is not None else cdl_text(variant.name, variant.sizes))
    (folder / LIMITS).symlink_to(ROOT / LIMITS)
    (folder / CONFIG).write_text(_config(main, [CELL]))

    # Extract from the variant's own root
    report(f"variant {variant.name}: extracting {CELL}")
    extracted = folder / "build" / "extracted"
    try:
        _extract(folder, [CELL], cores, rules, variant.name)
    except UpsetError as error:
        shutil.rmtree(extracted, ignore_errors=True)
        raise LatchStudyError(str(error)) from None
    path = extracted / f"{CELL}.spice"
    if not path.is_file() or not path.read_text(errors="replace").startswith(f"* {CELL}, extracted by"):
        raise LatchStudyError(f"variant {variant.name}: signoff extract wrote no {CELL}.spice")
    shutil.copyfile(shared["ucml_bias"], extracted / "ucml_bias.spice")
    return extracted
