import csv
import re
import shlex
import sys
import tomllib
from pathlib import Path

from gemq import runrecord

GENERATOR = "crossings/collect.py"
TOPS = {"gemqbandamp": "Two-stage amplifier", "gemqbandamp_hp": "High-power variant"}


# RUN RECORDS
class Run:
    def __init__(self, log):
        self.log = Path(log)
        self.folder = self.log.with_suffix("")
        parts = self.folder.name.split(".")
        if len(parts) != 3 or parts[0] not in TOPS:
            raise SystemExit(f"{self.log}: not named TOP.BENCH.CROSSING.log for a top of {', '.join(TOPS)}")
        self.top, self.bench, self.case = parts
        try:
            record = runrecord.read(self.log)
        except ValueError as failure:
            raise SystemExit(str(failure)) from None
        self.command, self.commit = record.command, record.commit
        self.exit, self.seconds, self.cpu_seconds = record.exit, record.seconds, record.cpu_seconds
        self.output = list(record.output)
        words = shlex.split(self.command)
        if words[:2] != ["signoff", "sim"] or len(words) < 4 or words[3] != self.bench:
            raise SystemExit(f"{self.log}: not a signoff sim of {self.bench}")
        self.config = words[2]
        self.corner = words[words.index("--corner") + 1] if "--corner" in words else None
        self.figures, self.errors = printed_figures(self.bench, self.output)
        self.first_error = first_error(self.folder / "spec" / self.bench)
        self.basis = basis(self.output)
        self.conditions = conditions(self.folder / "spec" / self.bench)
        self.rows = table_rows(self.folder / "spec" / "table.md")
        self.netlists = netlists(self.folder / "spec" / "values.csv")
        if self.exit == 0 and not self.rows:
            raise SystemExit(f"{self.log}: the run passed but left no rows")

    def failed(self):
        return self.exit != 0 or bool(self.errors) or any(row["verdict"] in ("missed", "failed") for row in self.rows)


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
    for log in sorted(folder.glob("*/run.log")) + sorted(folder.glob("*/*.log")):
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


KIT_LIBRARIES = {"MOSlv": "mos", "RES": "res", "CAP": "cap", "HBT": "hbt"}


def conditions(folder):
    """Process, supply, temperature and kit corners, from a deck's title or a command's header."""
    decks = sorted(folder.glob("*/run.sp"))
    if decks:
        return decks[0].read_text().splitlines()[0].removeprefix("* run at ")
    headers = sorted(folder.glob("*/header.spice"))
    if not headers:
        return None
    text = headers[0].read_text()
    corners = {kind: re.search(rf"corner{name}\.lib\s+{kind}_(\w+)", text) for name, kind in KIT_LIBRARIES.items()}
    temp = re.search(r"^\.temp\s+(\S+)", text, re.M)
    vdd = re.search(r"^\.param\s+vdd=(\S+)", text, re.M)
    if not (all(corners.values()) and temp and vdd):
        raise SystemExit(f"{headers[0]}: no process, supply or temperature")
    return (f"{corners['mos'][1]}, {float(vdd[1]):g} V, {float(temp[1]):g} C, res {corners['res'][1]}, "
            f"cap {corners['cap'][1]}, hbt {corners['hbt'][1]}")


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
        if status == word or status.startswith(word + " "):
            return result
    return "failed"


def netlists(path):
    if not path.exists():
        return set()
    with path.open() as handle:
        return {record["netlist"] for record in csv.DictReader(handle)}


# ROWS OF A CONFIGURATION
def row_specs(config, seen=None):
    """Each row's name and sign-off corners (None for every corner), by its description."""
    seen = seen or set()
    if config in seen:
        return {}
    seen.add(config)
    with open(config, "rb") as handle:
        data = tomllib.load(handle)
    specs = {}
    includes = data.get("include", [])
    for included in [includes] if isinstance(includes, str) else includes:
        specs.update(row_specs(included, seen))
    for spec in data.get("spec", []):
        specs[spec.get("about", spec["name"])] = (spec["name"], spec.get("corners"))
    return specs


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


def held_at(corners, run):
    if corners is None or run.corner in corners:
        return ""
    return f" (sign-off holds it at {', '.join(corners)} only)"


def problems_of(run, specs):
    found = []
    where = f"{run.top} {run.bench} at {run.case}"
    for row in run.rows:
        name, corners = specs.get(row["about"], (row["about"], None))
        if row["verdict"] == "missed":
            found.append(f"- {where}: row {name} missed, {row['worst']} {row['unit']} against "
                         f"{row['limit']}{held_at(corners, run)}.".replace("  ", " "))
        elif row["verdict"] == "failed":
            found.append(f"- {where}: row {name} {row['status']}{held_at(corners, run)}.")
    for error in run.errors:
        found.append(f"- {where}: the run failed with `{shorten(run.first_error or error)}`.")
    if run.exit != 0 and not run.rows and not run.errors:
        found.append(f"- {where}: signoff exited with {run.exit} and left no rows.")
    if run.exit != 0 and run.rows and not any(row["verdict"] in ("missed", "failed") for row in run.rows):
        found.append(f"- {where}: signoff exited with {run.exit} though every row it wrote was met.")
    return found


