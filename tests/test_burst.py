import numpy as np
import pytest

from gemq import burst, rf

F0 = 40e9
STEP = 1e-12
EDGE_ON = 10e-9
EDGE_OFF = 40e-9
GAIN_DB = 12.0
TAU_ON = 5e-9
TAU_OFF = 2e-9


def record(tau_on=TAU_ON, tau_off=TAU_OFF, stop=60e-9):
    t = np.arange(0, stop, STEP)
    source = rf.source_emf(-15) * np.sin(2 * np.pi * F0 * t)
    rise = np.where(t > EDGE_ON, 1 - np.exp(-(t - EDGE_ON) / tau_on), 0)
    fall = np.where(t > EDGE_OFF, np.exp(-(t - EDGE_OFF) / tau_off), 1)
    # Available gain G puts G times the available power into the 50 ohm load: |Vo| = sqrt(G) |Vs| / 2.
    output = 10 ** (GAIN_DB / 20) / 2 * rise * fall * source
    return t, source, output


def track(data, start=5e-9, stop=59e-9):
    """Consecutive windows of four cycles, 100 ps each, from start to stop."""
    ends = start + 100e-12 * np.arange(1, int(round((stop - start) / 100e-12)) + 1)
    return burst.window_gains(*data, F0, ends, 4)


def test_gain_of_a_steady_tone():
    ends, gains = track(record(tau_on=0.1e-9), start=30e-9, stop=39e-9)
    assert gains == pytest.approx(GAIN_DB, abs=0.01)
    assert np.diff(ends) == pytest.approx(100e-12, abs=1.5e-12)


def test_turn_on_to_one_db():
    ends, gains = track(record(), stop=EDGE_OFF)
    final = burst.mean_gain(ends, gains, 35e-9, EDGE_OFF)
    expected = TAU_ON * np.log(1 / (1 - 10 ** (-1 / 20)))
    assert burst.settle_time(ends, gains, EDGE_ON, final, 1.0) == pytest.approx(expected, abs=0.3e-9)


def test_turn_on_twice_as_slow():
    ends, gains = track(record(tau_on=2 * TAU_ON), stop=EDGE_OFF)
    expected = 2 * TAU_ON * np.log(1 / (1 - 10 ** (-1 / 20)))
    assert burst.settle_time(ends, gains, EDGE_ON, GAIN_DB, 1.0) == pytest.approx(expected, abs=0.3e-9)


def test_turn_off_to_twenty_db():
    ends, gains = track(record(tau_on=0.1e-9), start=30e-9)
    assert burst.fall_time(ends, gains, EDGE_OFF, GAIN_DB, 20.0) == pytest.approx(TAU_OFF * np.log(10), abs=0.3e-9)


def test_swapped_edges_fail():
    ends, gains = track(record(), start=5e-9, stop=39e-9)
    with pytest.raises(ValueError, match="never settles"):
        burst.fall_time(ends, gains, EDGE_ON, GAIN_DB, 20.0)
    ends, gains = track(record(), start=35e-9, stop=59e-9)
    with pytest.raises(ValueError, match="never settles"):
        burst.settle_time(ends, gains, EDGE_OFF, GAIN_DB, 1.0)


def test_a_late_dip_counts():
    t, source, output = record()
    dip = (t > 25e-9) & (t < 26e-9)
    output = np.where(dip, output / 2, output)
    ends, gains = track((t, source, output), stop=EDGE_OFF)
    assert burst.settle_time(ends, gains, EDGE_ON, GAIN_DB, 1.0) == pytest.approx(16e-9, abs=0.3e-9)


def test_mean_gain_takes_its_span_only():
    ends = np.array([1.0, 2.0, 3.0, 4.0])
    gains = np.array([0.0, 10.0, 20.0, 100.0])
    assert burst.mean_gain(ends, gains, 1.5, 3.0) == pytest.approx(15.0)
    assert burst.mean_gain(ends[::-1], gains[::-1], 1.5, 3.0) == pytest.approx(15.0)
    with pytest.raises(ValueError):
        burst.mean_gain(ends, gains, 4.5, 5.0)


def test_garbled_records_fail():
    t, source, output = record(stop=20e-9)
    with pytest.raises(ValueError):
        burst.window_gains(t, source, np.where(t > 15e-9, np.nan, output), F0, [16e-9], 4)
    with pytest.raises(ValueError):
        burst.window_gains(t, source, output, F0, [25e-9], 4)
    with pytest.raises(ValueError):
        burst.window_gains(t[::4], source[::4], output[::4], F0, [19e-9], 4)
    with pytest.raises(ValueError):
        burst.window_gains(t, source, output[:-1], F0, [19e-9], 4)
    with pytest.raises(ValueError):
        burst.settle_time(np.array([1.0]), np.array([0.0]), 2.0, 0.0, 1.0)


def test_sparse_windows_settle_at_the_first_window_inside():
    ends = np.array([1.0, 2.0, 3.0, 4.0])
    gains = np.array([0.0, 5.0, 10.0, 10.0])
    assert burst.settle_time(ends, gains, 0.0, 10.0, 1.0) == pytest.approx(3.0)
    assert burst.settle_time(ends[::-1], gains[::-1], 0.0, 10.0, 1.0) == pytest.approx(3.0)
    # inside from the first window on: known only from that window's end
    assert burst.settle_time(ends, np.full(4, 10.0), 0.5, 10.0, 1.0) == pytest.approx(0.5)


def test_available_gain_of_known_phasors():
    assert burst.available_gain_db(1.0, 0.5) == pytest.approx(0.0, abs=1e-12)
    assert burst.available_gain_db(0.1 + 0.1j, 0.2j * np.sqrt(2)) == pytest.approx(20 * np.log10(4), abs=1e-9)
    assert burst.available_gain_db(1.0, 0.0) == -np.inf
    with pytest.raises(ValueError):
        burst.available_gain_db(0.0, 1.0)
    with pytest.raises(ValueError):
        burst.available_gain_db(np.nan, 1.0)


def test_sparse_windows_read_their_own_stretch():
    ends, gains = burst.window_gains(*record(tau_on=0.1e-9), F0, [20e-9, 45e-9, 35e-9], 8)
    assert ends == pytest.approx([20e-9, 45e-9, 35e-9], abs=1.5e-12)
    assert gains[0] == pytest.approx(GAIN_DB, abs=0.01) and gains[2] == pytest.approx(GAIN_DB, abs=0.01)
    # the window's middle lies 4.9 ns, 2.45 time constants, into the fall
    assert gains[1] == pytest.approx(GAIN_DB - 20 * 2.45 / np.log(10), abs=0.2)
