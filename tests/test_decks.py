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
