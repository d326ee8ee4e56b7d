# Input capacitance check of the Liberty
import os
import re
import shutil
from pathlib import Path

import pytest

from ucml.characterise import corners, logic_cells, plain_cells, read_config
from ucml.views import capacitance as check

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "capacitance"
CONFIG = ROOT / "signoff" / "ucml.toml"
EXTRACTED = ROOT / "build" / "extracted"
LIBRARIES = [ROOT / "lib" / f"ucml_{corner}.lib"
             for corner in ("typ_1p20V_25C", "slow_1p08V_125C", "slowlowres_1p08V_125C")]
JOBS = min(2, len(os.sched_getaffinity(0)))
TYPICAL = (CASES / "typ.lib").read_text()


def extracted_netlists():
    missing = [name for name in ("ucml_buf_x1", "ucml_bias", "ucml_tap", "ucml_latch", "ucml_mux2")
               if not (EXTRACTED / f"{name}.spice").is_file()]
    if missing:
        pytest.fail(f"no extracted netlist of {', '.join(missing)} in {EXTRACTED}: run make cells")
    return EXTRACTED


def variant(tmp_path, old, new, name="ucml_typ_1p20V_25C.lib"):
    assert TYPICAL.count(old) >= 1, f"{old!r} is not in the typical case"
    path = tmp_path / name
    path.write_text(TYPICAL.replace(old, new, 1))
    return path


def run(paths, tmp_path, extracted=None):
    extracted = extracted or extracted_netlists()
    return check.check([str(path) for path in paths], CONFIG, extracted, tmp_path / "runs", JOBS)


# Tolerance

@pytest.mark.parametrize("ratio, expected", [
    (1 + check.TOLERANCE - 1e-3, True),
    (1 + check.TOLERANCE + 1e-3, False),
    (1 - check.TOLERANCE + 1e-3, True),
    (1 - check.TOLERANCE - 1e-3, False),
    (0.5, False),
    (2.0, False),
])
def test_tolerance_edges(ratio, expected):
    simulated = 23.9e-15
    print(f"Liberty over simulated {ratio:.4f}: expected {'agree' if expected else 'disagree'}")
    assert check.agrees(ratio * simulated, simulated) is expected


def test_no_simulated_capacitance_never_agrees():
    assert not check.agrees(0.0, 0.0)
    assert not check.agrees(-1e-15, -1e-15)


# Function reader

def test_function_of_mux2():
    tree = check.parse_function("(S & A1) | (!S & A0)", ["A0", "A1", "S"])
    for a0 in (0, 1):
        for a1 in (0, 1):
            for s in (0, 1):
                assert check.evaluate(tree, {"A0": a0, "A1": a1, "S": s}) == (a1 if s else a0)
    assert check.side_states(["A0", "A1", "S"], {"Y": tree}, "S") == [{"A0": 0, "A1": 1}, {"A0": 1, "A1": 0}]


@pytest.mark.parametrize("text", ["(S & A1", "S & & A0", "S A0", "S & B", "S % A0", ""])
def test_garbled_function_fails(text):
    with pytest.raises(check.CapacitanceError):
        check.parse_function(text, ["A0", "A1", "S"])


# Measures and results without ngspice

# Write the log that ngspice would print for the given capacitance of each run and side
def fake_log(cell, corner, runs, capacitances):
    _, measures = check.logic_deck(cell, corner, [], runs)
    window = corner.high - corner.low
    lines = []
    for index, meaning in enumerate(measures.meanings):
        number, kind = meaning[0], meaning[1]
        if kind == "level":
            _, _, name, moment = meaning
            wanted = dict(runs[number].expect)[moment]
            true = name if name in wanted else next(pin for pin in wanted if cell.complement[pin] == name)
            high = wanted[true] if name == true else 1 - wanted[true]
            value = corner.high if high else corner.low
        else:
            _, _, pin, start, side = meaning
            rising = runs[number].windows[0].rising ^ (side == "complement")
            value = -capacitances[(number, side)] * (window if rising else -window)
        lines.append(f"m{index}                  =  {value:.6e} from=  1e-10 to=  1e-09" if kind == "charge"
                     else f"m{index}                  =  {value:.6e}")
    return measures, "\n".join(lines) + "\n"


