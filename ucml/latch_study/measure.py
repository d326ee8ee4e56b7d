# Held swing, tail current and the delay beside the kit's latch
import math
import re
from pathlib import Path

from ..characterise import CharacteriseError, spice
from ..upset.variants import ROOT
from . import LatchStudyError

LATCH_BENCH = ROOT / "benches" / "latch.sp"
ECHO = re.compile(r"^(\w+) = (\S*)\s*$")

# Lines that benches/latch.sp prints for each figure
LATCH_FIGURES = {"rl_ohm": 1, "held_mv": 2, "swing_mv": 4, "swing_ratio": 4, "itail_ua": 4}
KIT_EDGES = {"ucml_latch": ("ul_r", "ul_rn", "ul_f", "ul_fn"), "sg13g2_dlhq_1": ("kl_r", "kl_f")}
KIT_LOADS = (5e-15, 20e-15)
LONGEST_DELAY = 2e-9


def read_figures(log, expected, what):
    """Read the name = value lines of a run, each name exactly as often as expected."""
    found = {name: [] for name in expected}
    for line in log.splitlines():
        match = ECHO.match(line.strip())
        if not match or match.group(1) not in expected:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise LatchStudyError(f"{what}: {name} is {text!r}, not a number") from None
        if not math.isfinite(value):
            raise LatchStudyError(f"{what}: {name} is {text!r}, not a finite number")
        found[name].append(value)
    for name, count in expected.items():
        if len(found[name]) != count:
            raise LatchStudyError(f"{what}: the run printed {len(found[name])} values of {name}, expected {count}")
    return found


def _includes(paths):
    return [f".include {Path(path).resolve()}" for path in paths]


def _execute(folder, text, what):
    try:
        return spice.execute(folder, text)
    except CharacteriseError as error:
        raise LatchStudyError(f"{what}: {error}") from None


def held(folder, latch, shared, corner, bench=LATCH_BENCH):
    """Held differential, swing and tail current of a latch, from the project's latch bench."""
    what = f"latch bench at {corner.name}"
    if not Path(bench).is_file():
        raise LatchStudyError(f"{bench}: no latch bench")
    lines = [f"* latch study: {Path(bench).name} on {latch} at {corner.name}", spice.header(corner)]
    lines += _includes([latch, shared["ucml_bias"], shared["ucml_buf_x1"]])
    log = _execute(folder, "\n".join(lines) + "\n" + Path(bench).read_text(), what)
    return latch_figures(log, what)


def latch_figures(log, what="latch bench"):
    found = read_figures(log, LATCH_FIGURES, what)
    return {"held_mv": min(found["held_mv"]), "swing_mv": min(found["swing_mv"]),
            "swing_ratio": min(found["swing_ratio"]), "itail_ua": (min(found["itail_ua"]), max(found["itail_ua"]))}


