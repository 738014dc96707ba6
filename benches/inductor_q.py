import argparse
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
F0 = 40e9


def impedance(inductance, start=1e9, stop=100e9, points=10):
    """Impedance of one ind_q15 from start to stop, points a decade, from an ngspice AC run."""
    deck = (f"* ind_q15 alone\n.include {ROOT / 'design' / 'ind_q15.sp'}\n"
            f"vdrive port 0 dc 1 ac 1\nxl port 0 ind_q15 l={inductance:g}\n"
            f".control\nac dec {points} {start:g} {stop:g}\nlet z = -1/i(vdrive)\n"
            f"set wr_singlescale\nset wr_vecnames\nwrdata impedance.txt z\nac lin 1 {F0:g} {F0:g}\nlet z = -1/i(vdrive)\nwrdata at40.txt z\nop\nprint i(vdrive)\n.endc\n.end\n")
    with tempfile.TemporaryDirectory() as folder:
        (Path(folder) / "ind.sp").write_text(deck)
        done = subprocess.run(["ngspice", "-b", "ind.sp"], cwd=folder, capture_output=True, text=True)
        if done.returncode:
            raise SystemExit(f"ngspice failed on the inductor model: {done.stderr.strip()[-300:]}")
        table = np.loadtxt(Path(folder) / "impedance.txt", skiprows=1)
        at40 = np.loadtxt(Path(folder) / "at40.txt", skiprows=1)
        resistance_dc = None
        for line in done.stdout.splitlines():
            if line.strip().lower().startswith("i(vdrive)") and "=" in line:
                resistance_dc = -1 / float(line.split("=")[1])
        if resistance_dc is None:
            raise SystemExit("the DC run printed no current")
    frequency = np.append(table[:, 0], at40[0])
    z = np.append(table[:, 1] + 1j * table[:, 2], at40[1] + 1j * at40[2])
    order = np.argsort(frequency)
    return frequency[order], z[order], resistance_dc


def plot(out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    frequency, z, _ = impedance(1e-9, points=40)
    figure, axis = plt.subplots(figsize=(5.5, 3.5))
    axis.semilogx(frequency / 1e9, z.imag / z.real, label="ind_q15, metal DC resistance")
    axis.semilogx(frequency / 1e9, 15 * frequency / F0, "--", label="40 GHz loss resistance at every frequency")
    axis.axvline(40, color="grey", linestyle=":", linewidth=1)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("Q")
    axis.set_ylim(0, 40)
    axis.grid(alpha=0.3, which="both")
    axis.legend()
    figure.tight_layout()
    figure.savefig(out, dpi=90)


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--plot", metavar="OUT")
    arguments = parser.parse_args()
    if arguments.plot:
        plot(arguments.plot)
    else:
        frequency, z, resistance_dc = impedance(1e-9)
        at = int(np.argmin(abs(frequency - F0)))
        print(f"q_40g = {z[at].imag / z[at].real:.6g}")
        print(f"r_dc_ohm_per_nh = {resistance_dc:.6g}")
        sys.exit(0)
