import subprocess
import sys

import pytest

from gemq import runrecord

BUSY_THEN_IDLE = ("import time\n"
                  "start = time.process_time()\n"
                  "while time.process_time() - start < 1.0:\n"
                  "    pass\n"
                  "time.sleep(1.0)\n"
                  "print('first line')\n"
                  "print('second line')\n"
                  "raise SystemExit(3)\n")


@pytest.fixture
def repository(tmp_path):
    def git(*args):
        subprocess.run(["git", *args], cwd=tmp_path, check=True, capture_output=True)
    git("init", "-q")
    (tmp_path / "tracked.txt").write_text("one\n")
    git("add", "tracked.txt")
    git("-c", "user.name=bench", "-c", "user.email=bench@localhost", "commit", "-q", "-m", "first")
    return tmp_path


def test_record_of_a_failing_command(repository):
    script = repository / "busy.py"
    script.write_text(BUSY_THEN_IDLE)
    log = repository / "runs" / "case.log"
    assert runrecord.run(log, [sys.executable, str(script)], root=repository) == 3
    record = runrecord.read(log)
    assert record.exit == 3
    assert record.output == ("first line", "second line")
    assert record.command == f"{sys.executable} {script}"
    assert len(record.commit) == 12 and "local changes" not in record.commit
    assert record.cpu_seconds == 1
    assert 2 <= record.seconds <= 3
    assert not log.with_name("case.log.part").exists()


def test_commit_marks_local_changes(repository):
    head = runrecord.commit(repository)
    (repository / "tracked.txt").write_text("two\n")
    assert runrecord.commit(repository) == head + " with local changes"


def test_a_command_over_several_lines_is_refused(repository):
    with pytest.raises(SystemExit, match="one line"):
        runrecord.run(repository / "x.log", [sys.executable, "-c", "print(1)\nprint(2)"], root=repository)
    assert not (repository / "x.log").exists()


def test_commit_outside_a_repository_fails(tmp_path):
    with pytest.raises(SystemExit, match="git rev-parse"):
        runrecord.commit(tmp_path)


def test_a_missing_tool_is_recorded_as_failed(repository):
    log = repository / "missing.log"
    assert runrecord.run(log, ["no_such_tool_here", "--flag"], root=repository) == 127
    record = runrecord.read(log)
    assert record.exit == 127
    assert "no_such_tool_here" in record.output[0]


GOOD = ["command: signoff sim a.toml sparam", "commit: 0123456789ab", "row s21, met",
        "exit: 0", "seconds: 31", "cpu_seconds: 30"]


def test_read_known_record(tmp_path):
    log = tmp_path / "good.log"
    log.write_text("\n".join(GOOD) + "\n")
    record = runrecord.read(log)
    assert (record.command, record.commit, record.exit, record.seconds, record.cpu_seconds) == \
        ("signoff sim a.toml sparam", "0123456789ab", 0, 31, 30)
    assert record.output == ("row s21, met",)


@pytest.mark.parametrize("lines, message", [
    (GOOD[1:], "no command line"),
    ([GOOD[0]] + GOOD[2:], "not a run record|no commit line"),
    (GOOD[:-1], "no exit line|no cpu_seconds line"),
    (GOOD[:3] + ["exit: none"] + GOOD[4:], "not a whole number"),
    (GOOD[:1] + ["commit: "] + GOOD[2:], "empty command or commit"),
    ([], "not a run record"),
])
def test_read_refuses_garbled_records(tmp_path, lines, message):
    log = tmp_path / "bad.log"
    log.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match=message):
        runrecord.read(log)


def test_read_of_a_missing_record_fails(tmp_path):
    with pytest.raises(OSError):
        runrecord.read(tmp_path / "none.log")
