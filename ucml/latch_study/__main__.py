# Latch sizing study
import argparse
import sys

from ..upset.variants import ROOT
from . import VARIANTS, LatchStudyError
from .layout import FOLDER
from .study import command_line, run


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="python -m ucml.latch_study")
    parser.add_argument("--variant", action="append", default=[], help=f"one of {', '.join(VARIANTS)}; default all")
    parser.add_argument("--corner", action="append", default=[], help="a locked corner; default all")
    parser.add_argument("--jobs", type=int, default=0, help="workers; default the usable cores")
    parser.add_argument("--out", default=str(ROOT / "doc" / "latch_sizing.md"))
    parser.add_argument("--extracted", default=str(ROOT / "build" / "extracted"),
                        help="main build's extracted netlists")
    parser.add_argument("--build", default=str(FOLDER), help="folder of the variants and runs")
    args = parser.parse_args(argv)
    try:
        run(args.variant, args.corner, args.out, args.jobs, args.extracted, args.build, command_line(argv))
    except LatchStudyError as error:
        print(f"latch study stopped: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
