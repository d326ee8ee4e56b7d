# Latch sizing study
import shutil
from pathlib import Path

import numpy as np
import pytest

from ucml.latch_study import VARIANTS, LatchStudyError, layout, measure, toggle
from ucml.latch_study.__main__ import main
from ucml.latch_study.report import DRAWN, ROWS, choose, rows_met

ROOT = Path(__file__).resolve().parent.parent
GHZ = 4.0


# Divide-by-two judge

def divider_wave(amplitudes, slips=(), ghz=GHZ, lag=180e-12, transition=20e-12):
    """Output differential that turns one lag after each rising clock edge and holds the given amplitude for that
    half-cycle; a half-cycle listed in slips keeps the sign of the one before, as a missed toggle does."""
    period = 1e-9 / ghz
    signs = []
    for number in range(len(amplitudes)):
        signs.append(1.0 if not signs else signs[-1] if number in slips else -signs[-1])
    levels = np.array([-signs[0] * amplitudes[0]] + [sign * value for sign, value in zip(signs, amplitudes)])
    first = toggle.edges(ghz, 1)[0] + lag
    times = np.linspace(0.0, first + (len(amplitudes) + 1) * period, 20000)
    number = np.clip(np.floor((times - first) / period).astype(int), -1, len(amplitudes) - 1)
    share = np.where(number < 0, 1.0, np.clip((times - first - number * period) / transition, 0.0, 1.0))
    return times, levels[number] + share * (levels[number + 1] - levels[number])


def count():
    return toggle.SETTLE + toggle.JUDGED + 1


@pytest.mark.parametrize("amplitude, passes", [(0.159, False), (0.161, True)])
def test_divider_judge_at_the_window(amplitude, passes):
    times, wave = divider_wave([amplitude] * count())
    passed, margin, samples = toggle.judge(times, wave, GHZ)
    print(f"amplitude {amplitude * 1e3:.0f} mV: {'pass' if passed else 'fail'}, margin {margin * 1e3:.2f} mV")
    assert passed == passes
    assert margin == pytest.approx(amplitude - toggle.WINDOW, abs=1e-4)


def test_divider_judge_fails_a_sign_slip():
    times, wave = divider_wave([0.3] * count(), slips=(toggle.SETTLE + 5,))
    passed, margin, samples = toggle.judge(times, wave, GHZ)
    print(f"slipped half-cycle: samples {[round(value * 1e3) for value in samples]} mV")
    assert not passed


# The first periods may undershoot while the steady state passes
def test_divider_judge_leaves_the_settling_periods_out():
    amplitudes = [0.05] * 4 + [0.3] * (count() - 4)
    times, wave = divider_wave(amplitudes)
    passed, _, _ = toggle.judge(times, wave, GHZ)
    assert passed


def test_divider_judge_refuses_garbled_waves():
    times, wave = divider_wave([0.3] * count())
    wave[100] = float("nan")
    with pytest.raises(LatchStudyError, match="not a finite"):
        toggle.judge(times, wave, GHZ)
    with pytest.raises(LatchStudyError, match="empty or ragged"):
        toggle.judge(times[:50], wave[:40], GHZ)
    times, wave = divider_wave([0.3] * count())
    half = len(times) // 2
    with pytest.raises(LatchStudyError, match="outside the run"):
        toggle.judge(times[:half], wave[:half], GHZ)


# Highest passing rate

@pytest.mark.parametrize("outcomes, expected", [
    ({3.5: True, 3.75: True, 4.0: False}, (3.75, "at")),
    ({3.5: False, 3.25: False, 3.0: True}, (3.0, "at")),
    ({3.5: True, 3.75: False, 4.0: True}, (3.5, "at")),
    ({3.5: False, 3.25: True}, (3.25, "at")),
    ({3.5: False, 1.0: False}, (1.0, "below")),
    ({3.5: True, 8.0: True}, (8.0, "above")),
])
def test_highest_rate_in_both_orders(outcomes, expected):
    for ordered in (outcomes, dict(reversed(list(outcomes.items())))):
        print(f"{ordered} -> {toggle.highest_rate(ordered)}")
        assert toggle.highest_rate(ordered) == expected


