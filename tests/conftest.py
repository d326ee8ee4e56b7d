# Shared test fixtures
from pathlib import Path

import pytest

from ucml.cells import CELLS
from ucml.characterise import corners, logic_cells, read_config
from ucml.rules import Rules

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="session")
def rules():
    return Rules()


# Every cell drawn once into its own GDS
@pytest.fixture(scope="session")
def built(tmp_path_factory, rules):
    folder = tmp_path_factory.mktemp("cells")
    paths = {}
    for name, draw in CELLS.items():
        paths[name] = folder / f"{name}.gds"
        draw(rules).layout.write(str(paths[name]))
    return paths


# The signoff configuration with its locked part, its logic cells and the typical corner
@pytest.fixture(scope="session")
def config():
    return read_config(ROOT / "signoff" / "ucml.toml")


@pytest.fixture(scope="session")
def cells(config):
    return logic_cells(config)


@pytest.fixture(scope="session")
def typical(config):
    return corners(config)["typ_1p20V_25C"]
