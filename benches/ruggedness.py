import argparse
import json
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from gemq import ballast, mismatch, netlist

F0 = 40e9
VSWRS = [2, 3]
PHASES_DEG = list(range(0, 360, 45))
WORKERS = 2                      # ngspice runs at a time
DC_RETURN_OHM = 1e6              # holds rf_out at DC behind the DC block, and is part of the load
VCE_RANGE_V = (0.4, 2.0)         # npn13G2 model's valid Vce
RECORD = "ruggedness.json"
DOC = "doc/ruggedness.md"
SIM = "signoff sim signoff/gemqbandamp.toml ruggedness --corner CORNER -j 1 --out build/ruggedness/CORNER"


# LOADS
# Each load sits at rf_out, behind the amplifier's own 2 pF DC block: an inductor (upper half of the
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


def run_case(compression, held, vswr, phase_deg):
    z, lines = load_lines(vswr, phase_deg)
    case = {"vswr": vswr, "phase_deg": phase_deg, "z_ohm": [z.real, z.imag]}
    name = f"load_{vswr}to1_{phase_deg:03d}"
    started = time.monotonic()
    try:
        run = compression.drive(held, max(compression.DRIVES), load=lines, name=name)
        unit, least = ballast.least(run["base_currents"])
        case.update({
            "vce_peak_v": run["vce_peak"],
            "iout_dc_ma": run["iq"] * 1e3,
            "base_current_min_ua": least * 1e6,
            "base_current_unit": unit,
            "base_currents_ua": {name: value * 1e6 for name, value in run["base_currents"].items()},
            "pout_dbm": mismatch.delivered_dbm(run["v_out"], z),
        })
    except (SystemExit, ValueError, OSError) as failure:
        case["error"] = str(failure)
    case["seconds"] = time.monotonic() - started
    return case


def sweep():
    import compression
    import trim

    started = time.monotonic()
    record = {"corner": os.environ["SIGNOFF_CORNER"], "process": os.environ.get("SIGNOFF_PROCESS", ""),
              "vdd": trim.VDD, "temp": float(os.environ["SIGNOFF_TEMP"]), "basis": basis(),
              "pin_dbm": max(compression.DRIVES), "cases": []}
    try:
        code, _ = trim.calibrate()
        record["code"] = code
        held = trim.held(code)
        with ThreadPoolExecutor(WORKERS) as pool:
            record["cases"] = list(pool.map(lambda case: run_case(compression, held, *case), cases()))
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
    print(f"cases_failed = {failed}")
    if failed:
        sys.exit(record.get("error") or f"{failed} of {len(cases())} load cases failed")


# NOTE

OUTSIDE = f"outside the npn13G2 model's valid Vce range of {VCE_RANGE_V[0]} to {VCE_RANGE_V[1]} V"


def outside(volts):
    return volts > VCE_RANGE_V[1]


def sentence(text):
    return text[:1].upper() + text[1:]


def spread(case):
    currents = case["base_currents_ua"].values()
    return max(currents) - min(currents)


def table(record):
    rows = ["| VSWR | Phase (deg) | Load (ohm) | Collector peak (V) | Output DC current (mA) "
            "| Least base current (uA) | Base net | Unit spread (uA) | Delivered (dBm) | Remark |",
            "|---|---|---|---|---|---|---|---|---|---|"]
    for case in record["cases"]:
        real, imag = case["z_ohm"]
        load = f"{real:.1f} {'+' if imag >= 0 else '-'} j{abs(imag):.1f}"
        vswr = "1 (50 ohm)" if case["vswr"] == 1 else f"{case['vswr']}:1"
        if "error" in case:
            rows.append(f"| {vswr} | {case['phase_deg']} | {load} | | | | | | | Failed: {case['error']} |")
            continue
        remarks = []
        if outside(case["vce_peak_v"]):
            remarks.append(f"peak {OUTSIDE}")
        if case["base_current_min_ua"] < 0:
            remarks.append("base current reversed")
        rows.append(f"| {vswr} | {case['phase_deg']} | {load} | {case['vce_peak_v']:.3f} | {case['iout_dc_ma']:.2f} "
                    f"| {case['base_current_min_ua']:.2f} | {case['base_current_unit']} | {spread(case):.2f} "
                    f"| {case['pout_dbm']:.2f} | {sentence(', '.join(remarks))} |")
    return "\n".join(rows)


