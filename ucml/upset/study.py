# Set-up and figures of the upset runs
from dataclasses import dataclass
from pathlib import Path

from ..characterise import CharacteriseError, corners as locked_corners, read_config
from . import STATED_FC, charge_passes, least_charge
from . import nets as netlists
from .errors import UpsetError
from .hold import Library
from .strikes import targets as find_targets


@dataclass
class Setup:
    config: dict
    corners: list
    targets: list
    buffer: object
    libraries: dict


# Liberty file of each corner, from the corners that the project's configuration repeats with their lib
def library_paths(config, root):
    found = {}
    for entry in config.get("corner", []):
        if "lib" in entry and "process" not in entry:
            paths = entry["lib"] if isinstance(entry["lib"], list) else [entry["lib"]]
            if len(paths) != 1:
                raise UpsetError(f"corner {entry['name']} has {len(paths)} Liberty files, expected one")
            found[entry["name"]] = Path(root) / paths[0]
    return found


def load(config_path, netlist_paths, corner_names=(), cell_names=(), root="."):
    """Read everything that the runs need, and stop before any run on an input that cannot be used."""
    try:
        config = read_config(config_path)
        locked = locked_corners(config)
    except CharacteriseError as error:
        raise UpsetError(str(error)) from None
    chosen = list(corner_names) or list(locked)
    unknown = [name for name in chosen if name not in locked]
    if unknown:
        raise UpsetError(f"corner {unknown[0]} is not a locked corner ({', '.join(locked)})")
    paths = library_paths(config, root)
    libraries = {}
    for name in chosen:
        if name not in paths:
            raise UpsetError(f"corner {name} has no Liberty file in {config_path}")
        libraries[name] = Library(paths[name])

    subcircuits = {}
    for path in netlist_paths:
        subcircuits.update(netlists.read(path))
    targets, buffer = find_targets(config, subcircuits, libraries, cell_names)
    return Setup(config, [locked[name] for name in chosen], targets, buffer, libraries)


# Figures

def net_results(results):
    """Group case results by (corner, cell, net)."""
    grouped = {}
    for case, result in results.items():
        grouped.setdefault((case.corner, case.cell, case.net), []).append(result)
    return grouped


def figures(results, targets, corner, stated=STATED_FC):
    """Fraction of struck nets above the stated charge and the count of storage nets upset, at one corner."""
    grouped = net_results(results)
    struck, passed, storage_upsets, below = 0, 0, 0, []
    for target in targets:
        for net in target.struck:
            own = grouped.get((corner, target.name, net))
            if not own:
                raise UpsetError(f"{target.name} net {net} has no strike result at {corner}")
            struck += 1
            holds = charge_passes(least_charge(own), stated)
            passed += holds
            if not holds:
                below.append(f"{target.name} {net}")
                storage_upsets += net in target.storage_nets()
    if not struck:
        raise UpsetError(f"no struck net at {corner}")
    return {"fraction_pct": 100.0 * passed / struck, "storage_upsets": storage_upsets, "nets": struck,
            "below": below}
