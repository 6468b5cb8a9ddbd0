# ----------------------------------------------------------------------------
# test_decks.py  bench decks record what their figures read
# ----------------------------------------------------------------------------

import re
from pathlib import Path

from skyvane import post

BENCH = Path(__file__).parent.parent / "bench"


def control_list(text, name):
    """The words of a 'set name = ( ... )' line of a deck, with its + continuations."""
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(rf"^set {name} = \((.*?)\)\s*$", joined, re.M)
    assert match, f"no set {name} line"
    return match[1].split()


def test_peak_records_every_vector_it_reads():
    recorded = control_list((BENCH / "peak.inc").read_text(), "vectors")
    assert set(post.peak_vectors()) <= set(recorded)
    assert "wrdata peak.dat $vectors" in (BENCH / "peak.inc").read_text()


def test_control_list_rejects_a_deck_without_it():
    try:
        control_list("* no list here\n", "vectors")
    except AssertionError:
        return
    raise AssertionError("a deck without the list was accepted")


def test_func_writes_every_angle_the_law_reads():
    deck = (BENCH / "func.sp").read_text()
    for theta in post.FUNC_ANGLES:
        assert f"wrdata func_{theta}.dat v(rfout)" in deck
        assert theta == 0 or f"alterparam theta={theta}" in deck


def test_func_runs_past_settling_and_its_window():
    deck = (BENCH / "func.sp").read_text()
    match = re.search(r"^\.tran\s+\S+\s+([\d.]+)n\b", deck, re.M)
    assert match, "no .tran line with a stop time in ns"
    stop = float(match[1]) * 1e-9
    assert stop - post.FUNC_PERIODS / 2.44e9 >= post.FUNC_SETTLE_S