@pytest.mark.parametrize("larger", [0, 1])
def test_greatest_side_state_in_either_order(config, larger):
    cell = logic_cells(config)["ucml_mux2"]
    corner = corners(config)["typ_1p20V_25C"]
    trees = {"Y": check.parse_function("(S & A1) | (!S & A0)", cell.inputs)}
    runs = check.combinational_runs(cell, trees)

    # Give the S runs of one side state more charge than those of the other
    select = [number for number, run in enumerate(runs) if run.windows[0].pin == "S"]
    capacitances = {(number, side): 20e-15 for number in range(len(runs)) for side in ("true", "complement")}
    for position, number in enumerate(select):
        state = position // 2
        capacitances[(number, "true")] = 50e-15 if state == larger else 40e-15
        capacitances[(number, "complement")] = 45e-15 if state == larger else 35e-15
    measures, log = fake_log(cell, corner, runs, capacitances)
    found = check.logic_results(cell, corner, runs, measures.read(log))
    print(f"larger state {larger}: S {found['S']}, S_N {found['S_N']}")
    assert found["S"]["rise"] == pytest.approx(50e-15)
    assert found["S"]["fall"] == pytest.approx(50e-15)
    assert found["S_N"]["rise"] == pytest.approx(45e-15)
    assert found["S_N"]["fall"] == pytest.approx(45e-15)


def test_output_that_did_not_switch_fails(config):
    cell = logic_cells(config)["ucml_buf_x1"]
    corner = corners(config)["typ_1p20V_25C"]
    runs = check.combinational_runs(cell, {"Y": check.parse_function("A", cell.inputs)})
    measures, log = fake_log(cell, corner, runs, {(0, "true"): 1e-15, (0, "complement"): 1e-15,
                                                  (1, "true"): 1e-15, (1, "complement"): 1e-15})

    # Keep Y where it started in the first run
    values = measures.read(log)
    moment = runs[0].expect[1][0]
    values[(0, "level", "Y", moment)], values[(0, "level", "Y_N", moment)] = \
        values[(0, "level", "Y_N", moment)], values[(0, "level", "Y", moment)]
    with pytest.raises(check.CapacitanceError, match="Y is"):
        check.logic_results(cell, corner, runs, values)


@pytest.mark.parametrize("log, reason", [
    ("m0 = 1.0e-15\n", "missing"),
    ("m0 = 1.0e-15\nm1 = 1.0e-15x\n", "garbled"),
    ("m0 = 1.0e-15\nm1 = nan\n", "nan"),
    ("m0 = 1.0e-15\nm0 = 2.0e-15\nm1 = 1.0e-15\n", "twice"),
    ("m0 = 1.0e-15 junk\nm1 = 1.0e-15\n", "missing"),
])
def test_garbled_ngspice_output_fails(log, reason):
    measures = check.Measures()
    measures.add(("first",))
    measures.add(("second",))
    with pytest.raises(check.CapacitanceError, match=reason):
        measures.read(log)


def test_ngspice_error_fails(tmp_path):
    deck = "* broken deck\nv1 a 0 1\nr1 a 0 nosuchvalue\n.control\nop\n.endc\n.end\n"
    with pytest.raises(check.CapacitanceError, match="ngspice failed"):
        check.ngspice(tmp_path, deck)


def test_transient_past_the_point_limit_fails(tmp_path):
    deck = (f"* long transient\nv1 a 0 pwl(0 0 1n 1)\nr1 a b 1k\nc1 b 0 1p\n.control\nstop after {check.POINT_LIMIT}\n"
            f"tran 1p {2 * check.POINT_LIMIT}p 0 1p\n.endc\n.end\n")
    with pytest.raises(check.CapacitanceError, match="time points"):
        check.ngspice(tmp_path, deck)


