# Project check runner tests
from pathlib import Path

import pytest

from ucml import build
from ucml.checks import CheckError, __main__ as runner, rings, spacing, template

LEF = Path(__file__).resolve().parents[1] / "lef"
CHECKS = {
    "rings": rings.check,
    "spacing": spacing.check,
    "template": lambda path, rules: template.check(path, rules, LEF),
}


@pytest.mark.parametrize("name", sorted(CHECKS))
def test_missing_gds(rules, tmp_path, name):
    with pytest.raises(CheckError, match="no such GDS"):
        CHECKS[name](tmp_path / "ucml_buf_x1.gds", rules)


@pytest.mark.parametrize("name", sorted(CHECKS))
def test_garbled_gds(rules, tmp_path, name):
    path = tmp_path / "ucml_buf_x1.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 20)
    with pytest.raises(CheckError, match="unreadable GDS"):
        CHECKS[name](path, rules)


def test_runner_passes_the_built_cells(tmp_path, capsys):
    assert build.main(["--out", str(tmp_path)]) == 0
    assert runner.main(["--gds", str(tmp_path / "gds"), "--lef", str(LEF)]) == 0
    out = capsys.readouterr().out
    print(out)
    assert "N/A rings ucml_tap" in out and "N/A spacing ucml_tap" in out
    assert "FAIL" not in out


def test_runner_fails_a_missing_cell(tmp_path, capsys):
    assert build.main(["--out", str(tmp_path), "ucml_tap"]) == 0
    assert runner.main(["--gds", str(tmp_path / "gds"), "--lef", str(LEF), "ucml_tap", "ucml_buf_x1"]) == 1
    out = capsys.readouterr().out
    print(out)
    assert "FAIL rings ucml_buf_x1 input" in out and "no such GDS" in out


def test_runner_unknown_cell():
    assert runner.main(["nocell"]) == 2
