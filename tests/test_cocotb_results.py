from pathlib import Path
from xml.etree import ElementTree

import pytest

from gemq.cocotb_results import ResultsError, failed_checks, total

CASES = Path(__file__).resolve().parent / "cases"
TESTS = ["search_codes", "search_time", "hold_after_done"]


# KNOWN ANSWER
def test_counts_failed_checks_of_each_test():
    counts = failed_checks(CASES / "cocotb_counted.xml")
    assert counts == {"search_codes": 7, "search_time": 0, "hold_after_done": 2}
    assert total(counts, TESTS) == 9


def test_counts_follow_their_tests_in_either_order(tmp_path):
    tree = ElementTree.parse(CASES / "cocotb_counted.xml")
    suite = tree.getroot().find("testsuite")
    cases = suite.findall("testcase")
    for case in cases:
        suite.remove(case)
    suite.extend(reversed(cases))
    reversed_file = tmp_path / "reversed.xml"
    tree.write(reversed_file)

    assert failed_checks(reversed_file) == failed_checks(CASES / "cocotb_counted.xml")


# TESTS RUN
def test_a_missing_test_fails():
    counts = failed_checks(CASES / "cocotb_counted.xml")
    with pytest.raises(ResultsError, match="missing"):
        total(counts, TESTS + ["cmp_near_edge"])


def test_an_unexpected_test_fails():
    counts = failed_checks(CASES / "cocotb_counted.xml")
    with pytest.raises(ResultsError, match="not expected"):
        total(counts, TESTS[:2])


# BAD INPUT
def test_a_missing_file_fails(tmp_path):
    with pytest.raises(ResultsError, match="missing"):
        failed_checks(tmp_path / "results.xml")


def test_a_truncated_file_fails():
    with pytest.raises(ResultsError, match="not XML"):
        failed_checks(CASES / "cocotb_truncated.xml")


def test_a_test_that_crashed_outside_its_checks_fails():
    with pytest.raises(ResultsError, match="outside its checks"):
        failed_checks(CASES / "cocotb_crashed.xml")


def test_totals_that_disagree_with_the_tests_fail():
    with pytest.raises(ResultsError, match="disagree"):
        failed_checks(CASES / "cocotb_wrong_totals.xml")


def test_an_empty_run_fails(tmp_path):
    empty = tmp_path / "results.xml"
    empty.write_text("<?xml version='1.0' encoding='utf-8'?>\n<testsuites name=\"cocotb tests\" />\n")
    with pytest.raises(ResultsError, match="no test"):
        failed_checks(empty)