def test_scan_climbs_while_passing_and_falls_while_failing():
    assert toggle.next_rate({}) == toggle.START
    assert toggle.next_rate({3.5: True}) == 3.75
    assert toggle.next_rate({3.5: True, 3.75: False}) is None
    assert toggle.next_rate({3.5: False}) == 3.25
    assert toggle.next_rate({3.5: False, 3.25: True}) is None
    assert toggle.next_rate({3.5: True, 7.75: True, 8.0: True}) is None
    assert toggle.next_rate({3.5: False, 1.0: False}) is None


def test_scan_without_its_start_is_refused():
    with pytest.raises(LatchStudyError, match="no result at its start"):
        toggle.next_rate({4.0: True})


# Rows and choice

def figures(**changes):
    found = {"charge": ("at", 57.3), "margin_ps": 25.0, "hold_beyond": False, "toggle": {"shared": (4.0, "at"), "each": (4.25, "at")},
             "kit": {"5": 0.6, "20": 0.6}, "held_mv": 400.0, "itail_ua": (300.0, 305.0)}
    found.update(changes)
    return found


@pytest.mark.parametrize("row, inside, outside", [
    ("storage", {"charge": ("at", 30.2)}, {"charge": ("at", 29.8)}),
    ("hold_margin", {"margin_ps": 20.0}, {"margin_ps": 19.9}),
    ("toggle", {"toggle": {"shared": (3.0, "at"), "each": (4.0, "at")}},
     {"toggle": {"shared": (4.5, "at"), "each": (3.75, "at")}}),
    ("kit_delay", {"kit": {"5": 0.7, "20": 0.69}}, {"kit": {"5": 0.69, "20": 0.701}}),
    ("held", {"held_mv": 320.0}, {"held_mv": 319.9}),
    ("tail", {"itail_ua": (270.0, 330.0)}, {"itail_ua": (269.9, 300.0)}),
    ("tail", {"itail_ua": (270.0, 330.0)}, {"itail_ua": (300.0, 330.1)}),
])
def test_rows_just_past_each_limit(row, inside, outside):
    assert rows_met(figures(**inside))[row]
    assert not rows_met(figures(**outside))[row]


def test_hold_beyond_the_search_misses_both_hold_rows():
    met = rows_met(figures(hold_beyond=True))
    assert not met["storage"] and not met["hold_margin"]


def test_toggle_row_below_the_scan_fails():
    assert not rows_met(figures(toggle={"shared": (1.0, "below"), "each": (1.0, "below")}))["toggle"]


def corners_meeting(count_met, corners=("typ", "slow")):
    rows = list(ROWS)
    return {corner: {row: index < count_met for index, row in enumerate(rows)} for corner in corners}


def test_choice_takes_the_most_rows_in_both_orders():
    met = {"d10_h15": corners_meeting(5), "d10_h10": corners_meeting(4)}
    margins = {"d10_h15": 1.0, "d10_h10": 30.0}
    for ordered in (met, dict(reversed(list(met.items())))):
        chosen, counts = choose(ordered, margins)
        print(f"{list(ordered)} -> {chosen} {counts}")
        assert chosen == "d10_h15"


def test_choice_counts_a_row_only_where_it_holds_at_every_corner():
    partial = corners_meeting(6)
    partial["slow"]["toggle"] = False
    met = {"d10_h10": partial, "d10_h15": corners_meeting(5)}
    chosen, counts = choose(met, {"d10_h10": 10.0, "d10_h15": 5.0})
    assert counts == {"d10_h10": 5, "d10_h15": 5}
    assert chosen == "d10_h10"


def test_choice_keeps_the_drawn_latch_on_a_tie():
    met = {DRAWN: corners_meeting(4), "d10_h15": corners_meeting(4)}
    margins = {DRAWN: 1.0, "d10_h15": 40.0}
    for ordered in (met, dict(reversed(list(met.items())))):
        assert choose(ordered, margins)[0] == DRAWN


