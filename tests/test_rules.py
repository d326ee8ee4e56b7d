# Rule table tests
import shutil
from pathlib import Path

import pytest

from ucml.rules import KIT_FILES, KitError, RuleError, Rules, snap_down, snap_up


# Copy the kit files that the rule table reads, with one of them rewritten
def fake_kit(tmp_path, key=None, edit=None):
    real = Rules()
    for name, relative in KIT_FILES["ihp-sg13g2"].items():
        target = tmp_path / "ihp-sg13g2" / relative
        target.parent.mkdir(parents=True, exist_ok=True)
        if name == key:
            if edit is not None:
                target.write_text(edit(Path(real.files[name]).read_text()))
        else:
            shutil.copy(real.files[name], target)
    return str(tmp_path)


def test_reads_kit_values():
    rules = Rules()
    assert rules.nm("Cnt_a") > 0
    assert rules.layer("Activ") != rules.layer("Metal1")
    assert rules.grid > 0
    assert rules.pitch("Metal2") > 0 and rules.pitch("Metal3") > 0


def test_copied_kit_reads_the_same(tmp_path):
    rules = Rules(pdk_root=fake_kit(tmp_path))
    assert rules.pitch("Metal2") == Rules().pitch("Metal2")


def test_unknown_kit():
    with pytest.raises(KitError):
        Rules(kit="nokit")


def test_unknown_rule():
    with pytest.raises(RuleError):
        Rules().um("no_such_rule")


def test_unknown_pitch():
    with pytest.raises(RuleError):
        Rules().pitch("Activ")


def _drop_pitch(text):
    return "\n".join(line for line in text.splitlines() if not line.strip().startswith("PITCH"))


# Kit files that read but hold no usable value
GARBLED = {
    "rules_not_json": ("rules", lambda text: "{ not json"),
    "layers_cut_short": ("layers", lambda text: text[: len(text) // 2]),
    "layer_source": ("layers", lambda text: text.replace("<source>8/0</source>", "<source>8-0</source>", 1)),
    "lef_without_pitch": ("tech_lef", _drop_pitch),
    "pitch_not_a_number": ("tech_lef", lambda text: text.replace("PITCH\t\t0.48 ;", "PITCH\t\tabc ;", 1)),
}


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_garbled_kit_file(tmp_path, case):
    key, edit = GARBLED[case]
    with pytest.raises(KitError):
        Rules(pdk_root=fake_kit(tmp_path, key, edit))


def test_zero_grid(tmp_path):
    root = fake_kit(tmp_path, "rules", lambda text: text.replace('"grid": 0.005', '"grid": 0'))
    with pytest.raises(KitError):
        Rules(pdk_root=root).grid


@pytest.mark.parametrize("key", ["rules", "layers", "tech_lef"])
def test_missing_kit_file(tmp_path, key):
    with pytest.raises(KitError):
        Rules(pdk_root=fake_kit(tmp_path, key))


def test_snap():
    assert snap_up(480, 5) == 480
    assert snap_up(481, 5) == 485
    assert snap_down(484, 5) == 480
    assert snap_up(-3, 5) == 0
    assert snap_down(-3, 5) == -5


def test_records_the_rules_read():
    rules = Rules()
    assert rules.used == set()
    rules.nm("Cnt_a")
    rules.nm2("M1_d")
    rules.um("Cnt_b")
    rules.snap_up(3)
    assert rules.used == {"Cnt_a", "M1_d", "Cnt_b", "grid"}


def test_records_no_unknown_rule():
    rules = Rules()
    with pytest.raises(RuleError):
        rules.um("no_such_rule")
    assert rules.used == set()


def test_records_no_hardening_rule():
    rules = Rules()
    assert rules.ring_width > 0 and rules.drain_spacing > 0
    assert rules.used == set()
