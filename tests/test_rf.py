import numpy as np
import pytest

from gemq import rf

F0 = 40e9
PERIOD = 1 / F0


def uneven_time(periods, points_per_period, seed=1):
    """Time steps spread from 0.3 to 1.7 times their mean, as ngspice's vary."""
    rng = np.random.default_rng(seed)
    steps = PERIOD / points_per_period * rng.uniform(0.3, 1.7, 2 * periods * points_per_period)
    t = np.concatenate([[0.0], np.cumsum(steps)])
    t = t[t < periods * PERIOD]
    return np.append(t, periods * PERIOD)


# FUNDAMENTAL

def test_fundamental_amplitude_and_phase():
    t = uneven_time(12, 50)
    amplitude, phase = 0.7, 0.6
    v = 0.2 + amplitude * np.cos(2 * np.pi * F0 * t + phase) + 0.3 * np.cos(4 * np.pi * F0 * t - 1)
    phasor = rf.fundamental(t, v, F0, 8)
    assert rf.power_dbm(phasor) == pytest.approx(rf.power_dbm(amplitude), abs=0.01)
    assert np.angle(phasor) == pytest.approx(phase, abs=1e-3)


def test_fundamental_of_sine_lags_cosine():
    t = uneven_time(6, 50)
    phasor = rf.fundamental(t, np.sin(2 * np.pi * F0 * t), F0, 4)
    assert np.angle(phasor) == pytest.approx(-np.pi / 2, abs=1e-3)


def test_harmonics_do_not_leak():
    t = uneven_time(12, 50)
    v = 0.3 * np.cos(4 * np.pi * F0 * t - 1) + 0.1 * np.cos(6 * np.pi * F0 * t)
    assert abs(rf.fundamental(t, v, F0, 8)) < 1e-4


def test_only_the_last_periods_count():
    t = uneven_time(10, 50)
    v = np.where(t < 4 * PERIOD, 5.0, 1.0) * np.cos(2 * np.pi * F0 * t)
    assert abs(rf.fundamental(t, v, F0, 5)) == pytest.approx(1.0, rel=1e-3)
    with pytest.raises(ValueError):
        rf.fundamental(t, v, F0, 11)


def test_fundamental_refuses_bad_records():
    t = uneven_time(6, 50)
    v = np.cos(2 * np.pi * F0 * t)
    with pytest.raises(ValueError):
        rf.fundamental(t[::-1], v[::-1], F0, 4)
    with pytest.raises(ValueError):
        rf.fundamental(np.concatenate([t[:9], t[8:]]), np.concatenate([v[:9], v[8:]]), F0, 4)
    with pytest.raises(ValueError):
        rf.fundamental(t, np.where(t > 3 * PERIOD, np.nan, v), F0, 4)
    with pytest.raises(ValueError):
        rf.fundamental(t, v[:-1], F0, 4)
    with pytest.raises(ValueError):
        rf.fundamental(t, v, F0, 2.5)
    sparse = uneven_time(6, 8)
    with pytest.raises(ValueError, match="coarse"):
        rf.fundamental(sparse, np.cos(2 * np.pi * F0 * sparse), F0, 4)


def test_mean_over_periods():
    t = uneven_time(10, 50)
    current = np.where(t < 3 * PERIOD, 0.0, 0.012) + 0.004 * np.sin(2 * np.pi * F0 * t)
    assert rf.mean_over_periods(t, current, F0, 6) == pytest.approx(0.012, rel=1e-4)
    with pytest.raises(ValueError):
        rf.mean_over_periods(t, current, F0, 20)


# POWER

def test_power_units():
    assert rf.dbm(1e-3) == pytest.approx(0.0)
    assert rf.dbm(0.1) == pytest.approx(20.0)
    assert rf.watt(30.0) == pytest.approx(1.0)
    np.testing.assert_allclose(rf.watt(rf.dbm([2e-3, 5e-3])), [2e-3, 5e-3])
    for bad in (0.0, -1e-3, np.nan):
        with pytest.raises(ValueError):
            rf.dbm(bad)


def test_peak_phasor_power():
    # 1 V peak into 50 ohm is 10 mW, and a 2 V EMF behind 50 ohm makes it
    assert rf.power_dbm(1.0) == pytest.approx(10.0)
    assert rf.power_dbm(1j, r_ohm=100.0) == pytest.approx(10 * np.log10(5.0))
    assert rf.available_dbm(2.0) == pytest.approx(10.0)
    assert rf.available_dbm(-2j, rs_ohm=25.0) == pytest.approx(10 * np.log10(20.0))


