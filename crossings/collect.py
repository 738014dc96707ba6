import csv
import re
import shlex
import sys
import tomllib
from pathlib import Path

GENERATOR = "crossings/collect.py"


# RUN RECORDS
class Run:
    def __init__(self, log):
        self.log = Path(log)
        self.folder = self.log.with_suffix("")
        self.bench, self.case = self.folder.name.split(".", 1)
        lines = self.log.read_text().splitlines()
        if len(lines) < 3 or not lines[0].startswith("command: "):
            raise SystemExit(f"{self.log}: not a run record")
        self.command = lines[0].removeprefix("command: ")
        self.exit = int(field(lines, "exit", self.log))
        self.seconds = int(field(lines, "seconds", self.log))
        self.output = lines[1:-2]
        self.config = shlex.split(self.command)[2]
        self.figures, self.errors = printed_figures(self.bench, self.output)
        self.first_error = first_error(self.folder / "spec" / self.bench)
        self.basis = basis(self.output)
        self.conditions = conditions(self.folder / "spec" / self.bench)
        self.rows = table_rows(self.folder / "spec" / "table.md")
        self.netlists = netlists(self.folder / "spec" / "values.csv")
        if self.exit == 0 and not self.rows:
            raise SystemExit(f"{self.log}: the run passed but left no rows")

    def failed(self):
        return self.exit != 0 or bool(self.errors) or any(row["verdict"] == "failed" for row in self.rows)


def field(lines, name, log):
    for line in lines[-2:]:
        if line.startswith(name + ": "):
            return line.removeprefix(name + ": ")
    raise SystemExit(f"{log}: no {name} line")


def printed_figures(bench, output):
    figures, errors = {}, []
    pattern = re.compile(rf"^{re.escape(bench)} (.+?)( mismatch)?: (.*)$")
    for line in output:
        match = pattern.match(line)
        if not match:
            continue
        items = match.group(3).split(", ")
        pairs = [re.match(r"^(\w+)=(.+)$", item) for item in items]
        if not all(pairs):
            errors.append(match.group(3))
            continue
        if not match.group(2):
            figures.update(pair.groups() for pair in pairs)
    return figures, errors


def first_error(folder):
    for log in sorted(folder.glob("*/run.log")):
        lines = log.read_text(errors="replace").splitlines()
        for number, line in enumerate(lines):
            if line.startswith("Error"):
                following = lines[number + 1] if number + 1 < len(lines) else ""
                return " ".join([line.strip()] + ([following.strip()] if following.startswith(" ") else []))
    return None


def basis(output):
    for line in output:
        match = re.match(r"^Not a sign-off\. (.+?); runs in ", line)
        if match:
            return match.group(1)
    return "not reported"


def conditions(folder):
    decks = sorted(folder.glob("*/run.sp"))
    if not decks:
        return None
    header = decks[0].read_text().splitlines()[0]
    return header.removeprefix("* run at ")


def table_rows(path):
    if not path.exists():
        return []
    rows = []
    lines = path.read_text().splitlines()
    if len(lines) < 2 or not lines[0].startswith("| Row |"):
        raise SystemExit(f"{path}: not a row table")
    for line in lines[2:]:
        cells = [cell.strip().replace("\\|", "|") for cell in re.split(r"(?<!\\)\|", line)[1:-1]]
        if len(cells) != 8:
            raise SystemExit(f"{path}: garbled line: {line}")
        about, limit, worst, unit, where, least, greatest, status = cells
        rows.append({
            "about": about, "limit": limit, "worst": worst, "unit": unit, "where": where,
            "least": least, "greatest": greatest, "status": status, "verdict": verdict(status),
        })
    return rows


def verdict(status):
    for word, result in (("met", "met"), ("missed", "missed"), ("measured", "reported")):
        if status.startswith(word + " "):
            return result
    return "failed"


def netlists(path):
    if not path.exists():
        return set()
    with path.open() as handle:
        return {record["netlist"] for record in csv.DictReader(handle)}


# ROW NAMES
def row_names(config, seen=None):
    seen = seen or set()
    if config in seen:
        return {}
    seen.add(config)
    with open(config, "rb") as handle:
        data = tomllib.load(handle)
    names = {}
    includes = data.get("include", [])
    for included in [includes] if isinstance(includes, str) else includes:
        names.update(row_names(included, seen))
    for spec in data.get("spec", []):
        names[spec.get("about", spec["name"])] = spec["name"]
    return names


# DOCUMENT
def cell(row):
    value = f"{row['worst']} {row['unit']}".strip() if row["worst"] else ""
    if row["least"] != row["greatest"]:
        value += f" ({row['least']} to {row['greatest']})"
    if row["verdict"] == "missed":
        return f"{value}, **missed**"
    if row["verdict"] == "failed":
        return f"**{row['status']}**"
    return f"{value}, {row['verdict']}"


