import csv
import sys
from collections import defaultdict
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot"]
COLOURS = dict(zip(CORNERS, ["black", "tab:blue", "tab:red", "tab:cyan", "tab:orange"]))
SIZE = (6.4, 3.6)
USAGE = "usage: datasheet_plots.py SWEEPS_FOLDER VALUES_CSV OUTPUT_FOLDER"


def table(path):
    """Columns of a CSV with a corner column, grouped by corner."""
    with open(path, newline="") as stream:
        rows = list(csv.DictReader(stream))
    if not rows:
        raise SystemExit(f"{path}: no rows")
    grouped = defaultdict(lambda: defaultdict(list))
    for row in rows:
        corner = row.pop("corner")
        for key, value in row.items():
            grouped[corner][key].append(float(value))
    missing = [corner for corner in CORNERS if corner not in grouped]
    if missing:
        raise SystemExit(f"{path}: no rows for {', '.join(missing)}")
    return grouped


def samples(path, row):
    """Each corner's mismatch samples of a row in a sign-off report's values.csv."""
    found = defaultdict(list)
    with open(path, newline="") as stream:
        for line in csv.DictReader(stream):
            if line["row"] == row and " sample " in line["where"]:
                found[line["where"].split()[0]].append(float(line["value"]))
    if not found:
        raise SystemExit(f"{path}: no samples of {row}")
    return found


def sparameters(sweeps, out):
    data = table(sweeps / "sparameters.csv")
    figure, axes = plt.subplots(1, 2, figsize=SIZE, sharex=True)
    for corner in CORNERS:
        d = data[corner]
        axes[0].plot(d["frequency_ghz"], d["s21_db"], color=COLOURS[corner], label=corner)
        axes[1].plot(d["frequency_ghz"], d["s11_db"], color=COLOURS[corner])
    axes[0].plot(data["tt"]["frequency_ghz"], data["tt"]["model_s21_db"], "k--", label="model, tt")
    axes[1].plot(data["tt"]["frequency_ghz"], data["tt"]["model_s11_db"], "k--")
    for axis, name in zip(axes, ("S21 (dB)", "S11 (dB)")):
        axis.set_xlabel("frequency (GHz)")
        axis.set_ylabel(name)
        axis.grid(alpha=0.3)
    axes[0].set_ylim(-30, 20)
    axes[1].set_ylim(-30, 0)
    axes[0].legend(fontsize=7)
    save(figure, out / "sparameters.png")


def power(sweeps, out):
    model = table(sweeps / "power_model.csv")
    transistors = table(sweeps / "power_transistors.csv")
    figure, axes = plt.subplots(1, 3, figsize=(9.6, 3.4), sharex=True)
    for corner in CORNERS:
        for data, style, label in ((transistors, "o-", corner), (model, "--", None)):
            d = data[corner]
            axes[0].plot(d["pin_dbm"], d["pout_dbm"], style, color=COLOURS[corner], markersize=3, label=label)
            axes[1].plot(d["pin_dbm"], d["gain_db"], style, color=COLOURS[corner], markersize=3)
            axes[2].plot(d["pin_dbm"], d["pae_pct"], style, color=COLOURS[corner], markersize=3)
    for axis, name in zip(axes, ("output power (dBm)", "gain (dB)", "PAE (%)")):
        axis.set_xlabel("available input power (dBm)")
        axis.set_ylabel(name)
        axis.grid(alpha=0.3)
    axes[1].set_ylim(0, 14)
    axes[2].set_ylim(0, 30)
    axes[0].legend(fontsize=7, title="dots: transistors\ndashes: model", title_fontsize=7)
    save(figure, out / "power.png")


def op1db_band(sweeps, out):
    data = table(sweeps / "op1db_band.csv")
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        axis.plot(data[corner]["frequency_ghz"], data[corner]["op1db_dbm"], "o-", color=COLOURS[corner],
                  markersize=3, label=corner)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("OP1dB from the model (dBm)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    save(figure, out / "op1db_band.png")


def calibration(values, out):
    before = samples(values, "iq_uncalibrated")
    after = samples(values, "iq_calibrated")
    figure, axis = plt.subplots(figsize=SIZE)
    for index, corner in enumerate(CORNERS):
        for data, offset, marker in ((before, -0.15, "x"), (after, 0.15, "o")):
            points = data.get(corner, [])
            axis.plot([index + offset] * len(points), points, marker, color=COLOURS[corner], markersize=4)
    axis.axhline(8, color="grey", linestyle=":")
    axis.set_xticks(range(len(CORNERS)), CORNERS)
    axis.set_ylabel("|Iq - target| (%)")
    axis.set_title("crosses: before calibration, dots: after", fontsize=8)
    axis.grid(alpha=0.3)
    save(figure, out / "calibration.png")


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def main():
    if len(sys.argv) != 4:
        raise SystemExit(USAGE)
    sweeps, values, out = Path(sys.argv[1]), Path(sys.argv[2]), Path(sys.argv[3])
    out.mkdir(parents=True, exist_ok=True)
    sparameters(sweeps, out)
    power(sweeps, out)
    op1db_band(sweeps, out)
    calibration(values, out)


if __name__ == "__main__":
    main()
