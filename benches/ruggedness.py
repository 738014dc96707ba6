import argparse
import json
import math
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from gemq import ballast, mismatch, netlist, runrecord

F0 = 40e9
VSWRS = [2, 3]
PHASES_DEG = list(range(0, 360, 45))
WORKERS = 2                      # ngspice runs at a time
DC_RETURN_OHM = 1e6              # holds rf_out at DC behind the DC blocks, and is part of the load
VCE_RANGE_V = (0.4, 2.0)         # npn13G2 model's valid Vce
RECORD = "ruggedness.json"
DOC = "doc/ruggedness.md"

TOPS = {"gemqbandamp": "Two-stage amplifier", "gemqbandamp_hp": "High-power variant"}
# named in the order of the Amplifier's output arrays and collectors
BRANCHES = {"gemqbandamp": ("output stage",), "gemqbandamp_hp": ("branch a", "branch b")}


# LOADS
# Each load sits at rf_out, behind the amplifier's own DC blocks: an inductor (upper half of the
# chart) or a capacitor (lower half) in series with a resistor, beside a 1 Mohm DC return. Together
# they present Z = 50 (1 + G) / (1 - G) ohm at 40 GHz, G = (VSWR - 1) / (VSWR + 1) at the phase given,
# referred to 50 ohm at rf_out. The 50 ohm case is the compression bench's own largest drive.

def cases():
    return [(1, 0)] + [(vswr, phase) for vswr in VSWRS for phase in PHASES_DEG]


def load_lines(vswr, phase_deg):
    z = mismatch.impedance(mismatch.reflection(vswr, phase_deg))
    load = mismatch.series_load(z, F0, DC_RETURN_OHM)
    lines = f"rdc_return rf_out 0 {DC_RETURN_OHM:g}\n"
    # The resistor goes to ground. With the inductor on that side, ngspice's operating point failed at
    # fast_hot, though the load sits behind the DC block.
    if load.kind == "l":
        lines += f"lload rf_out load_mid {load.value:.6g}\nrload load_mid 0 {load.resistance:.6g}\n"
    elif load.kind == "c":
        lines += f"cload rf_out load_mid {load.value:.6g}\nrload load_mid 0 {load.resistance:.6g}\n"
    else:
        lines += f"rload rf_out 0 {load.resistance:.6g}\n"
    return z, lines


# FIGURES OF ONE DRIVE RUN

def branch_figures(run, arrays, collectors, names):
    """Least unit base current (uA) and collector peak (V) of each branch of a drive run."""
    if not len(names) == len(arrays) == len(collectors) > 0:
        raise ValueError("each branch needs one output array and one collector")
    grouped = {name: {} for name in names}
    for label, value in run["base_currents"].items():
        # A lone array's units carry their bare base net; with more, the array's path comes first.
        owners = [name for name, array in zip(names, arrays) if len(arrays) == 1 or label.startswith(array + ".")]
        if len(owners) != 1:
            raise ValueError(f"base net {label} belongs to no single output array")
        grouped[owners[0]][label.rsplit(".", 1)[-1]] = value

    figures = {}
    for name, collector in zip(names, collectors):
        if not grouped[name]:
            raise ValueError(f"no unit base currents of the {name}")
        peak = run["vce_peaks"].get(collector)
        if peak is None or not math.isfinite(peak):
            raise ValueError(f"no collector peak of the {name} ({collector})")
        net, least = ballast.least(grouped[name])
        figures[name] = {"vce_peak_v": peak, "base_current_min_ua": least * 1e6, "base_net": net}
    return figures