def test_every_deck_limits_its_points(config):
    cell = logic_cells(config)["ucml_buf_x1"]
    corner = corners(config)["typ_1p20V_25C"]
    runs = check.combinational_runs(cell, {"Y": check.parse_function("A", cell.inputs)})
    bias = plain_cells(config)["ucml_bias"]
    for deck, _ in (check.logic_deck(cell, corner, [], runs), check.static_deck(bias, corner, [], ["IREF"])):
        control = deck.split(".control", 1)[1]
        assert control.index(f"stop after {check.POINT_LIMIT}") < control.index("tran ")


# Libraries that the check refuses

A_N_FIGURES = ("      capacitance : 0.0238479;\n      rise_capacitance : 0.0238346;\n"
               "      fall_capacitance : 0.0238612;\n    }\n    pin (Y)")
EXTRA_INPUT = "    pin ({}) {{\n      direction : input;\n      capacitance : 0.01;\n    }}\n"
REFUSED = {
    "unknown_corner": ("library (ucml_typ_1p20V_25C)", "library (ucml_fast_1p32V_m40C)", "not ucml_CORNER"),
    "wrong_voltage": ("nom_voltage : 1.2;", "nom_voltage : 1.08;", "is not corner typ_1p20V_25C"),
    "unknown_unit": ("capacitive_load_unit (1, pf);", "capacitive_load_unit (1, nf);", "capacitive_load_unit"),
    "complement_without_capacitance": (A_N_FIGURES, "    }\n    pin (Y)",
                                       "ucml_buf_x1 A_N: no capacitance, rise_capacitance, fall_capacitance"),
    "true_without_rise": ("      rise_capacitance : 0.0238346;\n", "", "ucml_buf_x1 A: no rise_capacitance"),
    "bias_without_capacitance": ("      capacitance : 1.16623;\n", "", "ucml_bias IREF: no capacitance"),
    "garbled_number": ("capacitance : 1.16623;", "capacitance : 1.166x;", "garbled number"),
    "unknown_logic_input": ("    pin (Y) {", EXTRA_INPUT.format("EN") + "    pin (Y) {",
                            "ucml_buf_x1 in .*: no method for the capacitance of input EN"),
    "bias_port_with_capacitance": ("    pin (VBN) {\n      direction : input;\n    }",
                                   "    pin (VBN) {\n      direction : input;\n      capacitance : 0.111;\n    }",
                                   "ucml_buf_x1 in .*: no method for the capacitance of input VBN"),
    "unknown_bias_input": ("    pin (VBN) {\n      direction : output;\n    }\n",
                           "    pin (VBN) {\n      direction : output;\n    }\n" + EXTRA_INPUT.format("TRIM"),
                           "ucml_bias in .*: no method for the capacitance of input TRIM"),
    "unknown_cell": ("cell (ucml_tap)", "cell (ucml_ring)", "ucml_ring in .*: no cell of that name"),
    "inout_pin": ("    pin (A_N) {\n      direction : input;", "    pin (A_N) {\n      direction : inout;",
                  "direction inout"),
    "garbled_function": ('function : "A";', 'function : "A & & A";', "function"),
    "pin_twice": ("    pin (A_N) {", "    pin (A) {", "pin given twice"),
}


@pytest.mark.parametrize("case", sorted(REFUSED))
def test_library_refused(tmp_path, capsys, case):
    old, new, says = REFUSED[case]
    path = variant(tmp_path, old, new)
    assert run([path], tmp_path) == 2
    output = capsys.readouterr().out
    print(output)
    errors = [line for line in output.splitlines() if line.startswith("ERROR")]
    assert errors and any(re.search(says, line) for line in errors), says


def test_missing_library_fails(tmp_path, capsys):
    assert run([tmp_path / "ucml_typ_1p20V_25C.lib"], tmp_path) == 2
    assert "no such Liberty file" in capsys.readouterr().out


def test_garbled_library_fails(tmp_path, capsys):
    assert run([CASES / "garbled.lib"], tmp_path) == 2
    output = capsys.readouterr().out
    print(output)
    assert "garbled.lib: unexpected" in output


