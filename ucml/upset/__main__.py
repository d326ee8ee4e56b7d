# Upset bench and study
import argparse
import os
import sys
import time
from pathlib import Path

from . import STATED_FC
from .errors import UpsetError
from .strikes import Runner, calibrations, case_list, strike_all, usable_cores
from .study import figures, load

CONFIG = "signoff/ucml.toml"


def environment(name):
    value = os.environ.get(name, "").strip()
    if not value:
        raise UpsetError(f"{name} is not set; the bench runs under signoff run or signoff sim")
    return value


# One strike at the stated charge on every net, state and time of one corner, as signoff's upset bench
def bench(args):
    corner = environment("SIGNOFF_CORNER")
    header = Path(environment("SIGNOFF_HEADER"))
    netlist = Path(environment("SIGNOFF_NETLIST"))
    folder = Path(environment("SIGNOFF_DIR")) / "runs"
    for path in (header, netlist):
        if not path.is_file():
            raise UpsetError(f"{path} does not exist")
    setup = load(args.config, [netlist], [corner])
    vdd = float(environment("SIGNOFF_VDD"))
    if abs(vdd - setup.corners[0].vdd) > 1e-9:
        raise UpsetError(f"signoff runs {corner} at {vdd:g} V, the configuration at {setup.corners[0].vdd:g} V")

    jobs = args.jobs or usable_cores()
    runner = Runner(folder, jobs, {corner: [header.resolve(), netlist.resolve()]})
    cases = case_list(setup.targets, setup.corners)
    print(f"upset bench at {corner}: {len(setup.targets)} cells, "
          f"{sum(len(target.struck) for target in setup.targets)} nets, {len(cases)} strikes of "
          f"{args.charge:g} fC on {jobs} workers", flush=True)
    begin = time.time()
    found = calibrations(runner, setup.targets, setup.buffer, setup.corners, setup.libraries)
    for (cell, _, stored), calibration in sorted(found.items()):
        print(f"| {cell} stored {stored}: hold {calibration.hold * 1e12:.1f} ps at data slew "
              f"{calibration.data_slew * 1e12:.1f} ps and clock slew {calibration.clock_slew * 1e12:.1f} ps")
    outcomes = strike_all(runner, setup.targets, setup.buffer, setup.corners,
                          {case: args.charge for case in cases}, found)

    # Print each strike, then the figures
    for case in cases:
        outcome = outcomes[case]
        verdict = "upset" if outcome.upset else "held"
        print(f"| {case.label()} | {verdict} | margin {outcome.margin * 1e3:.1f} mV of half swing "
              f"{outcome.swing * 5e2:.1f} mV")
    results = {case: ("fail" if outcomes[case].upset else "pass", args.charge) for case in cases}
    summary = figures(results, setup.targets, corner, args.charge)
    for net in summary["below"]:
        print(f"| upset by {args.charge:g} fC: {net}")
    seconds = time.time() - begin
    print(f"| {runner.runs} runs in {runner.processes} ngspice processes, {seconds:.0f} s, "
          f"{runner.cpu() / 60:.2f} core-minutes, {runner.cpu() / max(runner.runs, 1):.2f} core-seconds a run")
    print(f"fraction_pct = {summary['fraction_pct']:.4g}")
    print(f"storage_upsets = {summary['storage_upsets']}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ucml.upset")
    commands = parser.add_subparsers(dest="command", required=True)
    one = commands.add_parser("bench", help="one strike at the stated charge, as signoff's upset bench")
    one.add_argument("--config", default=CONFIG)
    one.add_argument("--charge", type=float, default=STATED_FC)
    one.add_argument("--jobs", type=int, default=0)
    full = commands.add_parser("study", help="critical charges, spacing and variants into doc/upset.md")
    full.add_argument("--config", default=CONFIG)
    full.add_argument("--extracted", default="build/extracted")
    full.add_argument("--gds", default="build/gds")
    full.add_argument("--out", default="build/upset")
    full.add_argument("--doc", default="doc/upset.md")
    full.add_argument("--corner", action="append", default=[])
    full.add_argument("--cell", action="append", default=[])
    full.add_argument("--variant", action="append", default=None,
                      help="ring_x2, ring_x3, noring_x1 ...; default: every one of the table")
    full.add_argument("--jobs", type=int, default=0)
    args = parser.parse_args(argv)
    try:
        if args.command == "bench":
            return bench(args)
        from .report import study
        return study(args)
    except UpsetError as error:
        print(f"upset {args.command} stopped: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