def case_figures(run, z, arrays, collectors, names):
    branches = branch_figures(run, arrays, collectors, names)
    least = min(branches, key=lambda name: branches[name]["base_current_min_ua"])
    currents = [value * 1e6 for value in run["base_currents"].values()]
    return {
        "vce_peak_v": max(branch["vce_peak_v"] for branch in branches.values()),
        "vce_peak_branch": max(branches, key=lambda name: branches[name]["vce_peak_v"]),
        "iout_dc_ma": run["iq"] * 1e3,
        "base_current_min_ua": branches[least]["base_current_min_ua"],
        "base_current_branch": least,
        "base_current_unit": branches[least]["base_net"],
        "unit_spread_ua": max(currents) - min(currents),
        "branches": branches,
        "pout_dbm": mismatch.delivered_dbm(run["v_out"], z),
    }


# SWEEP AT ONE CORNER

def basis(stage="nerf_output"):
    """schematic when the corner's netlist holds the design file's own output stage."""
    try:
        used = netlist.subckts(Path(os.environ["SIGNOFF_NETLIST"]).read_text()).get(stage)
    except (OSError, ValueError):
        return "unknown"
    drawn = netlist.subckts_of_files([Path("design") / f"{stage}.sp"])[stage]
    if used is None:
        return "unknown"
    return "schematic" if used.body == drawn.body else "extracted layout"


def bench(top):
    """(amplifier, largest drive in dBm, calibration, hold) of a top."""
    import compression
    import trim

    if top == "gemqbandamp":
        return compression.TWO_STAGE, max(compression.DRIVES), trim.trim_search, trim.held
    import compression_hp
    return compression_hp.VARIANT, max(compression_hp.DRIVES), trim.trim_search_pair, trim.held_pair


def run_case(amplifier, held, pin_dbm, names, vswr, phase_deg):
    import compression

    z, lines = load_lines(vswr, phase_deg)
    case = {"vswr": vswr, "phase_deg": phase_deg, "z_ohm": [z.real, z.imag]}
    name = f"load_{vswr}to1_{phase_deg:03d}"
    started = time.monotonic()
    try:
        run = compression.drive(held, pin_dbm, load=lines, name=name, amplifier=amplifier)
        case.update(case_figures(run, z, amplifier.arrays, amplifier.collectors, names))
        case["base_currents_ua"] = {label: value * 1e6 for label, value in run["base_currents"].items()}
    except (SystemExit, ValueError, OSError) as failure:
        case["error"] = str(failure)
    case["seconds"] = time.monotonic() - started
    return case


def sweep(top):
    import trim

    amplifier, pin_dbm, calibrate, hold = bench(top)
    names = BRANCHES[top]
    started = time.monotonic()
    record = {"top": top, "corner": os.environ["SIGNOFF_CORNER"], "process": os.environ.get("SIGNOFF_PROCESS", ""),
              "vdd": trim.VDD, "temp": float(os.environ["SIGNOFF_TEMP"]), "basis": basis(),
              "pin_dbm": pin_dbm, "branches": list(names), "cases": []}
    try:
        code = calibrate()
        record["code"] = code
        held = hold(code)
        with ThreadPoolExecutor(WORKERS) as pool:
            record["cases"] = list(pool.map(lambda case: run_case(amplifier, held, pin_dbm, names, *case), cases()))
    except (SystemExit, ValueError) as failure:
        record["error"] = f"calibration: {failure}"
    record["minutes"] = (time.monotonic() - started) / 60
    (trim.FOLDER / RECORD).write_text(json.dumps(record, indent=1))

    done = [case for case in record["cases"] if "error" not in case]
    failed = len(cases()) - len(done)
    if done:
        print(f"vce_peak_max_v = {max(case['vce_peak_v'] for case in done):.6g}")
        print(f"base_current_min_ua = {min(case['base_current_min_ua'] for case in done):.6g}")
        print(f"iout_dc_max_ma = {max(case['iout_dc_ma'] for case in done):.6g}")
        if len(names) > 1:
            for name in names:
                label = name.replace(" ", "_")
                print(f"vce_peak_{label}_max_v = {max(case['branches'][name]['vce_peak_v'] for case in done):.6g}")
                print(f"base_current_{label}_min_ua = "
                      f"{min(case['branches'][name]['base_current_min_ua'] for case in done):.6g}")
    print(f"cases_failed = {failed}")
    if failed:
        sys.exit(record.get("error") or f"{failed} of {len(cases())} load cases failed")