def test_missing_ngspice_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert run([CASES / "typ.lib"], tmp_path) == 2
    assert "ngspice is not on PATH" in capsys.readouterr().out


def test_missing_models_fail(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert run([CASES / "typ.lib"], tmp_path) == 2
    assert "no ngspice models" in capsys.readouterr().out


def test_missing_netlist_fails(tmp_path, capsys):
    empty = tmp_path / "extracted"
    empty.mkdir()
    assert run([CASES / "typ.lib"], tmp_path, empty) == 2
    assert "(run make cells)" in capsys.readouterr().out


# Netlists that the check refuses: one with its ports out of order, one that ngspice cannot read

@pytest.mark.parametrize("case, says", [("ports", "ports are not"), ("garbled_netlist", "ngspice failed")])
def test_wrong_netlist_fails(tmp_path, capsys, case, says):
    folder = tmp_path / "extracted"
    folder.mkdir()
    for name in ("ucml_bias", "ucml_tap"):
        shutil.copy(extracted_netlists() / f"{name}.spice", folder)
    shutil.copy(CASES / case / "ucml_buf_x1.spice", folder)
    assert run([CASES / "typ.lib"], tmp_path, folder) == 2
    output = capsys.readouterr().out
    print(output)
    assert any(says in line and "ucml_buf_x1" in line for line in output.splitlines() if line.startswith("ERROR"))


# Simulated: the typical case agrees, and each figure halved or doubled fails on its own pin

def test_typical_case_agrees(tmp_path, capsys):
    assert run([CASES / "typ.lib"], tmp_path) == 0
    output = capsys.readouterr().out
    print(output)
    assert "FAIL" not in output


@pytest.mark.parametrize("cell, pin, old, factor", [
    pytest.param("ucml_buf_x1", "A_N", A_N_FIGURES, 0.5, id="A_N_halved"),
    pytest.param("ucml_buf_x1", "A_N", A_N_FIGURES, 2.0, id="A_N_doubled"),
    pytest.param("ucml_buf_x1", "A", "rise_capacitance : 0.0238346;", 0.5, id="A_rise_halved"),
    pytest.param("ucml_bias", "IREF", "capacitance : 1.16623;", 0.5, id="IREF_halved"),
    pytest.param("ucml_tap", "VBN", "capacitance : 0.00012038;", 2.0, id="tap_VBN_doubled"),
])
def test_scaled_capacitance_fails(tmp_path, capsys, cell, pin, old, factor):
    def scale(text):
        words = []
        for line in text.split("\n"):
            if " : " in line and "capacitance" in line:
                key, value = line.split(" : ")
                line = f"{key} : {float(value.rstrip(';')) * factor:.6g};"
            words.append(line)
        return "\n".join(words)

    path = variant(tmp_path, old, scale(old))
    assert run([path], tmp_path) == 1
    output = capsys.readouterr().out
    print(output)
    failures = [line for line in output.splitlines() if line.startswith("FAIL")]
    assert failures and all(line.startswith(f"FAIL {cell} {pin} in {path}:") for line in failures)


# The committed libraries at every corner

def test_committed_libraries_agree(tmp_path, capsys):
    extracted_netlists()
    for path in LIBRARIES:
        assert path.is_file(), f"{path}: no committed library"
    status = run(LIBRARIES, tmp_path)
    output = capsys.readouterr().out
    print(output)
    assert status == 0, "the committed libraries disagree with the simulation:\n" + "\n".join(
        line for line in output.splitlines() if line.startswith(("FAIL", "ERROR")))
    for path in LIBRARIES:
        assert f"({path})" in output

    # Every cell of the library must have been judged in every file
    cells = read_config(ROOT / "signoff" / "ucml.toml")["library"]["cells"]
    for block in output.split("\nucml_")[1:]:
        for cell in cells:
            assert f"\n  {cell} " in block, f"{cell} not judged in ucml_{block.splitlines()[0]}"
