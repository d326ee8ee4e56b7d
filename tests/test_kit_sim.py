# Kit bench against both libraries

import subprocess
import sys
from pathlib import Path

import pytest

from ucml.characterise import corners, libread, read_config, spice

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import kit
from bitstream import BenchError

DECK = ROOT / "benches" / "kit.sp"
EXTRACTED = ROOT / "build" / "extracted"
CELLS = ("ucml_bias", "ucml_buf_x1", "ucml_latch", "ucml_mux2", "sg13g2_buf_1", "sg13g2_dlhq_1", "sg13g2_mux2_1")
KIT_LIBRARY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{corner}.lib"

# A point of the kit's own tables: 18.6 ps from 20% to 80% and 23.4 fF
SLEW_NS = 0.0186
LOAD_PF = 0.0234
TOLERANCE = 0.10

# Edges of the deck against the kit's arcs: output pin, related pin, timing sense and table
KIT_ARCS = {
    "kb_r": ("sg13g2_buf_1", "X", "A", "positive_unate", "cell_rise"),
    "kb_f": ("sg13g2_buf_1", "X", "A", "positive_unate", "cell_fall"),
    "kl_r": ("sg13g2_dlhq_1", "Q", "GATE", "non_unate", "cell_rise"),
    "kl_f": ("sg13g2_dlhq_1", "Q", "GATE", "non_unate", "cell_fall"),
    "kmd_r": ("sg13g2_mux2_1", "X", "A0", "positive_unate", "cell_rise"),
    "kmd_f": ("sg13g2_mux2_1", "X", "A0", "positive_unate", "cell_fall"),
    "kmd1_r": ("sg13g2_mux2_1", "X", "A0", "positive_unate", "cell_rise"),
    "kmd1_f": ("sg13g2_mux2_1", "X", "A0", "positive_unate", "cell_fall"),
    "kms_rr": ("sg13g2_mux2_1", "X", "S", "positive_unate", "cell_rise"),
    "kms_ff": ("sg13g2_mux2_1", "X", "S", "positive_unate", "cell_fall"),
    "kms_fr": ("sg13g2_mux2_1", "X", "S", "negative_unate", "cell_rise"),
    "kms_rf": ("sg13g2_mux2_1", "X", "S", "negative_unate", "cell_fall"),
}
# The same edges of the ucml cells against the project's own Liberty
UCML_ARCS = {
    "ub_r": ("ucml_buf_x1", "Y", "A", "positive_unate", "cell_rise"),
    "ub_rn": ("ucml_buf_x1", "Y_N", "A", "negative_unate", "cell_fall"),
    "ub_f": ("ucml_buf_x1", "Y", "A", "positive_unate", "cell_fall"),
    "ub_fn": ("ucml_buf_x1", "Y_N", "A", "negative_unate", "cell_rise"),
    "ul_r": ("ucml_latch", "Q", "CLK", "non_unate", "cell_rise"),
    "ul_rn": ("ucml_latch", "Q_N", "CLK", "non_unate", "cell_fall"),
    "ul_f": ("ucml_latch", "Q", "CLK", "non_unate", "cell_fall"),
    "ul_fn": ("ucml_latch", "Q_N", "CLK", "non_unate", "cell_rise"),
    "umd_r": ("ucml_mux2", "Y", "A0", "positive_unate", "cell_rise"),
    "umd_rn": ("ucml_mux2", "Y_N", "A0", "negative_unate", "cell_fall"),
    "umd_f": ("ucml_mux2", "Y", "A0", "positive_unate", "cell_fall"),
    "umd_fn": ("ucml_mux2", "Y_N", "A0", "negative_unate", "cell_rise"),
}


def kit_deck(corner, cells=CELLS, **params):
    text = spice.header(corner)
    for cell in cells:
        path = EXTRACTED / f"{cell}.spice"
        if not path.is_file():
            pytest.fail(f"no extracted netlist {path}; run make cells")
        text += f".include {path}\n"
    deck = DECK.read_text().replace(".include benches/stream.inc", f".include {ROOT / 'benches' / 'stream.inc'}")
    overrides = "".join(f".param {name}={value}\n" for name, value in params.items())
    return text + deck.replace(".control", overrides + ".control", 1)


@pytest.fixture(scope="module")
def config():
    return read_config(ROOT / "signoff" / "ucml.toml")


@pytest.fixture(scope="module")
def table_runs(config, tmp_path_factory):
    found = {}
    for name in ("typ_1p20V_25C", "slow_1p08V_125C"):
        corner = corners(config)[name]
        folder = tmp_path_factory.mktemp(f"kit_{name}")
        print(f"running the kit deck at {name}, {SLEW_NS * 1e3:g} ps and {LOAD_PF * 1e3:g} fF")
        spice.run(folder, kit_deck(corner, tramp=f"{SLEW_NS}n", cload=f"{LOAD_PF}p"), [])
        found[name] = (corner, kit.read_raw((folder / "run.log").read_text()))
    return found