def write(runs, cases, path):
    names = row_names(runs[0].config)
    benches = list(dict.fromkeys(run.bench for run in runs))
    by_key = {(run.bench, run.case): run for run in runs}
    lines = [
        "# Crossings",
        "",
        f"This file is generated by {GENERATOR} from the runs of `make crossings`. Do not edit it by hand.",
        "",
        "Before the corners count as closed, each block's shortest bench is run once at the crossings that",
        "the specification's ranges allow. These runs are made outside CI, one `signoff sim` a bench and",
        "crossing, and every row below is judged by signoff against the specification's limit. The",
        "supply crossings are corners of signoff/gemqbandamp.toml at the other end of the supply range.",
        "The others are corners of crossings/gemqbandamp.toml, with the MOS and HBTs on one side of",
        "typical and the resistors and capacitors on the other.",
        "",
        "Where a row draws mismatch samples, its cell gives the worst sample and, in parentheses, the",
        "least and the greatest. The count is the row's own unless the command sets `--samples`.",
        "",
        "| Crossing | Process, supply, temperature and kit corners |",
        "|---|---|",
    ]
    for case in cases:
        conditions_seen = {run.conditions for run in runs if run.case == case and run.conditions}
        lines.append(f"| {case} | {' / '.join(sorted(conditions_seen)) or 'no deck written'} |")

    lines += ["", "## Misses and failures", ""]
    problems = []
    for run in runs:
        for row in run.rows:
            name = names.get(row["about"], row["about"])
            if row["verdict"] == "missed":
                problems.append(f"- {run.bench} at {run.case}: row {name} missed, {row['worst']} {row['unit']} against {row['limit']}.".replace("  ", " "))
            elif row["verdict"] == "failed":
                problems.append(f"- {run.bench} at {run.case}: row {name} {row['status']}.")
        for error in run.errors:
            problems.append(f"- {run.bench} at {run.case}: the run failed with `{shorten(run.first_error or error)}`.")
        if run.exit != 0 and not run.rows and not run.errors:
            problems.append(f"- {run.bench} at {run.case}: signoff exited with {run.exit} and left no rows.")
    lines += problems or ["Every row was met at every crossing."]

    for bench in benches:
        bench_runs = [by_key[bench, case] for case in cases if (bench, case) in by_key]
        lines += ["", f"## {bench}", ""]
        bases = {run.basis for run in bench_runs}
        netlist_kinds = set().union(*(run.netlists for run in bench_runs))
        lines.append(f"Basis: {'; '.join(sorted(bases))} (netlists judged: {', '.join(sorted(netlist_kinds)) or 'none'}).")
        lines += ["", "| Row | Limit | " + " | ".join(run.case for run in bench_runs) + " |",
                  "|---|---|" + "---|" * len(bench_runs)]
        abouts = list(dict.fromkeys(row["about"] for run in bench_runs for row in run.rows))
        for about in abouts:
            entries = []
            limit = ""
            for run in bench_runs:
                row = next((row for row in run.rows if row["about"] == about), None)
                entries.append(cell(row) if row else "not run")
                limit = limit or (row["limit"] if row else "")
            lines.append(f"| {names.get(about, about)} | {limit} | " + " | ".join(entries) + " |")

        figures = list(dict.fromkeys(name for run in bench_runs for name in run.figures))
        if figures:
            lines += ["", "Figures printed by the nominal run of each crossing:", "",
                      "| Figure | " + " | ".join(run.case for run in bench_runs) + " |",
                      "|---|" + "---|" * len(bench_runs)]
            for figure in figures:
                lines.append(f"| {figure} | " + " | ".join(run.figures.get(figure, "") for run in bench_runs) + " |")

        lines += ["", "| Crossing | Command | Time | Exit |", "|---|---|---|---|"]
        for run in bench_runs:
            lines.append(f"| {run.case} | `{run.command}` | {run.seconds} s | {run.exit} |")

    total = sum(run.seconds for run in runs)
    lines += ["", "## Run time", "",
              f"The {len(runs)} runs took {total} s of simulation in all, two at a time.", ""]
    Path(path).write_text("\n".join(lines))
    return problems


def shorten(text, length=160):
    text = text.replace("`", "'")
    return text if len(text) <= length else text[:length] + "..."


def main():
    if len(sys.argv) < 4:
        raise SystemExit("usage: collect.py BUILD_FOLDER DOCUMENT RUN.log ...")
    folder, document, logs = Path(sys.argv[1]), sys.argv[2], sys.argv[3:]
    missing = [log for log in logs if not Path(log).exists()]
    if missing:
        raise SystemExit(f"no record of {len(missing)} runs, first {missing[0]}")
    runs = [Run(log) for log in logs]
    if any(run.folder.parent != folder for run in runs):
        raise SystemExit(f"a run record lies outside {folder}")
    cases = list(dict.fromkeys(run.case for run in runs))
    problems = write(runs, cases, document)
    print("\n".join(problems) or "every row met")
    if problems or any(run.failed() for run in runs):
        sys.exit(1)


main()
