# Shared test fixtures
import pytest

from ucml.cells import CELLS
from ucml.rules import Rules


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