def test_choice_between_other_tied_variants_takes_the_larger_margin():
    met = {"d10_h10": corners_meeting(4), "d10_h15": corners_meeting(4)}
    for margins, expected in (({"d10_h10": 21.0, "d10_h15": 20.0}, "d10_h10"),
                              ({"d10_h10": 20.0, "d10_h15": 21.0}, "d10_h15")):
        for ordered in (met, dict(reversed(list(met.items())))):
            assert choose(ordered, margins)[0] == expected


# Schematics of the variants

def test_drawn_schematic_is_the_committed_one():
    written = layout.cdl_text("drawn", VARIANTS["drawn"].sizes).splitlines()
    committed = (ROOT / "cdl" / "ucml_latch.cdl").read_text().splitlines()
    assert written[0].startswith("* ucml_latch, variant drawn")
    assert written[1:] == committed[1:]


def test_asymmetric_clock_pair_in_the_schematic():
    text = layout.cdl_text("clock_asym", VARIANTS["clock_asym"].sizes)
    assert "MC SD CLK TAIL VSS sg13_lv_nmos w=15u l=0.13u ng=6" in text
    assert "MCN SH CLK_N TAIL VSS sg13_lv_nmos w=20u l=0.13u ng=8" in text


# Simulation output

LATCH_LOG = """
rl_ohm = 1.5e3
held_mv = 4.6e2
held_mv = 4.5e2
swing_mv = 463
swing_mv = 464
swing_mv = 465
swing_mv = 466
swing_ratio = 0.99
swing_ratio = 0.99
swing_ratio = 0.99
swing_ratio = 0.99
itail_ua = 310
itail_ua = 311
itail_ua = 309
itail_ua = 312
"""


def test_latch_bench_figures():
    found = measure.latch_figures(LATCH_LOG)
    assert found["held_mv"] == 450.0
    assert found["itail_ua"] == (309.0, 312.0)


@pytest.mark.parametrize("garbled, says", [
    (LATCH_LOG.replace("held_mv = 4.5e2", "held_mv = nan"), "not a finite number"),
    (LATCH_LOG.replace("itail_ua = 311", "itail_ua = 3x1"), "not a number"),
    (LATCH_LOG.replace("held_mv = 4.5e2\n", ""), "1 values of held_mv, expected 2"),
    ("", "0 values of rl_ohm"),
])
def test_garbled_latch_bench_output_fails(garbled, says):
    with pytest.raises(LatchStudyError, match=says):
        measure.latch_figures(garbled)


KIT_LOG = "\n".join(f"{edge} = {delay}" for edge, delay in (
    ("ul_r", "1.06e-10"), ("ul_rn", "1.28e-10"), ("ul_f", "1.29e-10"), ("ul_fn", "1.05e-10"),
    ("kl_r", "1.78e-10"), ("kl_f", "1.89e-10")))


def test_kit_delay_takes_the_worst_edges():
    found = measure.kit_figures(KIT_LOG)
    assert found["ratio"] == pytest.approx(129 / 189)


@pytest.mark.parametrize("garbled, says", [
    (KIT_LOG.replace("ul_r = 1.06e-10", "ul_r = $&ul_r"), "not a number"),
    (KIT_LOG.replace("kl_f = 1.89e-10", "kl_f = 3.1e-9"), "outside 0 to"),
    (KIT_LOG.replace("kl_r = 1.78e-10\n", ""), "0 values of kl_r"),
])
def test_garbled_kit_output_fails(garbled, says):
    with pytest.raises(LatchStudyError, match=says):
        measure.kit_figures(garbled)


# Bad input stops the study and leaves the document as it was

@pytest.fixture
def document(tmp_path):
    path = tmp_path / "latch_sizing.md"
    path.write_text("# Latch sizing\n\nearlier run\n")
    return path


