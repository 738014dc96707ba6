import argparse
import json
import os
import sys
from pathlib import Path

import numpy as np

from gemq import netlist, rf, spicedata

F0 = 40e9
PERIODS = 20
OUTPUT_DBM = 6.0
RECORD = "load_lines.json"

# Each stage's array in the top, and its collector net there
STAGES = {
    "driver": ("nerf_driver", "xpa.xfront.xdrv", "xpa.xfront.col_drv"),
    "output": ("nerf_output", "xpa.xback.xout", "xpa.xback.col_out"),
}


def array_devices(cell):
    """The array's HBT calls in the simulated netlist of the cell: npn13G2 with its collector on col."""
    library = netlist.subckts(open(os.environ["SIGNOFF_NETLIST"]).read())
    if cell not in library:
        raise SystemExit(f"{cell} is not in the simulated netlist")
    devices = [call.name for call in netlist.calls(library[cell]) if call.model == "npn13g2" and call.nodes[0] == "col"]
    if not devices:
        raise SystemExit(f"{cell}: no npn13G2 with its collector on col")
    return devices


def cycle(held, pin_dbm):
    import compression
    import trim

    """One drive with every array device's collector current written out; the last period of each stage."""
    name = f"load_line_{pin_dbm:+.2f}".replace("+", "p").replace("-", "m").replace(".", "_")
    probes = {}
    lines = []
    for stage, (cell, path, collector) in STAGES.items():
        vectors = [f"ic_{stage}_{device}" for device in array_devices(cell)]
        for device, vector in zip(array_devices(cell), vectors):
            lines.append(f"let {vector} = @q.{path}.{device}.qnpn13g2[ic]")
        probes[stage] = (f"v({collector})", vectors)
    written = [collector for collector, _ in probes.values()] + [v for _, vs in probes.values() for v in vs]
    written += ["v(rf_out)"]
    saves = " ".join(f"@q.{path}.{device}.qnpn13g2[ic]" for stage, (cell, path, _) in STAGES.items()
                     for device in array_devices(cell))
    circuit = held + (
        f"{compression.TWO_STAGE.top}\n"
        f"vrf rf_source 0 sin(0 {rf.source_emf(pin_dbm):.6g} {F0:g})\n"
        "rsource rf_source rf_in 50\n" + compression.LOAD_50 +
        f".control\nsave {saves} " + " ".join(written[:2]) + " v(rf_out)\n"
        f"tran 0.2p {compression.STOP:g} 0 {compression.STEP_LIMIT:g}\n" + "\n".join(lines) +
        "\nset wr_singlescale\nset wr_vecnames\n"
        f"wrdata {name}.txt {' '.join(written)}\n.endc\n")
    trim.simulate(name, circuit)
    data = spicedata.read_wrdata(trim.FOLDER / f"{name}.txt", written)
    t = data["time"]
    period = t >= t[-1] - 1 / F0
    result = {"pout_dbm": rf.power_dbm(rf.fundamental(t, data["v(rf_out)"], F0, PERIODS))}
    for stage, (collector, vectors) in probes.items():
        current = sum(data[vector] for vector in vectors)
        voltage = data[collector]
        result[stage] = {
            "time_ps": ((t[period] - t[period][0]) * 1e12).tolist(),
            "vce_v": voltage[period].tolist(),
            "ic_ma": (current[period] * 1e3).tolist(),
            "ic_dc_ma": rf.mean_over_periods(t, current, F0, PERIODS) * 1e3,
            "vce_dc_v": rf.mean_over_periods(t, voltage, F0, PERIODS),
        }
    return result


def main():
    import compression
    import trim

    code = trim.trim_search()
    held = trim.held(code)

    # The drive for 6 dBm output, from the compression bench's own sweep on this code
    sweep = compression.sweep_of(held)
    gain_ss = sweep.gain(compression.DRIVES[:2])
    sweep.bracket(lambda run: run["pout"], OUTPUT_DBM, sweep.start_for(OUTPUT_DBM, gain_ss))
    runs = sweep.ordered()
    _, pin_target = rf.compression_at_pout([r["pin"] for r in runs], [r["pout"] for r in runs], OUTPUT_DBM)

    result = cycle(held, pin_target)
    result.update(corner=os.environ.get("SIGNOFF_CORNER"), code=code, pin_dbm=pin_target)
    (trim.FOLDER / RECORD).write_text(json.dumps(result))
    figures = {"code_found": code, "pin_dbm": pin_target, "pout_dbm": result["pout_dbm"]}
    for stage in STAGES:
        vce, ic = np.array(result[stage]["vce_v"]), np.array(result[stage]["ic_ma"])
        figures.update({
            f"{stage}_vce_trough_v": vce.min(),
            f"{stage}_vce_peak_v": vce.max(),
            f"{stage}_vce_dc_v": result[stage]["vce_dc_v"],
            f"{stage}_ic_min_ma": ic.min(),
            f"{stage}_ic_max_ma": ic.max(),
            f"{stage}_ic_dc_ma": result[stage]["ic_dc_ma"],
        })
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def plot(records, out):
    """Each stage's collector current against its voltage over one cycle, a curve for each record."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, len(STAGES), figsize=(9, 3.6))
    for path in records:
        record = json.loads(Path(path).read_text())
        for axis, stage in zip(axes, STAGES):
            line, = axis.plot(record[stage]["vce_v"], record[stage]["ic_ma"], label=record["corner"])
            axis.plot(record[stage]["vce_dc_v"], record[stage]["ic_dc_ma"], "o", color=line.get_color())
    for axis, stage in zip(axes, STAGES):
        axis.set_title(f"{stage} array, 6 dBm output")
        axis.set_xlabel("collector voltage (V)")
        axis.set_ylabel("collector current (mA)")
        axis.axvline(0.4, color="grey", linestyle=":", linewidth=1)
        axis.grid(alpha=0.3)
        axis.legend()
    figure.tight_layout()
    figure.savefig(out, dpi=90)


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--plot", nargs="+", metavar=("OUT", "RECORD"))
    arguments = parser.parse_args()
    if arguments.plot:
        if len(arguments.plot) < 2:
            sys.exit("--plot needs the picture and at least one record")
        plot(arguments.plot[1:], arguments.plot[0])
    else:
        main()