def timing(library, cell, pin, related, sense, kind):
    arcs = [arc for arc in library.child("cell", cell).child("pin", pin).children("timing")
            if arc.attributes.get("related_pin") == related and arc.attributes.get("timing_sense", sense) == sense]
    if len(arcs) != 1:
        raise AssertionError(f"{len(arcs)} arcs {related} to {pin} ({sense}) in {cell}")
    first, second, rows = libread.table(library, arcs[0].one(kind))
    return libread.lookup(first, second, rows, SLEW_NS, LOAD_PF)


@pytest.mark.parametrize("name", ["typ_1p20V_25C", "slow_1p08V_125C"])
def test_kit_delays_match_the_kit_library(table_runs, name):
    _, values = table_runs[name]
    library = libread.read(spice.pdk_root() / KIT_LIBRARY.format(corner=name))
    simulated, tabled = {}, {}
    for edge, (cell, pin, related, sense, kind) in KIT_ARCS.items():
        simulated[edge] = kit.number(values, edge) * 1e9
        tabled[edge] = timing(library, cell, pin, related, sense, kind)
        print(f"{name} {edge}: {simulated[edge] * 1e3:.1f} ps simulated, {tabled[edge] * 1e3:.1f} ps in the kit's Liberty")
    for edge in KIT_ARCS:
        assert simulated[edge] == pytest.approx(tabled[edge], rel=TOLERANCE), edge

    # Rise and fall of each arc in the same order as the kit's tables
    for rise, fall in (("kb_r", "kb_f"), ("kl_r", "kl_f"), ("kmd_r", "kmd_f"), ("kms_rr", "kms_ff"), ("kms_fr", "kms_rf")):
        assert (simulated[rise] > simulated[fall]) == (tabled[rise] > tabled[fall]), (rise, fall)


@pytest.mark.parametrize("name", ["typ_1p20V_25C", "slow_1p08V_125C"])
def test_ucml_delays_match_the_characterised_library(table_runs, name):
    _, values = table_runs[name]
    library = libread.read(ROOT / "lib" / f"ucml_{name}.lib")
    for edge, (cell, pin, related, sense, kind) in UCML_ARCS.items():
        # The Liberty keeps the slowest side state, so take the slower of A1 = 0 and A1 = 1 for the mux
        states = [edge, edge.replace("umd_", "umd1_")] if edge.startswith("umd_") else [edge]
        simulated = max(kit.number(values, state) for state in states) * 1e9
        tabled = timing(library, cell, pin, related, sense, kind)
        print(f"{name} {edge}: {simulated * 1e3:.1f} ps in the kit bench, {tabled * 1e3:.1f} ps in the Liberty")
        assert simulated == pytest.approx(tabled, rel=TOLERANCE), edge


def test_kit_buffer_power_by_hand(table_runs):
    # Every output bit toggles at 4 Gb/s: two transitions a cycle of 0.5 ns, each with its internal energy, and the
    # load charged from VDD once a cycle
    corner, values = table_runs["typ_1p20V_25C"]
    library = libread.read(spice.pdk_root() / KIT_LIBRARY.format(corner="typ_1p20V_25C"))
    power = library.child("cell", "sg13g2_buf_1").child("pin", "X").one("internal_power")
    energy = 0.0
    for kind in ("rise_power", "fall_power"):
        first, second, rows = libread.table(library, power.one(kind))
        energy += libread.lookup(first, second, rows, SLEW_NS, LOAD_PF) * 1e-12
    energy += LOAD_PF * 1e-12 * corner.vdd ** 2
    hand = energy * 2e9 * 1e6
    simulated = figures_of(values, corner)["sg13g2_buf_1_uw_4g"]
    print(f"sg13g2_buf_1 at 4 Gb/s: {simulated:.2f} uW simulated, {hand:.2f} uW from its Liberty by hand")
    assert simulated == pytest.approx(hand, rel=0.2)


def figures_of(values, corner):
    found = {}
    for line in kit.delay_figures(values, corner.vdd):
        name, value = line.split(" = ")
        found[name] = float(value)
    return found


def test_missing_kit_netlist_stops_the_run(config, tmp_path):
    corner = corners(config)["typ_1p20V_25C"]
    cells = tuple(cell for cell in CELLS if cell != "sg13g2_dlhq_1")
    (tmp_path / ".spiceinit").write_text(spice.spiceinit())
    (tmp_path / "run.sp").write_text(kit_deck(corner, cells=cells, cload="5f"))
    print("running the kit deck without the sg13g2_dlhq_1 netlist")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    with pytest.raises(BenchError, match="no mode line.*sg13g2_dlhq_1"):
        kit.read_raw(done.stdout + done.stderr)