# NOTE

OUTSIDE = f"outside the npn13G2 model's valid Vce range of {VCE_RANGE_V[0]} to {VCE_RANGE_V[1]} V"


class Run:
    """One corner of one top: its run record and the bench's own record, if it wrote one."""

    def __init__(self, log):
        self.log = Path(log)
        if not self.log.exists():
            raise SystemExit(f"{self.log}: no run record")
        self.top, _, self.corner = self.log.stem.partition(".")
        if self.top not in TOPS or not self.corner:
            raise SystemExit(f"{self.log}: not named TOP.CORNER.log for a top of {', '.join(TOPS)}")
        try:
            self.run = runrecord.read(self.log)
        except ValueError as failure:
            raise SystemExit(str(failure)) from None
        found = sorted(self.log.with_suffix("").rglob(RECORD))
        self.record = json.loads(found[0].read_text()) if len(found) == 1 else None
        if self.record is not None and (self.record.get("top") != self.top or "cases" not in self.record):
            raise SystemExit(f"{found[0]}: not a {self.top} sweep record")

    def ok(self):
        return (self.run.exit == 0 and self.record is not None and "error" not in self.record
                and len(self.record["cases"]) == len(cases())
                and all("error" not in case for case in self.record["cases"]))


def outside(volts):
    return volts > VCE_RANGE_V[1]


def sentence(text):
    return text[:1].upper() + text[1:]


def done_cases(record):
    return [case for case in record.get("cases", []) if "error" not in case]


def several(record):
    return len(record.get("branches", [])) > 1


def case_name(case, record=None, figure=None):
    name = "50 ohm" if case["vswr"] == 1 else f"{case['vswr']}:1 and {case['phase_deg']} deg"
    if record is not None and several(record):
        name += f", {case[figure]}"
    return name


def code_text(code):
    if code is None:
        return "none"
    return "/".join(str(value) for value in code) if isinstance(code, list) else str(code)


def table(record):
    names = record["branches"]
    if several(record):
        peaks = [f"Collector peak, {name} (V)" for name in names]
        least = [f"Least base current, {name} (uA) | Base net" for name in names]
    else:
        peaks, least = ["Collector peak (V)"], ["Least base current (uA) | Base net"]
    header = ["VSWR", "Phase (deg)", "Load (ohm)", *peaks, "Output DC current (mA)", *least,
              "Unit spread (uA)", "Delivered (dBm)", "Remark"]
    width = len(" | ".join(header).split(" | "))
    rows = ["| " + " | ".join(header) + " |", "|" + "---|" * width]
    for case in record["cases"]:
        real, imag = case["z_ohm"]
        load = f"{real:.1f} {'+' if imag >= 0 else '-'} j{abs(imag):.1f}"
        vswr = "1 (50 ohm)" if case["vswr"] == 1 else f"{case['vswr']}:1"
        if "error" in case:
            rows.append(f"| {vswr} | {case['phase_deg']} | {load} |" + " |" * (width - 4) + f" Failed: {case['error']} |")
            continue
        branches = [case["branches"][name] for name in names]
        remarks = []
        if outside(case["vce_peak_v"]):
            remarks.append(f"peak {OUTSIDE}")
        if case["base_current_min_ua"] < 0:
            remarks.append("base current reversed")
        cells = [vswr, str(case["phase_deg"]), load, *(f"{branch['vce_peak_v']:.3f}" for branch in branches),
                 f"{case['iout_dc_ma']:.2f}",
                 *(f"{branch['base_current_min_ua']:.2f} | {branch['base_net']}" for branch in branches),
                 f"{case['unit_spread_ua']:.2f}", f"{case['pout_dbm']:.2f}", sentence(", ".join(remarks))]
        rows.append("| " + " | ".join(cells) + " |")
    return "\n".join(rows)


