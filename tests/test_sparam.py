import numpy as np
import pytest
import skrf

from gemq import sparam


def two_port(s11, s12, s21, s22):
    s = np.zeros((np.size(s11), 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1] = s11, s12, s21, s22
    return s


# MU

def test_mu_of_matched_attenuator():
    loss = 10 ** (-6 / 20)
    s = two_port(0, loss, loss, 0)
    assert sparam.mu_factor(s) == pytest.approx([1 / loss**2])
    assert sparam.mu_prime(s) == pytest.approx([1 / loss**2])


def test_mu_of_unilateral_device_with_negative_input_resistance():
    # |S11| = 1.2: mu = (1 - 1.44) / |0.5 - 1.2 * 0.6|, mu' = 0.75 / |1.2 - 0.5 * 0.6|
    s = two_port(1.2, 0, 3.0, 0.5)
    assert sparam.mu_factor(s) == pytest.approx([-2.0])
    assert sparam.mu_prime(s) == pytest.approx([0.75 / 0.9])


def test_mu_agrees_with_rollett():
    rng = np.random.default_rng(7)
    count = 2000
    s = rng.uniform(0, 1.3, (count, 2, 2)) * np.exp(2j * np.pi * rng.uniform(size=(count, 2, 2)))
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    k = (1 - abs(s11)**2 - abs(s22)**2 + abs(delta)**2) / (2 * abs(s12 * s21))
    mu = sparam.mu_factor(s)
    clear = (abs(mu - 1) > 1e-6) & (abs(k - 1) > 1e-6) & (abs(abs(delta) - 1) > 1e-6)
    stable = (k > 1) & (abs(delta) < 1)
    assert np.array_equal((mu > 1)[clear], stable[clear])
    assert np.array_equal((sparam.mu_prime(s) > 1)[clear], stable[clear])
    assert 0 < np.count_nonzero(stable) < count


def test_mu_prime_is_mu_with_ports_swapped():
    s = two_port([0.4 - 0.3j, 0.9j], [0.05, 0.1 + 0.1j], [2.0 + 1j, 1.5], [0.7, -0.2 + 0.5j])
    np.testing.assert_allclose(sparam.mu_prime(s), sparam.mu_factor(s[:, ::-1, ::-1]))
    assert not np.allclose(sparam.mu_prime(s), sparam.mu_factor(s))


def test_mu_refuses_bad_shapes():
    with pytest.raises(ValueError):
        sparam.mu_factor(np.zeros((2, 2)))
    with pytest.raises(ValueError):
        sparam.mu_factor(two_port(np.nan, 0, 1, 0))


# WORST AND INTERPOLATION

def test_worst_finds_minimum_first_or_last():
    freq = [10e9, 20e9, 30e9, 40e9]
    assert sparam.worst(freq, [1.2, 3.0, 5.0, 1.5]) == (1.2, 10e9)
    assert sparam.worst(freq, [1.5, 5.0, 3.0, 1.2]) == (1.2, 40e9)


def test_worst_refuses_bad_input():
    with pytest.raises(ValueError):
        sparam.worst([], [])
    with pytest.raises(ValueError):
        sparam.worst([1e9, 2e9], [1.0, np.nan])
    with pytest.raises(ValueError):
        sparam.worst([1e9, 2e9, 3e9], [1.0, 2.0])


def test_at_frequency():
    freq = np.array([10e9, 20e9, 40e9])
    x = np.array([1.0 + 1j, 3.0 - 1j, 4.0])
    assert sparam.at_frequency(freq, x, 15e9) == pytest.approx(2.0)
    assert sparam.at_frequency(freq, x, 30e9) == pytest.approx(3.5 - 0.5j)
    assert sparam.at_frequency(freq, x.real, 40e9) == pytest.approx(4.0)
    assert sparam.at_frequency(freq, x.real, 10e9) == pytest.approx(1.0)
    s = two_port(x, 0, 2 * x, 0)
    np.testing.assert_allclose(sparam.at_frequency(freq, s, 30e9)[1, 0], 7.0 - 1j)
    for outside in (9.99e9, 40.01e9):
        with pytest.raises(ValueError):
            sparam.at_frequency(freq, x, outside)


# PEAK AND BAND

GRID = np.arange(1e9, 100.25e9, 0.5e9)


def resonance_db(freq, centre, q=4.0):
    detune = freq / centre - centre / freq
    return 12.0 - 10 * np.log10(1 + (q * detune) ** 2)


def test_peak_between_samples():
    # 41.3 GHz lies 0.2 GHz below the largest sample at 41.5 GHz
    value, frequency = sparam.peak(GRID, resonance_db(GRID, 41.3e9))
    assert frequency == pytest.approx(41.3e9, abs=20e6)
    assert value == pytest.approx(12.0, abs=0.01)
    _, frequency = sparam.peak(GRID, resonance_db(GRID, 38.65e9))
    assert frequency == pytest.approx(38.65e9, abs=20e6)


def test_peak_of_parabola_on_uneven_grid():
    freq = np.array([30e9, 38e9, 39e9, 41e9, 50e9])
    value, frequency = sparam.peak(freq, 5.0 - ((freq - 39.6e9) / 1e9) ** 2)
    assert frequency == pytest.approx(39.6e9, rel=1e-9)
    assert value == pytest.approx(5.0)


def test_peak_refuses_edges_and_bad_input():
    with pytest.raises(ValueError):
        sparam.peak(GRID, GRID / 1e9)
    with pytest.raises(ValueError):
        sparam.peak(GRID, -GRID / 1e9)
    with pytest.raises(ValueError):
        sparam.peak([], [])
    with pytest.raises(ValueError):
        sparam.peak([1e9, 2e9, 3e9], [1.0, np.nan, 1.0])
    with pytest.raises(ValueError):
        sparam.peak([1e9, 2e9, 3e9], [1.0, 2.0])


def test_band_worst_takes_either_end():
    rising = GRID / 1e9
    assert sparam.band_worst(GRID, rising, 37e9, 43e9) == pytest.approx((37.0, 37e9))
    assert sparam.band_worst(GRID, -rising, 37e9, 43e9) == pytest.approx((-43.0, 43e9))


def test_band_worst_interpolates_ends_and_finds_dips():
    rising = GRID / 1e9
    assert sparam.band_worst(GRID, rising, 37.2e9, 42.9e9) == pytest.approx((37.2, 37.2e9))
    assert sparam.band_worst(GRID, -rising, 37.2e9, 42.9e9) == pytest.approx((-42.9, 42.9e9))
    dip = np.where(GRID == 39.5e9, 3.0, 9.0)
    assert sparam.band_worst(GRID, dip, 37e9, 43e9) == (3.0, 39.5e9)
    # the dip lies outside the band
    assert sparam.band_worst(GRID, dip, 40e9, 43e9) == (9.0, 40e9)


def test_band_worst_refuses_bad_band_and_values():
    values = resonance_db(GRID, 40e9)
    with pytest.raises(ValueError):
        sparam.band_worst(GRID, values, 0.5e9, 43e9)
    with pytest.raises(ValueError):
        sparam.band_worst(GRID, values, 37e9, 101e9)
    with pytest.raises(ValueError):
        sparam.band_worst(GRID, values, 43e9, 37e9)
    with pytest.raises(ValueError):
        sparam.band_worst(GRID, values, np.nan, 43e9)
    with pytest.raises(ValueError):
        sparam.band_worst(GRID, np.where(GRID == 60e9, np.nan, values), 37e9, 43e9)
    with pytest.raises(ValueError):
        sparam.band_worst([], [], 37e9, 43e9)


def test_to_network():
    freq = np.array([10e9, 40e9])
    s = two_port([0.1, 0.2], [0.01, 0.02], [3.0, 2.0j], [0.3, 0.4])
    network = sparam.to_network(freq, s)
    assert isinstance(network, skrf.Network)
    np.testing.assert_allclose(network.f, freq)
    np.testing.assert_allclose(network.z0, 50)
    np.testing.assert_allclose(network.s21.s[:, 0, 0], [3.0, 2.0j])
    np.testing.assert_allclose(network.s12.s[:, 0, 0], [0.01, 0.02])


# LOOP AT AN INTERNAL NODE

FREQ = np.linspace(1e9, 100e9, 2001)


def test_flat_loop_gain_above_one_is_flagged():
    unstable = sparam.loop_check(FREQ, np.full(FREQ.size, 1.3), np.full(FREQ.size, 0.9))
    benign = sparam.loop_check(FREQ, np.full(FREQ.size, 0.3), np.full(FREQ.size, 0.2))
    assert unstable["min_distance"] == pytest.approx(0.17)
    assert unstable["zero_phase_gain"] == pytest.approx(1.17)
    assert benign["min_distance"] == pytest.approx(0.94)
    assert benign["zero_phase_gain"] == pytest.approx(0.06)
    assert benign["encirclements"] == 0


def test_delayed_loop_encircles():
    delay = np.exp(-2j * np.pi * FREQ * 20e-12)
    unstable = sparam.loop_check(FREQ, 1.3 * delay, 0.9 * delay)
    benign = sparam.loop_check(FREQ, 0.3 * delay, 0.2 * delay)
    assert unstable["encirclements"] > 0
    assert unstable["zero_phase_gain"] == pytest.approx(1.17, rel=1e-3)
    # 1 - L comes closest to the origin where L = 1.17 at zero phase, every 25 GHz
    turns = unstable["worst_frequency"] / 25e9
    assert turns == pytest.approx(round(turns), abs=0.004)
    assert benign["encirclements"] == 0
    assert benign["min_distance"] == pytest.approx(0.94)


def test_loop_check_refuses_what_it_cannot_count():
    coarse = np.linspace(1e9, 100e9, 11)
    delay = np.exp(-2j * np.pi * coarse * 20e-12)
    with pytest.raises(ValueError):
        sparam.loop_check(coarse, 1.3 * delay, 0.9 * delay)
    with pytest.raises(ValueError):
        sparam.loop_check(FREQ[:3], [1.0, 0.5, 0.5], [1.0, 0.5, 0.5])
    with pytest.raises(ValueError):
        sparam.loop_check(FREQ, np.full(FREQ.size, 0.3), np.full(FREQ.size - 1, 0.2))


def series_resistor(ohms, z0=50.0):
    """S of a resistor in series between two ports, three frequencies."""
    s11 = ohms / (ohms + 2 * z0)
    s21 = 2 * z0 / (ohms + 2 * z0)
    return np.tile(np.array([[s11, s21], [s21, s11]], dtype=complex), (3, 1, 1))


def test_mode_reflections_of_a_series_resistor():
    # In antiphase the resistor's middle is a virtual ground, so each port sees half of it; in
    # phase no current flows, an open.
    even, odd = sparam.mode_reflections(series_resistor(30.0), 0, 1)
    assert np.allclose(even, 1.0)
    assert np.allclose(odd, (15 - 50) / (15 + 50))


def test_mode_reflections_pick_their_pair():
    s = np.zeros((2, 4, 4), dtype=complex)
    s[:, 2:, 2:] = series_resistor(200.0)[:2]
    even, odd = sparam.mode_reflections(s, 2, 3)
    assert np.allclose(odd, (100 - 50) / (100 + 50))
    assert np.allclose(even, 1.0)
    assert np.allclose(sparam.mode_reflections(s, 3, 2)[1], odd)
    assert np.allclose(sparam.mode_reflections(s, 0, 1), 0)


def test_mode_reflections_refuse_bad_input():
    s = series_resistor(30.0)
    for first, second in ((0, 0), (0, 2), (-1, 1)):
        with pytest.raises(ValueError):
            sparam.mode_reflections(s, first, second)
    with pytest.raises(ValueError):
        sparam.mode_reflections(s[:, :, :1], 0, 1)
    with pytest.raises(ValueError):
        sparam.mode_reflections(s[:0], 0, 1)
    s[1, 0, 1] = np.nan
    with pytest.raises(ValueError):
        sparam.mode_reflections(s, 0, 1)
