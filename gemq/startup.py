import os
import sys
from pathlib import Path

import numpy as np

from gemq import spicedata

BAND = 0.01
FINAL_SHARE = 0.25  # of the record after the ramp, averaged for the final value
FLATNESS = 0.2  # of the band, the most that the final window may move
MIN_FINAL_SAMPLES = 10

# A loop that never started also sits still, near zero current, so every final current
# must reach at least half of its design value (amperes).
FLOORS = {
    "feed_drv": 250e-6,   # 32 units
    "feed_out": 200e-6,   # 27 units
    "ref_leg": 25e-6,     # a copy of iref
    "tail_in": 8e-6,      # comparator tail pin
    "top_bias": 9e-6,     # vbtop diode
    "pair_tail": 38e-6,   # input pair
    "fold_bias": 4e-6,    # vbcp leg
}


def _at(time, signal, t):
    return float(np.interp(t, time, signal))


def final_value(time, signal, t_start, band=BAND):
    """Mean of the last quarter of the record after t_start; raises unless it has settled there."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.ndim != 1:
        raise ValueError("time and signal differ in shape")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise ValueError("the record holds a value that is not finite")
    if not np.all(np.diff(time) > 0):
        raise ValueError("time does not rise")
    if not time[0] <= t_start < time[-1]:
        raise ValueError(f"the record ({time[0]:g} s to {time[-1]:g} s) does not run past {t_start:g} s")

    window_start = time[-1] - FINAL_SHARE * (time[-1] - t_start)
    window = time >= window_start
    if np.count_nonzero(window) < MIN_FINAL_SAMPLES:
        raise ValueError(f"only {np.count_nonzero(window)} samples after {window_start:g} s")
    final = float(np.mean(signal[window]))
    if final == 0:
        raise ValueError("the final value is zero")

    spread = np.max(np.abs(signal[window] - final)) / abs(final)
    if spread > FLATNESS * band:
        raise ValueError(f"the record ends before the signal settles: it still moves by "
                         f"{spread * 100:.3g}% over its last {FINAL_SHARE:.0%}")
    return final


def settle_time(time, signal, t_start, band=BAND):
    """Seconds from t_start until the signal stays within band of its final value, or 0."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    final = final_value(time, signal, t_start, band)

    excess = np.abs(signal - final) - band * abs(final)
    outside = np.nonzero(excess > 0)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == len(time) - 1:
        raise ValueError("the signal ends outside the band")

    # linear crossing back into the band
    share = excess[last] / (excess[last] - excess[last + 1])
    t_enter = time[last] + share * (time[last + 1] - time[last])
    return max(0.0, t_enter - t_start)


def slowest(time, signals, t_start, band=BAND):
    """(name, seconds) of the signal that settles last, and every signal's own time."""
    if not signals:
        raise ValueError("no signals")
    times = {name: settle_time(time, values, t_start, band) for name, values in signals.items()}
    name = max(times, key=times.get)
    return name, times[name], times


def ramp_end(time, supply, ramp_s):
    """Checks that the supply rose over ramp_s and then held; returns ramp_s."""
    full = supply[-1]
    if full <= 0:
        raise ValueError("the supply never rose")
    if not time[0] <= ramp_s < time[-1]:
        raise ValueError(f"the record does not cover the ramp's end at {ramp_s:g} s")
    if abs(_at(time, supply, ramp_s) - full) > 1e-3 * full:
        raise ValueError(f"the supply is not at its final value at {ramp_s:g} s")
    if _at(time, supply, 0.8 * ramp_s) > 0.9 * full:
        raise ValueError(f"the supply was already up before {ramp_s:g} s")
    after = time >= ramp_s
    if np.max(np.abs(supply[after] - full)) > 1e-3 * full:
        raise ValueError("the supply moves after the ramp")
    return ramp_s


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    ramp_s = float(os.environ["SIGNOFF_RAMP_US"]) * 1e-6
    names = ["supply", *FLOORS]
    data = spicedata.read_wrdata(folder / "startup.txt", names)
    time = data["time"]
    t_start = ramp_end(time, data["supply"], ramp_s)

    signals = {name: data[name] for name in FLOORS}
    for name, floor in FLOORS.items():
        final = final_value(time, signals[name], t_start)
        print(f"{name}_ua = {final * 1e6:.4f}")
        if final < floor:
            raise ValueError(f"{name} ends at {final * 1e6:.3g} uA, below {floor * 1e6:.3g} uA: "
                             "its loop did not start")

    _, seconds, times = slowest(time, signals, t_start)
    for each, value in times.items():
        print(f"{each}_settle_us = {value * 1e6:.4g}")
    print(f"settle_us = {seconds * 1e6:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, ValueError) as error:
        sys.exit(f"startup: {error}")