def worst(record):
    done = done_cases(record)
    if not done:
        return None
    peak = max(done, key=lambda case: case["vce_peak_v"])
    least = min(done, key=lambda case: case["base_current_min_ua"])
    matched = [case for case in done if case["vswr"] == 1]
    return {"peak": peak, "least": least, "matched": matched[0] if matched else None}


def branch_gap(record):
    """Largest difference between the branches over the sweep: (base current in uA, peak in V)."""
    done = done_cases(record)
    if not done or not several(record):
        return None
    def gap(case, figure):
        values = [branch[figure] for branch in case["branches"].values()]
        return max(values) - min(values)
    return (max(gap(case, "base_current_min_ua") for case in done),
            max(gap(case, "vce_peak_v") for case in done))


def verdict(top, runs):
    found = {run.corner: (run.record, worst(run.record)) for run in runs if run.record and worst(run.record)}
    if not found:
        return "No corner gave a result, so the avalanche corner is not settled by this run."
    by_current = min(found, key=lambda corner: found[corner][1]["least"]["base_current_min_ua"])
    by_peak = max(found, key=lambda corner: found[corner][1]["peak"]["vce_peak_v"])
    record = found[by_current][0]
    least, peak = found[by_current][1]["least"], found[by_peak][1]["peak"]

    text = ("The mean base current is the forward base current less the avalanche current that the collector "
            "drives out of the base, so we take the corner with the lowest base current as the avalanche corner. "
            f"From these runs that is **{by_current}**, with {least['base_current_min_ua']:.2f} uA at "
            f"{case_name(least, record, 'base_current_branch')}. The collector peaks at {least['vce_peak_v']:.3f} V "
            "in that case")
    text += f", {OUTSIDE}. " if outside(least["vce_peak_v"]) else ". "
    where = "at the same corner" if by_peak == by_current else f"at {by_peak}"
    text += (f"The highest collector peak of the sweep, {peak['vce_peak_v']:.3f} V at "
             f"{case_name(peak, found[by_peak][0], 'vce_peak_branch')}, is {where}")
    text += f" and also lies {OUTSIDE}." if outside(peak["vce_peak_v"]) else "."
    if by_peak != by_current:
        text += " The peak alone therefore does not name the avalanche corner."

    reversed_at = [corner for corner in found if found[corner][1]["least"]["base_current_min_ua"] < 0]
    if reversed_at:
        text += f" The base current reverses at {' and '.join(reversed_at)}."
    else:
        text += " The base current stays positive in every case that ran."

    gaps = [gap for gap in (branch_gap(run.record) for run in runs if run.record) if gap]
    if gaps:
        text += (" Both branches see the same load through the combiner. They differ by at most "
                 f"{max(gap[0] for gap in gaps):.2f} uA in least base current and "
                 f"{max(gap[1] for gap in gaps) * 1e3:.0f} mV in collector peak over the sweep.")
    if top == "gemqbandamp":
        text += "\n\nThe design review (finding R10) named fast_hot as the avalanche corner. "
        text += "These runs agree with it." if by_current == "fast_hot" else "These runs do not bear that out."
    return text


def inside(corner, runs, within):
    """Whether corner, in these runs of one top, has no lower base current and no higher peak than the
    corners within; None when a result is missing."""
    found = {run.corner: worst(run.record) for run in runs if run.record and worst(run.record)}
    if corner not in found or not all(other in found for other in within):
        return None
    return (found[corner]["least"]["base_current_min_ua"] >= min(found[other]["least"]["base_current_min_ua"]
                                                                 for other in within)
            and found[corner]["peak"]["vce_peak_v"] <= max(found[other]["peak"]["vce_peak_v"] for other in within))


