import resource
import shlex
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

HEADER = ("command", "commit")
FOOTER = ("exit", "seconds", "cpu_seconds")


@dataclass(frozen=True)
class Record:
    command: str
    commit: str
    exit: int
    seconds: int
    cpu_seconds: int
    output: tuple


def commit(root="."):
    """HEAD's short hash, marked when tracked files differ from it."""
    def git(*args):
        done = subprocess.run(["git", *args], cwd=root, capture_output=True, text=True)
        if done.returncode:
            raise SystemExit(f"git {' '.join(args)} failed: {done.stderr.strip()}")
        return done.stdout.strip()

    head = git("rev-parse", "--short=12", "HEAD")
    return head + (" with local changes" if git("status", "--porcelain", "--untracked-files=no") else "")


def run(log, argv, root="."):
    """Run argv and write its record to log; a failing command is recorded, not raised."""
    log = Path(log)
    revision = commit(root)
    command = shlex.join(argv)
    if "\n" in command or "\r" in command:
        raise SystemExit("a recorded command must fit on one line")
    print(command, flush=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    started = time.monotonic()
    try:
        done = subprocess.run(argv, cwd=root, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        status, output = done.returncode, done.stdout
    except OSError as failure:
        status, output = 127, f"{command}: {failure}\n"
    seconds = time.monotonic() - started
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    lines = [f"command: {command}", f"commit: {revision}", *output.splitlines(),
             f"exit: {status}", f"seconds: {round(seconds)}", f"cpu_seconds: {round(cpu)}"]
    log.parent.mkdir(parents=True, exist_ok=True)
    part = log.with_name(log.name + ".part")
    part.write_text("\n".join(lines) + "\n")
    part.rename(log)
    return status


def read(log):
    log = Path(log)
    lines = log.read_text().splitlines()
    if len(lines) < len(HEADER) + len(FOOTER):
        raise ValueError(f"{log}: not a run record")
    values = {}
    for name, line in zip(HEADER + FOOTER, lines[:len(HEADER)] + lines[-len(FOOTER):]):
        if not line.startswith(name + ": "):
            raise ValueError(f"{log}: no {name} line")
        values[name] = line.removeprefix(name + ": ").strip()
    for name in FOOTER:
        try:
            values[name] = int(values[name])
        except ValueError:
            raise ValueError(f"{log}: {name} {values[name]!r} is not a whole number") from None
    if not values["command"] or not values["commit"]:
        raise ValueError(f"{log}: empty command or commit")
    return Record(values["command"], values["commit"], values["exit"], values["seconds"],
                  values["cpu_seconds"], tuple(lines[len(HEADER):-len(FOOTER)]))


def main():
    if len(sys.argv) < 3:
        raise SystemExit("usage: python3 -m gemq.runrecord LOG COMMAND [ARGUMENT ...]")
    run(sys.argv[1], sys.argv[2:])


if __name__ == "__main__":
    main()
