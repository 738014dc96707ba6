import re
from pathlib import Path
from xml.etree import ElementTree

# The message that a bench test ends with when some of its checks failed
COUNTED = re.compile(r"(\d+) of (\d+) checks failed")


class ResultsError(RuntimeError):
    pass


def failed_checks(path):
    """Failed checks of each test in a cocotb results file, by test name."""
    path = Path(path)
    if not path.is_file():
        raise ResultsError(f"{path} is missing")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise ResultsError(f"{path} is not XML: {error}") from None
    if root.tag != "testsuites":
        raise ResultsError(f"{path} holds <{root.tag}>, not <testsuites>")

    counts = {}
    for suite in root.findall("testsuite"):
        cases = suite.findall("testcase")
        failing = 0
        for case in cases:
            name = case.get("name")
            if not name or name in counts:
                raise ResultsError(f"{path}: a test is unnamed or named twice ({name!r})")
            counts[name] = _count(path, name, case)
            failing += counts[name] > 0

        # The suite's own totals must agree with its cases.
        try:
            totals = {key: int(suite.get(key, "")) for key in ("tests", "failures", "errors", "skipped")}
        except ValueError:
            raise ResultsError(f"{path}: suite {suite.get('name')!r} has no readable totals") from None
        if totals != {"tests": len(cases), "failures": failing, "errors": 0, "skipped": 0}:
            raise ResultsError(f"{path}: suite {suite.get('name')!r} totals {totals} disagree with its "
                               f"{len(cases)} tests, {failing} failing")

    if not counts:
        raise ResultsError(f"{path} holds no test")
    return counts


def _count(path, name, case):
    outcomes = [child for child in case if child.tag in ("failure", "error", "skipped")]
    if not outcomes:
        return 0
    outcome = outcomes[0]
    message = outcome.get("message", "")
    match = COUNTED.fullmatch(message.strip())
    if len(outcomes) > 1 or outcome.tag != "failure" or not match:
        raise ResultsError(f"{path}: {name} ended in {outcome.tag} outside its checks: {message}")
    failed, run = int(match[1]), int(match[2])
    if not 0 < failed <= run:
        raise ResultsError(f"{path}: {name} reports {failed} of {run} checks failed")
    return failed


def total(counts, expected):
    """Sum of failed checks over exactly the expected tests."""
    missing = sorted(set(expected) - set(counts))
    extra = sorted(set(counts) - set(expected))
    if missing or extra:
        raise ResultsError(f"ran {len(counts)} tests, expected {len(expected)}: missing {missing}, not expected {extra}")
    return sum(counts.values())
