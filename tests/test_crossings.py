"""The crossing record's figures: from signoff's summary line, and from the deck's own log for
the names that the summary cut off."""

from pathlib import Path

from crossings.run import figures, logged

CASES = Path(__file__).parent / "cases" / "crossings"
NAMES = ["chord_error_pct", "placement_pct", "path_pct"]


def test_summary_figures_and_the_cut():
    found = figures((CASES / "chord_summary.txt").read_text(), "chord")
    assert found["chord_decided"] == "9.9804"
    assert found["cal_diff1"] == "-0.28407"
    assert not set(NAMES) & set(found)


def test_log_gives_the_cut_names_with_their_signs():
    found = logged((CASES / "chord_run.txt").read_text(), NAMES)
    assert found == {"chord_error_pct": "-0.24699", "placement_pct": "0.0105", "path_pct": "-0.258"}


def test_log_takes_only_the_names_asked():
    found = logged((CASES / "chord_run.txt").read_text(), ["path_pct"])
    assert found == {"path_pct": "-0.258"}


def test_garbled_or_missing_values_are_left_out():
    assert logged((CASES / "chord_garbled.txt").read_text(), NAMES) == {}
    assert logged("", NAMES) == {}