def worst(record):
    done = [case for case in record.get("cases", []) if "error" not in case]
    if not done:
        return None
    peak = max(done, key=lambda case: case["vce_peak_v"])
    least = min(done, key=lambda case: case["base_current_min_ua"])
    matched = [case for case in done if case["vswr"] == 1]
    return {"peak": peak, "least": least, "matched": matched[0] if matched else None}


def case_name(case):
    return "50 ohm" if case["vswr"] == 1 else f"{case['vswr']}:1 and {case['phase_deg']} deg"


def verdict(records):
    found = {corner: worst(record) for corner, record in records.items() if record and worst(record)}
    if not found:
        return "No corner gave a result, so the avalanche corner is not settled by this run."
    by_current = min(found, key=lambda corner: found[corner]["least"]["base_current_min_ua"])
    by_peak = max(found, key=lambda corner: found[corner]["peak"]["vce_peak_v"])
    least, peak = found[by_current]["least"], found[by_peak]["peak"]

    text = ("The mean base current is the forward base current less the avalanche current that the collector "
            "drives out of the base, so we take the corner with the lowest base current as the avalanche corner. "
            f"From these runs that is **{by_current}**, with {least['base_current_min_ua']:.2f} uA at "
            f"{case_name(least)}. The collector peaks at {least['vce_peak_v']:.3f} V in that case")
    text += f", {OUTSIDE}. " if outside(least["vce_peak_v"]) else ". "
    where = "at the same corner" if by_peak == by_current else f"at {by_peak}"
    text += f"The highest collector peak of the sweep, {peak['vce_peak_v']:.3f} V at {case_name(peak)}, is {where}"
    text += f" and also lies {OUTSIDE}." if outside(peak["vce_peak_v"]) else "."
    if by_peak != by_current:
        text += " The peak alone therefore does not name the avalanche corner."

    reversed_at = [corner for corner in found if found[corner]["least"]["base_current_min_ua"] < 0]
    if reversed_at:
        text += f" The base current reverses at {' and '.join(reversed_at)}."
    else:
        text += " The base current stays positive in every case that ran."
    text += "\n\nThe design review (finding R10) named fast_hot as the avalanche corner. "
    text += "These runs agree with it." if by_current == "fast_hot" else "These runs do not bear that out."
    return text


def summary(records):
    rows = ["| Corner | Code | Highest collector peak (V) | At | Least base current (uA) | At "
            "| Least base current at 50 ohm (uA) | Failed cases | Minutes | Remark |",
            "|---|---|---|---|---|---|---|---|---|---|"]
    for corner, record in records.items():
        if record is None:
            rows.append(f"| {corner} | | | | | | | all | | No record |")
            continue
        found = worst(record)
        failed = len(cases()) - len([case for case in record["cases"] if "error" not in case])
        cells, remark = ["", "", "", "", ""], ""
        if found and outside(found["peak"]["vce_peak_v"]):
            remark = sentence(f"peak {OUTSIDE}")
        if found:
            cells = [f"{found['peak']['vce_peak_v']:.3f}", case_name(found["peak"]),
                     f"{found['least']['base_current_min_ua']:.2f}", case_name(found["least"]),
                     f"{found['matched']['base_current_min_ua']:.2f}" if found["matched"] else ""]
        rows.append(f"| {corner} | {record.get('code', '')} | {' | '.join(cells)} | {failed} | {record['minutes']:.1f} "
                    f"| {remark} |")
    return "\n".join(rows)


