import csv
import shutil
import sys
from pathlib import Path

TABLES = ("sparameters", "power_model", "power_transistors", "op1db_band")


def run_folder(root, corner):
    return root / corner / "spec" / "sweeps" / corner


def exit_status(log):
    """The exit line that the make rule appends to a run's log."""
    lines = [line for line in log.read_text().splitlines() if line.startswith("exit: ")] if log.exists() else []
    if len(lines) != 1:
        raise ValueError(f"{log}: no single exit line")
    return int(lines[0].split()[1])


def read_table(path):
    with open(path, newline="") as stream:
        rows = list(csv.reader(stream))
    if len(rows) < 2 or any(len(row) != len(rows[0]) for row in rows):
        raise ValueError(f"{path}: empty or ragged table")
    for row in rows[1:]:
        for value in row:
            float(value)
    return rows


def collect(root, corners):
    """Join each corner's tables into one with a corner column; returns the failed corners with reasons."""
    failed = {}
    joined = {table: [] for table in TABLES}
    header = {}
    touchstone = root / "touchstone"
    touchstone.mkdir(parents=True, exist_ok=True)
    for corner in corners:
        try:
            status = exit_status(root / f"{corner}.log")
            if status:
                raise ValueError(f"signoff sim exited with {status}")
            folder = run_folder(root, corner)
            tables = {table: read_table(folder / f"{table}.csv") for table in TABLES}
            networks = list(folder.glob("*.s2p"))
            if len(networks) != 1:
                raise ValueError(f"{len(networks)} Touchstone files in {folder}")
        except (OSError, ValueError) as error:
            failed[corner] = str(error)
            continue
        for table, rows in tables.items():
            if header.setdefault(table, rows[0]) != rows[0]:
                failed[corner] = f"{table}.csv has other columns"
                break
            joined[table] += [[corner] + row for row in rows[1:]]
        shutil.copy(networks[0], touchstone / networks[0].name)

    for table, rows in joined.items():
        if table in header:
            with open(root / f"{table}.csv", "w", newline="") as stream:
                writer = csv.writer(stream)
                writer.writerow(["corner"] + header[table])
                writer.writerows(rows)
    return failed


def main():
    root, corners = Path(sys.argv[1]), sys.argv[2:]
    if not corners:
        raise SystemExit("usage: sweeps_collect.py FOLDER CORNER...")
    failed = collect(root, corners)
    lines = [f"{corner}: {'failed, ' + failed[corner] if corner in failed else 'done'}" for corner in corners]
    (root / "status.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    if failed:
        raise SystemExit(1)


if __name__ == "__main__":
    main()
