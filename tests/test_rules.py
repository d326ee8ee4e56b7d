# Rule table tests
import pytest

from ucml.rules import KitError, RuleError, Rules


def test_reads_kit_values():
    rules = Rules()
    assert rules.nm("Cnt_a") > 0
    assert rules.layer("Activ") != rules.layer("Metal1")


def test_unknown_kit():
    with pytest.raises(KitError):
        Rules(kit="nokit")


def test_unknown_rule():
    with pytest.raises(RuleError):
        Rules().um("no_such_rule")


def test_garbled_rules(tmp_path):
    kit = tmp_path / "ihp-sg13g2" / "libs.tech/klayout/python/sg13g2_pycell_lib"
    kit.mkdir(parents=True)
    (kit / "sg13g2_tech_mod.json").write_text("{ not json")
    with pytest.raises(KitError):
        Rules(pdk_root=str(tmp_path))