def report(folder, corners):
    records = {}
    for corner in corners:
        found = sorted(Path(folder, corner).rglob(RECORD))
        records[corner] = json.loads(found[0].read_text()) if len(found) == 1 else None

    bases = sorted({record["basis"] for record in records.values() if record})
    drive = next((record["pin_dbm"] for record in records.values() if record), None)
    minutes = sum(record["minutes"] for record in records.values() if record)
    z_lines = "\n".join(f"| {vswr}:1 | {abs(mismatch.reflection(vswr, 0)):.3f} |" for vswr in VSWRS)
    parts = [
        "<!-- Generated by benches/ruggedness.py (make ruggedness). Edit the script, not this file. -->",
        "# Ruggedness into mismatched loads",
        "",
        "Under full drive the output stage's collector swings well above the supply, and into a mismatched load "
        "it swings further. Each output unit's base is fed through its rppd ballast from the mirror node, so "
        "avalanche current from the collector can reverse the mean base current and let the base float up. "
        f"We drive the calibrated amplifier at {drive if drive is not None else '(no run)'} dBm available, the largest "
        "drive of the compression bench, into loads on the 2:1 and 3:1 VSWR circles at eight phases, and into "
        "50 ohm for reference.",
        "",
        "## Method",
        "",
        "- The bench calibrates through the controller in d_cosim, holds the found code and runs one 40 GHz "
        "transient for each load, 1.5 ns long, measured over its last 20 periods.",
        "- Each load is placed at rf_out, behind the amplifier's own 2 pF DC block. It is a resistor in series "
        "with an inductor or a capacitor, beside a 1 Mohm DC return, and presents the reflection below at "
        "40 GHz, referred to 50 ohm at rf_out.",
        "- The collector peak is the highest v(xpa.xback.col_out) over the last 20 periods. The output DC current is "
        "the mean current in the collector choke. The base current of each unit is the mean drop across its "
        "ballast divided by the resistance of a lone rppd of the same size in the same deck, and the least "
        "over every unit is given with its base net. The units are identical in the schematic, so their spread "
        "shows the numerical resolution of that figure.",
        "- Delivered power is the fundamental's power into the load impedance.",
        "- The npn13G2's thermal time constant in the kit's model is about 5 ns for Nx=2, longer than the run. "
        "The junctions therefore stay near their quiescent self-heating and do not reach the temperature of the "
        "driven dissipation, which is higher.",
        "",
        "| VSWR | Reflection magnitude |",
        "|---|---|",
        z_lines,
        "",
        "## Run",
        "",
        f"The figures come from `make ruggedness`, which runs `{SIM}` at each corner, on the "
        f"{' and '.join(bases) if bases else 'unknown'} basis of the output stage. The whole sweep took "
        f"{minutes:.1f} minutes with two ngspice runs at a time.",
        "",
        "Not covered here are the slow corners, mismatch samples, other drive levels and a mismatched source.",
        "",
        "## Summary",
        "",
        summary(records),
        "",
        f"The model's figures for a collector peak above {VCE_RANGE_V[1]} V are extrapolations.",
        "",
        verdict(records),
        "",
    ]
    for corner, record in records.items():
        parts += [f"## {corner}", ""]
        if record is None:
            parts += [f"No record was written. The run under build/ruggedness/{corner} stopped before the sweep.", ""]
            continue
        parts += [f"{record['process']} MOS, {record['vdd']:g} V, {record['temp']:g} C, code {record.get('code', 'none')}, "
                  f"{record['basis']}, {record['minutes']:.1f} minutes.", ""]
        if "error" in record:
            parts += [f"The run failed: {record['error']}", ""]
        if record["cases"]:
            parts += [table(record), ""]
    Path(DOC).write_text("\n".join(parts))
    return all(record and "error" not in record and all("error" not in case for case in record["cases"])
               for record in records.values())


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--report", metavar="FOLDER", help="write the note from the runs under FOLDER")
    parser.add_argument("corners", nargs="*")
    args = parser.parse_args()
    if args.report:
        if not args.corners:
            parser.error("name the corners")
        if not report(args.report, args.corners):
            sys.exit(f"{DOC} lists failed runs")
    else:
        sweep()


if __name__ == "__main__":
    main()
