import os
import re
import subprocess
from pathlib import Path

from gemq import spicedata

ROOT = Path.cwd()
FOLDER = Path(os.environ["SIGNOFF_DIR"])
HEADER = os.environ["SIGNOFF_HEADER"]
NETLIST = os.environ["SIGNOFF_NETLIST"]
VDD = float(os.environ["SIGNOFF_VDD"])
COSIM = "build/rtl/cal_sar_cosim.vvp"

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
        if include and Path(include[1]).parent == ROOT / "design" and Path(include[1]).stem != "gemq_pa":
            continue
        if include and Path(include[1]).parent == ROOT / "benches":
            lines += body(Path(include[1]).relative_to(ROOT), deck=False).split("\n")
            continue
        if line.strip().lower() != ".end":
            lines.append(line)
    text = "\n".join(lines)
    # ngspice lowers the case of a path in sim_args, so the controller is linked into the run folder.
    return text.replace(f"{ROOT}/{COSIM}", "./cal_sar_cosim.vvp")


def simulate(name, text):
    """Run one deck in the run folder; any fault of ngspice stops the bench."""
    link = FOLDER / "cal_sar_cosim.vvp"
    if not link.exists():
        if not (ROOT / COSIM).exists():
            raise SystemExit(f"{COSIM} is missing: run make rtl")
        link.symlink_to(ROOT / COSIM)
    deck = FOLDER / f"{name}.sp"
    deck.write_text(f"* {name}\n.include {HEADER}\n.include {NETLIST}\n{text}\n.end\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=FOLDER, capture_output=True, text=True)
    (FOLDER / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode or (fault := FAULTS.search(done.stdout + done.stderr)):
        raise SystemExit(f"ngspice failed in {name}: " + (fault[0] if done.returncode == 0 else f"exit {done.returncode}"))
    return done.stdout


def calibrate():
    """The controller's search on the transistors; returns the held code and the log's figures."""
    log = simulate("calibration", body("benches/calibration.sp"))
    figures = spicedata.pick(log, ["code_found", "cal_done_ns", "iq_error_pct"])
    if not 0 < figures["cal_done_ns"] < 1.5e3:
        raise SystemExit(f"cal_done never rose: {figures['cal_done_ns']}")
    return int(figures["code_found"]), figures


def held(code):
    """The amplifier at DC levels with the code held on the controller's output cells."""
    bits = "".join(f".param code{bit}={(code >> bit) & 1}\n" for bit in range(5))
    return f".include {ROOT}/design/gemq_pa.sp\n" + bits + body("benches/held.sp", deck=False)