def bench_section(bench, bench_runs, specs):
    lines = ["", f"### {bench}", ""]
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
        lines.append(f"| {specs.get(about, (about, None))[0]} | {limit} | " + " | ".join(entries) + " |")

    figures = list(dict.fromkeys(name for run in bench_runs for name in run.figures))
    if figures:
        lines += ["", "Figures printed by the nominal run of each crossing:", "",
                  "| Figure | " + " | ".join(run.case for run in bench_runs) + " |",
                  "|---|" + "---|" * len(bench_runs)]
        for figure in figures:
            lines.append(f"| {figure} | " + " | ".join(run.figures.get(figure, "") for run in bench_runs) + " |")

    lines += ["", "| Crossing | Command | Commit | Wall time | CPU time | Exit |", "|---|---|---|---|---|---|"]
    for run in bench_runs:
        lines.append(f"| {run.case} | `{run.command}` | {run.commit} | {run.seconds} s | {run.cpu_seconds} s | {run.exit} |")
    return lines


def write(runs, path):
    cases = list(dict.fromkeys(run.case for run in runs))
    tops = [top for top in TOPS if any(run.top == top for run in runs)]
    specs = {top: row_specs(next(run.config for run in runs if run.top == top)) for top in tops}
    for run in runs:
        # The crossing's own configuration includes the sign-off one, so both describe the same rows.
        if row_specs(run.config) != specs[run.top]:
            raise SystemExit(f"{run.log}: {run.config} holds other rows than the {run.top} runs before it")
    commits = sorted({run.commit for run in runs})
    lines = [
        "# Crossings",
        "",
        f"This file is generated by {GENERATOR} from the runs of `make crossings`. Do not edit it by hand.",
        "",
        "Before the corners count as closed, each block's shortest bench is run once at the crossings that",
        "the specification's ranges allow, for the two-stage amplifier and for the high-power variant.",
        "These runs are made outside CI, one `signoff sim` a bench and crossing, and every row below is",
        "judged by signoff against its limit, including rows that sign-off holds at fewer corners. The",
        "supply crossings are corners of the top's sign-off configuration at the other end of the supply",
        "range. The others are corners of crossings/gemqbandamp.toml and crossings/gemqbandamp_hp.toml,",
        "with the MOS and HBTs on one side of typical and the resistors and capacitors on the other.",
        "",
        "Where a row draws mismatch samples, its cell gives the worst sample and, in parentheses, the",
        "least and the greatest. The count is the row's own unless the command sets `--samples`.",
        f"Every run was made on commit {' and '.join(commits)}, and each bench's table of runs gives its",
        "command.",
        "",
        "| Crossing | Process, supply, temperature and kit corners |",
        "|---|---|",
    ]
    for case in cases:
        conditions_seen = {run.conditions for run in runs if run.case == case and run.conditions}
        lines.append(f"| {case} | {' / '.join(sorted(conditions_seen)) or 'no deck written'} |")

    problems = [problem for run in runs for problem in problems_of(run, specs[run.top])]
    lines += ["", "## Misses and failures", ""]
    lines += problems or ["Every row was met at every crossing."]

    for top in tops:
        top_runs = [run for run in runs if run.top == top]
        lines += ["", f"## {TOPS[top]} ({top})"]
        by_key = {(run.bench, run.case): run for run in top_runs}
        for bench in dict.fromkeys(run.bench for run in top_runs):
            bench_runs = [by_key[bench, case] for case in cases if (bench, case) in by_key]
            lines += bench_section(bench, bench_runs, specs[top])

    lines += ["", "## Run time", ""]
    for top in tops:
        top_runs = [run for run in runs if run.top == top]
        lines.append(f"The {len(top_runs)} run{'s' if len(top_runs) != 1 else ''} of {top} took {sum(run.seconds for run in top_runs)} s of wall time "
                     f"and {sum(run.cpu_seconds for run in top_runs)} s of CPU time, two runs at a time.")
    lines.append("")
    Path(path).write_text("\n".join(lines))
    return problems


def shorten(text, length=160):
    text = text.replace("`", "'")
    return text if len(text) <= length else text[:length] + "..."


def main(argv):
    if len(argv) < 3:
        raise SystemExit("usage: collect.py BUILD_FOLDER DOCUMENT RUN.log ...")
    folder, document, logs = Path(argv[0]), argv[1], argv[2:]
    missing = [log for log in logs if not Path(log).exists()]
    if missing:
        raise SystemExit(f"no record of {len(missing)} runs, first {missing[0]}")
    runs = [Run(log) for log in logs]
    if any(run.folder.parent != folder for run in runs):
        raise SystemExit(f"a run record lies outside {folder}")
    problems = write(runs, document)
    print("\n".join(problems) or "every row met")
    if problems or any(run.failed() for run in runs):
        sys.exit(1)


if __name__ == "__main__":
    main(sys.argv[1:])
