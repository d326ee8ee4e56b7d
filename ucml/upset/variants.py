# Layout variants
import argparse
import json
import os
import shutil
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from ..cells import CELLS
from ..lef import write_cell_lef, write_site_lef
from ..rules import KitError, RuleError, Rules
from .errors import UpsetError

ROOT = Path(__file__).resolve().parents[2]
CONFIG = Path("signoff/ucml.toml")
LIMITS = Path("signoff/ucml.limits.toml")
VARIANTS = ROOT / "build" / "upset" / "variants"
MARK = ".variant"

# A cell that extracts in a few seconds alone may take minutes when the machine is busy
TIMEOUT_S = 900


@dataclass
class Variant:
    name: str
    ring: bool
    multiplier: int
    folder: Path
    gds: dict = field(default_factory=dict)
    spice: dict = field(default_factory=dict)


def variant_name(ring, multiplier):
    return f"{'ring' if ring else 'noring'}_x{multiplier}"


def build_variant(ring=True, multiplier=1, cells=None, folder=None, cores=2):
    """Draw and extract the cells with the ring drawn or left out and the pair spacing multiplied."""
    name = variant_name(ring, multiplier)
    main = _main_config()
    library = main.get("library", {}).get("cells", [])
    cells = list(cells or library)
    unknown = [cell for cell in cells if cell not in CELLS or cell not in library]
    if unknown:
        raise UpsetError(f"variant {name}: cell {unknown[0]} is not a drawn cell of {CONFIG}")
    try:
        rules = Rules(ring=ring, multiplier=multiplier)
    except (KitError, RuleError) as error:
        raise UpsetError(f"variant {name}: {error}") from None
    folder = _fresh(Path(folder) if folder else VARIANTS / name, name)
    variant = Variant(name, ring, multiplier, folder)

    # Draw every cell with its LEF
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    for directory in ("build/gds", "lef", "signoff"):
        (folder / directory).mkdir(parents=True, exist_ok=True)
    for cell in cells:
        print(f"variant {name}: drawing {cell}", flush=True)
        try:
            canvas = CELLS[cell](rules)
        except ValueError as error:
            raise UpsetError(f"variant {name}: {cell} cannot be drawn ({error})") from None
        path = folder / "build" / "gds" / f"{cell}.gds"
        canvas.layout.write(str(path), options)
        write_cell_lef(canvas, folder / "lef" / f"{cell}.lef")
        variant.gds[cell] = path
    write_site_lef(rules, folder / "lef" / "ucml_site.lef")

    # Link the schematics and the locked limits, and write the variant's own configuration
    (folder / "cdl").symlink_to(ROOT / "cdl", target_is_directory=True)
    (folder / LIMITS).symlink_to(ROOT / LIMITS)
    (folder / CONFIG).write_text(_config(main, cells))

    # Extract the cells, from the variant's own root
    print(f"variant {name}: extracting {' '.join(cells)}", flush=True)
    try:
        output = _extract(folder, cells, cores, rules, name)
    except UpsetError:
        # Drop the netlists of the cells that did match, so that no part of a failed variant is read as a result
        shutil.rmtree(folder / "build" / "extracted", ignore_errors=True)
        raise
    for cell in cells:
        path = folder / "build" / "extracted" / f"{cell}.spice"
        if not path.is_file() or not path.read_text(errors="replace").startswith(f"* {cell}, extracted by"):
            raise UpsetError(f"variant {name}: signoff extract wrote no {cell}.spice:\n{output}")
        variant.spice[cell] = path
    return variant


def _main_config():
    try:
        return tomllib.loads((ROOT / CONFIG).read_text())
    except (OSError, ValueError) as error:
        raise UpsetError(f"cannot read {CONFIG}: {error}") from None


# Empty a folder that an earlier variant build wrote, and refuse any other
def _fresh(folder, name):
    folder = folder.resolve()
    if folder.exists():
        if any(folder.iterdir()) and not (folder / MARK).exists():
            raise UpsetError(f"variant {name}: {folder} holds files that no variant build wrote; give another folder")
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / MARK).write_text(f"{name}\n")
    return folder


# Configuration with the main library's ports, and the variant's GDS and LEF
def _config(main, cells):
    library = main["library"]
    ports = {entry["name"]: entry["ports"] for entry in main.get("cell", []) if "ports" in entry}
    lines = [
        f"include = {json.dumps(str(LIMITS))}",
        "",
        "[library]",
        f"cells = {json.dumps(cells)}",
        'layout = "build/gds/{cell}.gds"',
        'schematic = "cdl/{cell}.cdl"',
        'lef = ["lef/{cell}.lef", "lef/ucml_site.lef"]',
        f"row = {json.dumps(library.get('row', False))}",
    ]
    for cell in cells:
        lines += ["", "[[cell]]", f"name = {json.dumps(cell)}"]
        if cell in ports:
            lines.append(f"ports = {json.dumps(ports[cell])}")
    return "\n".join(lines) + "\n"


def _extract(folder, cells, cores, rules, name):
    command = shutil.which("signoff")
    if command is None:
        raise UpsetError(f"variant {name}: signoff is not on the PATH")
    environment = dict(os.environ, PDK_ROOT=str(rules.kit_dir.parent))
    try:
        done = subprocess.run([command, "extract", str(CONFIG), *cells, "-j", str(cores)], cwd=folder,
                              env=environment, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise UpsetError(f"variant {name}: signoff extract took more than {TIMEOUT_S} s") from None
    output = "\n".join(part.strip() for part in (done.stdout, done.stderr) if part.strip())
    if done.returncode != 0:
        raise UpsetError(f"variant {name}: signoff extract failed (exit {done.returncode}):\n{output}")
    return output


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ucml.upset.variants")
    parser.add_argument("--no-ring", dest="ring", action="store_false", help="leave the guard rings out")
    parser.add_argument("--multiplier", type=int, default=1, choices=(1, 2, 3))
    parser.add_argument("--folder", help=f"default {VARIANTS.relative_to(ROOT)}/NAME")
    parser.add_argument("-j", dest="cores", type=int, default=2)
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args(argv)
    try:
        variant = build_variant(args.ring, args.multiplier, args.cells, args.folder, args.cores)
    except UpsetError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for cell, path in variant.spice.items():
        print(f"variant {variant.name}: {cell} extracted to {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