def left_out(top, runs, by_top):
    """A sentence on each corner that another top ran and this one did not, and whether it may be left out."""
    corners = [run.corner for run in runs]
    lines, problems = [], []
    for other, other_runs in by_top.items():
        if other == top:
            continue
        for corner in [run.corner for run in other_runs if run.corner not in corners]:
            verdict = inside(corner, other_runs, corners)
            if verdict:
                lines.append(f"{corner} is not swept here because in the {TOPS[other].lower()}'s sweep it has neither "
                             f"a lower base current nor a higher collector peak than {' or '.join(corners)}.")
            else:
                reason = "has no result there" if verdict is None else "binds there on one of the figures"
                lines.append(f"{corner} is not swept here, though in the {TOPS[other].lower()}'s sweep it {reason}.")
                problems.append(f"{top}: {corner} not swept, and the {other} sweep {reason}")
    return " ".join(lines), problems


def summary(runs):
    rows = ["| Corner | Code | Highest collector peak (V) | At | Least base current (uA) | At "
            "| Least base current at 50 ohm (uA) | Failed cases | Minutes | Remark |",
            "|---|---|---|---|---|---|---|---|---|---|"]
    for run in runs:
        record = run.record
        if record is None:
            rows.append(f"| {run.corner} | | | | | | | all | | No record |")
            continue
        found = worst(record)
        failed = len(cases()) - len(done_cases(record))
        cells, remark = ["", "", "", "", ""], ""
        if found and outside(found["peak"]["vce_peak_v"]):
            remark = sentence(f"peak {OUTSIDE}")
        if found:
            cells = [f"{found['peak']['vce_peak_v']:.3f}", case_name(found["peak"], record, "vce_peak_branch"),
                     f"{found['least']['base_current_min_ua']:.2f}",
                     case_name(found["least"], record, "base_current_branch"),
                     f"{found['matched']['base_current_min_ua']:.2f}" if found["matched"] else ""]
        rows.append(f"| {run.corner} | {code_text(record.get('code'))} | {' | '.join(cells)} | {failed} "
                    f"| {record['minutes']:.1f} | {remark} |")
    return "\n".join(rows)


