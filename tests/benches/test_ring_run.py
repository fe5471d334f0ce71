"""The kicked ring runs stop in the deck (benches/lib/ring_run.ngs) by the same rule by which
the post scripts take their frequency (benches/post/waves.py): the same skipped periods and
window, and a tighter tolerance in the deck, so that a run that stopped settled is settled for
the post script too. Run: make bench-test."""
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "benches", "post"))
import waves  # noqa: E402

SNIPPET = os.path.join(ROOT, "benches", "lib", "ring_run.ngs")


def deck_constant(name):
    with open(SNIPPET) as handle:
        found = re.findall(rf"^let {name} = (\S+)$", handle.read(), re.MULTILINE)
    assert len(found) == 1, f"{SNIPPET}: {len(found)} lines 'let {name} = ...'"
    return float(found[0])


def test_skip_and_window_agree():
    assert deck_constant("rr_skip") == waves.SKIP
    assert deck_constant("rr_window") == waves.WINDOW


def test_deck_tolerance_is_tighter():
    assert 0 < deck_constant("rr_tol") < waves.SETTLE_REL


def test_deck_runs_the_pairs_the_post_script_needs():
    assert deck_constant("rr_pairs") >= 2


def test_snippet_is_a_script():
    """ngspice's source command reads a file whose first line is not *ng_script as a netlist."""
    with open(SNIPPET) as handle:
        assert handle.readline().strip() == "*ng_script"