def stop(arguments, document, tmp_path, capsys):
    status = main(arguments + ["--out", str(document), "--build", str(tmp_path / "build")])
    said = capsys.readouterr().err
    print(said)
    assert status == 2
    assert document.read_text() == "# Latch sizing\n\nearlier run\n"
    return said


def test_unknown_variant_stops_the_study(document, tmp_path, capsys):
    said = stop(["--variant", "d5_h5"], document, tmp_path, capsys)
    assert "variant d5_h5 is not one of the study" in said


def test_unknown_corner_stops_the_study(document, tmp_path, capsys):
    said = stop(["--corner", "nosuch_1p20V_25C"], document, tmp_path, capsys)
    assert "corner nosuch_1p20V_25C is not a locked corner" in said


def test_missing_netlist_stops_the_study(document, tmp_path, capsys):
    extracted = tmp_path / "extracted"
    extracted.mkdir()
    for name in ("ucml_bias", "ucml_buf_x1"):
        shutil.copyfile(ROOT / "build" / "extracted" / f"{name}.spice", extracted / f"{name}.spice")
    said = stop(["--extracted", str(extracted)], document, tmp_path, capsys)
    assert "sg13g2_dlhq_1.spice: no extracted netlist" in said


# One signoff extract of the first latch against a schematic whose data pair is too narrow
def test_schematic_that_differs_from_the_layout_stops_the_study(document, tmp_path, capsys, monkeypatch):
    original = layout.cdl_text

    def narrow(name, sizes, command=layout.COMMAND):
        return original(name, sizes, command).replace("MD Q_N D SD VSS sg13_lv_nmos w=15u",
                                                      "MD Q_N D SD VSS sg13_lv_nmos w=12.5u")

    monkeypatch.setattr(layout, "cdl_text", narrow)
    said = stop(["--variant", "first", "--corner", "typ_1p20V_25C"], document, tmp_path, capsys)
    assert "signoff extract failed" in said and "does not match the schematic" in said
    assert not (tmp_path / "build" / "first" / "build" / "extracted" / "ucml_latch.spice").exists()


# Document from the figures of a run

def run_figures(margin, each):
    found = figures(margin_ps=margin, toggle={"shared": (each - 0.25, "at"), "each": (each, "at")},
                    kit={"20": 0.65, "5": 0.61}, hold_latest=95e-12, hold_latest_at=["320/320"], hold_30=1e-12,
                    hold_30_beyond=False,
                    clock_q_ps=95 + margin, clock_q_slew_ps=400.0, swing_mv=450.0)
    return found


def test_document_names_the_run_and_the_choice():
    from ucml.latch_study.report import document as write_document
    corners = ["typ_1p20V_25C", "slow_1p08V_125C"]
    found = {("drawn", corner): run_figures(17.0, 4.25) for corner in corners}
    found.update({("d10_h15", corner): run_figures(24.0, 4.5) for corner in corners})
    found["d10_h15", "slow_1p08V_125C"]["hold_beyond"] = True
    met = {name: {corner: rows_met(found[name, corner]) for corner in corners} for name in ("drawn", "d10_h15")}
    run = {"command": "python -m ucml.latch_study", "commit": "abc1234", "jobs": 4, "wall_s": 1500.0,
           "core_minutes": 96.0}
    variants = {name: (VARIANTS[name].sizes, VARIANTS[name].about) for name in ("drawn", "d10_h15")}
    text, chosen = write_document(run, variants, corners, found, met)
    print(text)
    assert text.startswith("# Latch sizing\n\nThis file is written by `python -m ucml.latch_study`, which "
                           "`make latch-study` runs, at commit abc1234.")
    assert chosen == "drawn"
    assert "| d10_h15 | 4.25 | 4.50 | > +95.0 | +1.0 | 119.0 | < 24.0 | 57.3 fC | 400 | 300 to 305 | 0.610 | 0.650 |" in text
    assert "The chosen variant is **drawn**." in text
    assert "No variant meets the hold margin of at least 20 ps (`latch_hold_margin`) at every corner." in text