def report(logs, doc=DOC):
    runs = [Run(log) for log in logs]
    by_top = {}
    for run in runs:
        by_top.setdefault(run.top, []).append(run)
    drives = {top: next((run.record["pin_dbm"] for run in top_runs if run.record), None)
              for top, top_runs in by_top.items()}
    drive_text = " and ".join(f"{'(no run)' if pin is None else f'{pin:g} dBm'} available for the "
                              f"{TOPS[top].lower()}" for top, pin in drives.items())
    z_lines = "\n".join(f"| {vswr}:1 | {abs(mismatch.reflection(vswr, 0)):.3f} |" for vswr in VSWRS)
    commits = sorted({run.run.commit for run in runs})
    parts = [
        "<!-- Generated by benches/ruggedness.py (make ruggedness). Edit the script, not this file. -->",
        "# Ruggedness into mismatched loads",
        "",
        "Under full drive the output stage's collector swings well above the supply, and into a mismatched load "
        "it swings further. Each output unit's base is fed through its rppd ballast from the mirror node, so "
        "avalanche current from the collector can reverse the mean base current and let the base float up. "
        "We drive each calibrated top at the largest drive of its compression bench "
        f"({drive_text}) into loads on the 2:1 and 3:1 VSWR circles at eight phases, and into 50 ohm for "
        "reference. The high-power variant's two branches each end in the two-stage amplifier's output "
        "stage, and both are read.",
        "",
        "## Method",
        "",
        "- The bench finds the codes by the controller's search replayed at DC (both branches side by side "
        "for the variant), holds them and runs one 40 GHz transient for each load, 1 ns long, measured over "
        "its last 20 periods.",
        "- Each load is placed at rf_out, behind the 2 pF DC block of the output stage (in the variant, behind "
        "the combiner and each branch's DC block). It is a resistor in series with an inductor or a capacitor, "
        "beside a 1 Mohm DC return, and presents the reflection below at 40 GHz, referred to 50 ohm at rf_out. "
        "In the variant the combiner's L-sections turn each load before it reaches the branches, so a phase "
        "there does not load the output stages as the same phase loads the two-stage amplifier's.",
        "- The collector peak is the highest voltage of each output stage's col_out node over the last 20 "
        "periods. The output DC current is the mean current in the output collector chokes, both branches "
        "together in the variant. The base current of each unit is the mean drop across its ballast divided "
        "by the resistance of a lone rppd of the same size in the same deck, and the least over the units of "
        "each output stage is given with its base net. The units are identical in the schematic, so their "
        "spread over every unit of the top shows the numerical resolution of that figure.",
        "- Delivered power is the fundamental's power into the load impedance.",
        "- The npn13G2's thermal time constant in the kit's model is about 5 ns for Nx=2, longer than the run. "
        "The junctions therefore stay near their quiescent self-heating and do not reach the temperature of the "
        "driven dissipation, which is higher.",
        "",
        "| VSWR | Reflection magnitude |",
        "|---|---|",
        z_lines,
        "",
        "## Runs",
        "",
        "The figures come from `make ruggedness`, one `signoff sim` of the top's ruggedness bench at each corner, "
        f"with two ngspice runs at a time, on commit {' and '.join(commits)}.",
        "",
        "| Top | Corner | Command | Commit | Wall time (s) | CPU time (s) | Exit |",
        "|---|---|---|---|---|---|---|",
    ]
    parts += [f"| {run.top} | {run.corner} | `{run.run.command}` | {run.run.commit} | {run.run.seconds} "
              f"| {run.run.cpu_seconds} | {run.run.exit} |" for run in runs]
    parts += ["", f"The {len(runs)} run{'s' if len(runs) != 1 else ''} took {sum(run.run.seconds for run in runs)} s of wall time and "
              f"{sum(run.run.cpu_seconds for run in runs)} s of CPU time.", "",
              "Not covered here are the slow corners, mismatch samples, other drive levels and a mismatched source.",
              "", f"The model's figures for a collector peak above {VCE_RANGE_V[1]} V are extrapolations.", ""]

    problems = [f"{run.top} at {run.corner}: the run failed" for run in runs if not run.ok()]
    for top, top_runs in by_top.items():
        note, missed = left_out(top, top_runs, by_top)
        problems += missed
        bases = sorted({run.record["basis"] for run in top_runs if run.record})
        parts += [f"## {TOPS[top]} ({top})", "",
                  f"Swept at {', '.join(run.corner for run in top_runs)}, on the "
                  f"{' and '.join(bases) if bases else 'unknown'} basis of the output stage. {note}".rstrip(), "",
                  summary(top_runs), "", verdict(top, top_runs), ""]
        for run in top_runs:
            record = run.record
            parts += [f"### {top} at {run.corner}", ""]
            run_line = f"Run `{run.run.command}` on commit {run.run.commit}, exit {run.run.exit}."
            if record is None:
                parts += [f"{run_line} It wrote no sweep record, so it stopped before the sweep.", ""]
                continue
            parts += [f"{run_line} {record['process']} MOS, {record['vdd']:g} V, {record['temp']:g} C, "
                      f"code {code_text(record.get('code'))}, {record['basis']}, {record['minutes']:.1f} minutes.", ""]
            if "error" in record:
                parts += [f"The run failed: {record['error']}", ""]
            if record["cases"]:
                parts += [table(record), ""]
    Path(doc).write_text("\n".join(parts))
    return problems


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--top", choices=TOPS, help="sweep this top at the signoff corner")
    parser.add_argument("--report", nargs="+", metavar="LOG", help="write the note from these TOP.CORNER.log runs")
    parser.add_argument("--doc", default=DOC, help="where the note goes")
    args = parser.parse_args()
    if args.report:
        problems = report(args.report, args.doc)
        if problems:
            sys.exit(f"{args.doc} lists failed runs:\n" + "\n".join(problems))
    elif args.top:
        sweep(args.top)
    else:
        parser.error("give --top or --report")


if __name__ == "__main__":
    main()
