import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from gemq import startup

ROOT = Path(__file__).resolve().parents[1]
TAU = 100e-9
EXIT = TAU * math.log(100)  # 1% band
STEP = 1e-9
RECORD = 5e-6


def exponential(t0, tau=TAU, start=0.0, final=1.0):
    time = np.arange(0, RECORD + STEP / 2, STEP)
    rise = 1 - np.exp(-np.clip(time - t0, 0, None) / tau)
    return time, start + (final - start) * rise


# KNOWN ANSWERS

@pytest.mark.parametrize("start, final", [(0.0, 1.0), (2.0, 1.0), (0.0, -1.0), (-2.0, -1.0)],
                         ids=["rising", "falling", "negative", "negative falling"])
def test_exponential_leaves_the_band_at_tau_ln_100(start, final):
    time, signal = exponential(1e-6, start=start, final=final)
    assert startup.settle_time(time, signal, 1e-6) == pytest.approx(EXIT, rel=5e-3)


def test_time_counts_from_the_ramp_end():
    time, signal = exponential(0.8e-6)
    assert startup.settle_time(time, signal, 1e-6) == pytest.approx(EXIT - 0.2e-6, rel=5e-3)


def test_band_is_one_percent():
    time, signal = exponential(1e-6)
    assert startup.settle_time(time, signal, 1e-6, band=0.02) == pytest.approx(TAU * math.log(50), rel=5e-3)


def test_settled_before_the_ramp_end_gives_exactly_zero():
    time, signal = exponential(0.0, tau=10e-9)
    assert startup.settle_time(time, signal, 1e-6) == 0.0


def test_a_late_excursion_counts():
    time = np.arange(0, RECORD + STEP / 2, STEP)
    signal = np.ones_like(time)
    signal[(time > 2.0e-6 - STEP / 2) & (time < 2.2e-6 + STEP / 2)] = 1.05
    # back into the band four fifths of a step after the last sample at 1.05
    assert startup.settle_time(time, signal, 1e-6) == pytest.approx(1.2008e-6, abs=1e-10)


# WORST OF SEVERAL

@pytest.mark.parametrize("slow", ["first", "second"])
def test_slowest_signal_wins_in_either_order(slow):
    time, fast_signal = exponential(1e-6)
    _, slow_signal = exponential(1e-6, tau=2 * TAU)
    signals = {"first": fast_signal, "second": fast_signal}
    signals[slow] = slow_signal
    name, seconds, times = startup.slowest(time, signals, 1e-6)
    assert name == slow
    assert seconds == pytest.approx(2 * EXIT, rel=5e-3)
    assert min(times.values()) == pytest.approx(EXIT, rel=5e-3)


# RECORDS THAT CANNOT BE JUDGED

def test_record_that_ends_before_settling_raises():
    time, signal = exponential(1e-6, tau=1e-6)
    with pytest.raises(ValueError, match="before the signal settles"):
        startup.settle_time(time, signal, 1e-6)


def test_ramp_end_outside_the_record_raises():
    time, signal = exponential(1e-6)
    with pytest.raises(ValueError):
        startup.settle_time(time, signal, RECORD)


def test_zero_and_non_finite_records_raise():
    time, signal = exponential(1e-6)
    with pytest.raises(ValueError):
        startup.settle_time(time, np.zeros_like(time), 1e-6)
    signal[3000] = np.nan
    with pytest.raises(ValueError):
        startup.settle_time(time, signal, 1e-6)


# POST SCRIPT

RAMP = 10e-9
TAUS = {name: 50e-9 for name in startup.FLOORS} | {"pair_tail": 150e-9}


def write_record(folder, taus=TAUS, floors=startup.FLOORS, drop=None):
    time = np.arange(0, RECORD + STEP / 2, STEP)
    columns = {"supply": 1.2 * np.clip(time / RAMP, 0, 1)}
    for name, floor in floors.items():
        columns[name] = 2 * floor * (1 - np.exp(-np.clip(time - RAMP, 0, None) / taus[name]))
    columns.pop(drop, None)
    lines = [" time " + " ".join(columns)]
    for row in range(len(time)):
        lines.append(" " + " ".join(f"{value:.10e}" for value in
                                    [time[row], *(column[row] for column in columns.values())]))
    path = folder / "startup.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def run_post(folder, ramp_us=RAMP * 1e6):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), PYTHONPATH=str(ROOT))
    if ramp_us is not None:
        environment["SIGNOFF_RAMP_US"] = str(ramp_us)
    else:
        environment.pop("SIGNOFF_RAMP_US", None)
    return subprocess.run([sys.executable, "-m", "gemq.startup"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def test_post_prints_the_slowest_current(tmp_path):
    write_record(tmp_path)
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    settle = float(re.search(r"(?m)^settle_us = (\S+)$", done.stdout).group(1))
    assert settle == pytest.approx(150e-9 * math.log(100) * 1e6, rel=5e-3)
    feed = float(re.search(r"(?m)^feed_drv_ua = (\S+)$", done.stdout).group(1))
    assert feed == pytest.approx(2 * startup.FLOORS["feed_drv"] * 1e6, rel=1e-3)


def test_post_fails_on_a_missing_vector(tmp_path):
    write_record(tmp_path, drop="fold_bias")
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "fold_bias" in done.stderr


def test_post_fails_on_a_garbled_file(tmp_path):
    path = write_record(tmp_path)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:100] + [lines[100][:30]] + lines[101:]) + "\n")
    assert run_post(tmp_path).returncode != 0


def test_post_fails_without_its_file_or_ramp(tmp_path):
    assert run_post(tmp_path).returncode != 0
    write_record(tmp_path)
    assert run_post(tmp_path, ramp_us=None).returncode != 0
    # a ramp that the record does not show
    assert run_post(tmp_path, ramp_us=1).returncode != 0


def test_post_fails_when_a_loop_stays_off(tmp_path):
    floors = dict(startup.FLOORS, top_bias=startup.FLOORS["top_bias"] / 1000)
    write_record(tmp_path, floors=floors)
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "top_bias" in done.stderr
