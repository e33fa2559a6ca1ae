# ==============================================================================
# test_logic_figures.py  figures of the logic bench from its record
# ==============================================================================

from tb.logic import figures


def check(case, name, ok):
    return {"case": case, "check": name, "ok": ok, "detail": ""}


def test_failed_checks_are_counted():
    outcomes = [("first", True), ("second", False)]
    entries = [check("first", "a", True), check("second", "b", False), check("second", "c", False),
               {"case": "first", "figure": "reset_unknowns", "value": 3}]
    values, failed, crashed = figures(outcomes, entries)
    assert values["failures"] == 2
    assert values["tests"] == 2
    assert values["reset_unknowns"] == 3
    assert crashed == []


def test_case_that_stopped_short_counts_as_a_failure():
    outcomes = [("first", True), ("second", False), ("third", False)]
    entries = [check("first", "a", True), check("third", "b", False)]
    values, _, crashed = figures(outcomes, entries)
    assert crashed == ["second"]
    assert values["failures"] == 2


def test_no_record_gives_no_figures():
    values, _, crashed = figures([("first", False)], [])
    assert values == {"failures": 1, "tests": 1}
    assert crashed == ["first"]