def kit_deck(latch, shared, corner, load):
    # The latch part of the kit bench: ideal 30 ps ramps, ucml pins at the legal levels, kit pins rail to rail
    lines = [f"* latch study: ucml_latch beside sg13g2_dlhq_1 at {corner.name}, {load * 1e15:g} fF on each output",
             spice.header(corner)]
    lines += _includes([latch, shared["ucml_bias"], shared["sg13g2_dlhq_1"]])
    lines += [
        f".param cload = {load:.6g}",
        ".param tramp = 30p",
        ".param tedge = {tramp / 0.6}",
        ".param hi = {vdd - level_high} lo = {vdd - level_low}",
        "vdd VDD 0 {vdd}",
        "vss VSS 0 0",
        "iref VDD IREF 50u",
        "xbias IREF VBN VDD VSS ucml_bias",
        ".nodeset v(VBN)=0.5 v(IREF)=0.5",
        "vsul VSSUL 0 0",
        "vdkl VDDKL 0 {vdd}",
        ".func ucml(f) {lo + f * (hi - lo)}",
        ".func ucmln(f) {hi - f * (hi - lo)}",
        ".func rb(t) {t - tedge / 2}",
        ".func re(t) {t + tedge / 2}",
        "* transparent with D = 0, holding from 1 ns while D rises at 2 ns, Q rises when CLK rises at 3 ns; holding",
        "* from 5 ns while D falls at 6 ns, Q falls when CLK rises at 7 ns; holding from 9 ns",
        "vfd FD 0 pwl(0 0 {rb(2n)} 0 {re(2n)} 1 {rb(6n)} 1 {re(6n)} 0)",
        "vfc FC 0 pwl(0 1 {rb(1n)} 1 {re(1n)} 0 {rb(3n)} 0 {re(3n)} 1 {rb(5n)} 1 {re(5n)} 0 {rb(7n)} 0 {re(7n)} 1",
        "+ {rb(9n)} 1 {re(9n)} 0)",
        "bud UD 0 v = ucml(v(FD))",
        "budn UD_N 0 v = ucmln(v(FD))",
        "buc UC 0 v = ucml(v(FC))",
        "bucn UC_N 0 v = ucmln(v(FC))",
        "xul UD UD_N UC UC_N ULQ ULQ_N VBN VDD VSSUL ucml_latch",
        "culq ULQ 0 {cload}",
        "culqn ULQ_N 0 {cload}",
        "bkd KD 0 v = {vdd} * v(FD)",
        "bkc KC 0 v = {vdd} * v(FC)",
        "xkl KLQ KD KC VDDKL VSS sg13g2_dlhq_1",
        "cklq KLQ 0 {cload}",
        "bklh KLH 0 v = v(KLQ) - {vdd / 2}",
        ".control",
        "op",
        "let ulrest = (v(ULQ) + v(ULQ_N)) / 2",
        'set ulmid = "$&ulrest"',
        "tran 2p 10n 0 10p",
        "meas tran ul_r trig v(FC) val=0.5 td=2.5n rise=1 targ v(ULQ) val=$ulmid td=2.5n rise=1",
        "meas tran ul_rn trig v(FC) val=0.5 td=2.5n rise=1 targ v(ULQ_N) val=$ulmid td=2.5n fall=1",
        "meas tran ul_f trig v(FC) val=0.5 td=6.5n rise=1 targ v(ULQ) val=$ulmid td=6.5n fall=1",
        "meas tran ul_fn trig v(FC) val=0.5 td=6.5n rise=1 targ v(ULQ_N) val=$ulmid td=6.5n rise=1",
        "meas tran kl_r trig v(FC) val=0.5 td=2.5n rise=1 targ v(KLH) val=0 td=2.5n rise=1",
        "meas tran kl_f trig v(FC) val=0.5 td=6.5n rise=1 targ v(KLH) val=0 td=6.5n fall=1",
    ]
    lines += [f'echo "{edge} = $&{edge}"' for edges in KIT_EDGES.values() for edge in edges]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def kit_delay(folder, latch, shared, corner, loads=KIT_LOADS):
    """CLK to Q of the latch over GATE to Q of sg13g2_dlhq_1, worst edges of each, at each load."""
    found = {}
    for load in loads:
        what = f"kit latch delay at {corner.name}, {load * 1e15:g} fF"
        log = _execute(folder, kit_deck(latch, shared, corner, load), what)
        found[load] = kit_figures(log, what)
    return found


def kit_figures(log, what="kit latch delay"):
    edges = {edge: 1 for names in KIT_EDGES.values() for edge in names}
    found = read_figures(log, edges, what)
    worst = {}
    for cell, names in KIT_EDGES.items():
        delays = [found[name][0] for name in names]
        strange = [(name, delay) for name, delay in zip(names, delays) if not 0 < delay < LONGEST_DELAY]
        if strange:
            name, delay = strange[0]
            raise LatchStudyError(f"{what}: {cell} edge {name} took {delay * 1e12:.1f} ps, outside 0 to "
                                  f"{LONGEST_DELAY * 1e12:.0f} ps")
        worst[cell] = max(delays)
    return {"ucml_ps": worst["ucml_latch"] * 1e12, "kit_ps": worst["sg13g2_dlhq_1"] * 1e12,
            "ratio": worst["ucml_latch"] / worst["sg13g2_dlhq_1"]}
