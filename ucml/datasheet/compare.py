# Compare a committed datasheet file with its build at three significant figures
import argparse
import sys
from pathlib import Path

from . import NUMBER, DatasheetError, differs


def _read(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    return path.read_text().splitlines()


# List every line whose text or numbers differ, as (line number, what differs)
def differences(committed, built):
    found = []
    for number, (old, new) in enumerate(zip(committed, built), start=1):
        if NUMBER.sub("#", old) != NUMBER.sub("#", new):
            found.append((number, f"text differs\n  committed: {old}\n  built:     {new}"))
            continue
        for first, second in zip(NUMBER.findall(old), NUMBER.findall(new)):
            if differs(float(first), float(second)):
                found.append((number, f"committed {first}, built {second}\n  {new}"))
    if len(committed) != len(built):
        found.append((min(len(committed), len(built)) + 1,
                      f"the committed file has {len(committed)} lines, the built one {len(built)}"))
    return found


def compare(committed, built):
    found = differences(_read(committed), _read(built))
    for number, text in found:
        print(f"{committed}:{number}: {text}")
    print(f"{committed} {'differs from' if found else 'matches'} {built} at three significant figures"
          + f" ({len(found)} lines)" * bool(found))
    return not found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ucml.datasheet.compare")
    parser.add_argument("files", nargs="+", metavar="COMMITTED BUILT")
    args = parser.parse_args(argv)
    if len(args.files) % 2:
        parser.error("give the files in pairs, each committed file before its build")
    status = 0
    for committed, built in zip(args.files[0::2], args.files[1::2]):
        try:
            if not compare(committed, built):
                status = max(status, 1)
        except DatasheetError as error:
            print(f"error: {error}", file=sys.stderr)
            status = 2
    return status


if __name__ == "__main__":
    sys.exit(main())
