import os
import re
import subprocess
from pathlib import Path

from gemq import sar, spicedata

ROOT = Path.cwd()
FOLDER = Path(os.environ["SIGNOFF_DIR"])
HEADER = os.environ["SIGNOFF_HEADER"]
NETLIST = os.environ["SIGNOFF_NETLIST"]
VDD = float(os.environ["SIGNOFF_VDD"])
COSIMS = ["build/rtl/cal_sar_cosim.vvp", "build/rtl/cal_pair_cosim.vvp"]
# the tops, which no configuration lists as cells
TOPS = {"gemq_pa", "gemq_pa_hp"}

# ngspice's own complaints that void a run
FAULTS = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|unable to open|"
                    r"mismatched|too (few|many) parameters|could not find|no such vector", re.I | re.M)


def body(path, deck=True):
    """A bench deck's lines for a run of our own: no title, no .end, and the listed cells left to $SIGNOFF_NETLIST."""
    lines = []
    text = (ROOT / path).read_text().split("\n")
    for line in text[1:] if deck else text:
        line = line.replace("$ROOT", str(ROOT))
        include = re.match(r"\.include\s+(\S+)", line, re.I)
        if include and Path(include[1]).parent == ROOT / "design" and Path(include[1]).stem not in TOPS:
            continue
        if include and Path(include[1]).parent == ROOT / "benches":
            lines += body(Path(include[1]).relative_to(ROOT), deck=False).split("\n")
            continue
        if line.strip().lower() != ".end":
            lines.append(line)
    text = "\n".join(lines)
    # ngspice lowers the case of a path in sim_args, so the controller is linked into the run folder.
    for cosim in COSIMS:
        text = text.replace(f"{ROOT}/{cosim}", f"./{Path(cosim).name}")
    return text


def simulate(name, text, netlist=NETLIST):
    """Run one deck in the run folder; any fault of ngspice stops the bench."""
    for cosim in COSIMS:
        link = FOLDER / Path(cosim).name
        if link.name not in text or link.exists():
            continue
        if not (ROOT / cosim).exists():
            raise SystemExit(f"{cosim} is missing: run make rtl")
        link.symlink_to(ROOT / cosim)
    deck = FOLDER / f"{name}.sp"
    deck.write_text(f"* {name}\n.include {HEADER}\n.include {netlist}\n{text}\n.end\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=FOLDER, capture_output=True, text=True)
    (FOLDER / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode or (fault := FAULTS.search(done.stdout + done.stderr)):
        raise SystemExit(f"ngspice failed in {name}: " + (fault[0] if done.returncode == 0 else f"exit {done.returncode}"))
    return done.stdout


def calibrate():
    """The controller's search on the transistors; returns the held code and the log's figures."""
    log = simulate("calibration", body("benches/calibration.sp"))
    figures = spicedata.pick(log, ["code_found", "cal_done_ns", "iq_error_pct"])
    if not 0 < figures["cal_done_ns"] < 2.89e3:
        raise SystemExit(f"cal_done never rose: {figures['cal_done_ns']}")
    return int(figures["code_found"]), figures


def held(code):
    """The amplifier at DC levels with the code held on the controller's output cells."""
    bits = "".join(f".param code{bit}={(code >> bit) & 1}\n" for bit in range(5))
    return f".include {ROOT}/design/gemq_pa.sp\n" + bits + body("benches/held.sp", deck=False)


def calibrate_pair():
    """Both branches' searches on the transistors; returns the two held codes and the log's figures."""
    log = simulate("calibration", body("benches/calibration_hp.sp"))
    figures = spicedata.pick(log, ["code_found_a", "code_found_b", "cal_done_ns", "iq_error_pct"])
    if not 0 < figures["cal_done_ns"] < 2.89e3:
        raise SystemExit(f"cal_done never rose: {figures['cal_done_ns']}")
    return (int(figures["code_found_a"]), int(figures["code_found_b"])), figures


def held_pair(codes):
    """The variant at DC levels with each branch's code held on the controller's output cells."""
    bits = "".join(f".param code_{branch}{bit}={(code >> bit) & 1}\n"
                   for branch, code in zip("ab", codes) for bit in range(5))
    tops = "".join(f".include {ROOT}/design/{top}.sp\n" for top in ("gemq_pa", "gemq_pa_hp"))
    return tops + bits + body("benches/held_hp.sp", deck=False)


# DC TRIM SEARCH
# The drive benches take their code from the controller's search replayed at DC, in a deck whose
# instances stand in the same order as in their own decks. The kit draws each instance's mismatch in
# the order of the deck, so a code found in another deck, such as the calibration bench's, belongs to
# another sample. The calibration rows keep the controller in d_cosim, and the sparam bench holds the
# two codes against each other at every corner.

def run_search(circuit, branches):
    # KLU lost the operating point of the variant's second trial at fast_cold (NaN at cmp), where
    # Sparse 1.3 finds it, so the search runs on Sparse whatever the configuration sets.
    ports = "rsource rf_in 0 50\nrload rf_out 0 50\n.option sparse\n"
    control = "\n".join(sar.search_lines(branches, VDD))
    log = simulate("trim", circuit + ports + ".control\n" + control + "\n.endc\n")
    return sar.codes(spicedata.pick(log, sar.level_names(branches)), branches, VDD)


def trim_search():
    """The two-stage amplifier's code from the DC search."""
    branches = {"": ([f"vh{bit}" for bit in range(sar.BITS)], "cmp_cell")}
    top = "xpa rf_in rf_out vcc_drv vcc_out vdd 0 iref code4 code3 code2 code1 code0 cmp bias_on gemq_pa\n"
    return run_search(held(1 << (sar.BITS - 1)) + top, branches)[""]


def trim_search_pair():
    """Both branches' codes from the DC search, decided side by side as cal_pair does."""
    branches = {branch: ([f"vh{branch}{bit}" for bit in range(sar.BITS)], f"cmp_{branch}_cell") for branch in "ab"}
    top = ("xpa rf_in rf_out vcc_drv vcc_out vdd 0 iref_a iref_b code_a4 code_a3 code_a2 code_a1 code_a0 "
           "code_b4 code_b3 code_b2 code_b1 code_b0 cmp_a cmp_b bias_on gemq_pa_hp\n")
    reset_code = 1 << (sar.BITS - 1)
    codes = run_search(held_pair((reset_code, reset_code)) + top, branches)
    return codes["a"], codes["b"]