def test_gain_and_pae():
    assert rf.gain_db(-10.0, 5.0) == pytest.approx(15.0)
    np.testing.assert_allclose(rf.gain_db([-10.0, 0.0], [5.0, 12.0]), [15.0, 12.0])
    # 10 mW out, 1 mW in, 30 mW supply
    assert rf.pae_pct(10.0, 0.0, 0.03) == pytest.approx(30.0)
    # 100 mW out, 10 mW in, 300 mW supply
    assert rf.pae_pct(20.0, 10.0, 0.3) == pytest.approx(30.0)
    for bad in (0.0, -0.03):
        with pytest.raises(ValueError):
            rf.pae_pct(10.0, 0.0, bad)


def test_dc_power():
    assert rf.dc_power_w([0.01, 0.02, 0.001], 1.2) == pytest.approx(0.0372)
    assert rf.dc_power_w([0.01, 0.02], [1.2, 1.14]) == pytest.approx(0.0348)
    # currents as ngspice gives them for a supply, into its + terminal
    with pytest.raises(ValueError):
        rf.dc_power_w([-0.01, -0.02], 1.2)
    with pytest.raises(ValueError):
        rf.dc_power_w([0.03, -0.01], 1.2)
    with pytest.raises(ValueError):
        rf.dc_power_w([0.01, 0.02], [1.2, 1.2, 1.2])


# COMPRESSION

def synthetic_sweep():
    """Gain 15 dB up to -10 dBm drive, then 0.5 dB less per dB, so 1 dB down at -8 dBm (6 dBm out)."""
    pin = np.arange(-20.0, 0.1, 2.0)
    gain = np.where(pin <= -10, 15.0, 15.0 - 0.5 * (pin + 10))
    return pin, pin + gain


def test_compression_at_target():
    pin, pout = synthetic_sweep()
    compression, drive = rf.compression_at_pout(pin, pout)
    assert compression == pytest.approx(1.0)
    assert drive == pytest.approx(-8.0)

    # between sweep points: 6.5 dBm out at -7 dBm in, 13.5 dB gain
    compression, drive = rf.compression_at_pout(pin, pout, pout_target_dbm=6.5)
    assert compression == pytest.approx(1.5)
    assert drive == pytest.approx(-7.0)


def test_small_signal_gain_is_mean_of_lowest_drives():
    pin, pout = synthetic_sweep()
    pout[0] -= 0.5
    pout[1] += 0.5
    assert rf.compression_at_pout(pin, pout)[0] == pytest.approx(1.0)
    assert rf.op1db(pin, pout) == pytest.approx(6.0)
    assert rf.compression_at_pout(pin, pout, small_signal_points=1)[0] == pytest.approx(0.5)


def test_compression_refuses_bad_sweeps():
    pin, pout = synthetic_sweep()
    for target in (12.0, -10.0):
        with pytest.raises(ValueError):
            rf.compression_at_pout(pin, pout, pout_target_dbm=target)
    with pytest.raises(ValueError):
        rf.compression_at_pout(pin[::-1], pout[::-1])
    with pytest.raises(ValueError):
        rf.compression_at_pout(pin, pout[:-1])
    with pytest.raises(ValueError):
        rf.compression_at_pout(pin, np.where(pin == -4, np.nan, pout))


def test_op1db():
    pin, pout = synthetic_sweep()
    assert rf.op1db(pin, pout) == pytest.approx(6.0)
    with pytest.raises(ValueError):
        rf.op1db(pin, pin + 15.0)
    with pytest.raises(ValueError):
        rf.op1db(pin[::-1], pout[::-1])


def test_source_emf_gives_the_available_power():
    assert rf.source_emf(0.0) == pytest.approx(np.sqrt(8 * 50 * 1e-3))
    assert rf.source_emf(6.0) / rf.source_emf(0.0) == pytest.approx(10 ** (6 / 20))
    assert rf.available_dbm(rf.source_emf(-12.5)) == pytest.approx(-12.5)
    assert rf.source_emf(0.0, rs_ohm=25.0) == pytest.approx(rf.source_emf(0.0) / np.sqrt(2))
    with pytest.raises(ValueError):
        rf.source_emf(0.0, rs_ohm=0)
    with pytest.raises(ValueError):
        rf.source_emf(float("nan"))
