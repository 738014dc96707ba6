import numpy as np
import skrf


def _two_port(s):
    s = np.asarray(s, dtype=complex)
    if s.ndim != 3 or s.shape[1:] != (2, 2) or s.shape[0] == 0:
        raise ValueError(f"S-parameters must have shape (F, 2, 2), not {s.shape}")
    if not np.all(np.isfinite(s)):
        raise ValueError("S-parameters hold NaN or infinity")
    return s


def _mu(s11, s22, s12, s21):
    delta = s11 * s22 - s12 * s21
    with np.errstate(divide="ignore", invalid="ignore"):
        mu = (1 - np.abs(s11) ** 2) / (np.abs(s22 - np.conj(s11) * delta) + np.abs(s12 * s21))
    if np.any(np.isnan(mu)):
        raise ValueError("mu is undefined (0/0) at some frequency")
    return mu


def mu_factor(s):
    """Edwards-Sinsky mu, the distance from the chart centre to the nearest unstable load."""
    s = _two_port(s)
    return _mu(s[:, 0, 0], s[:, 1, 1], s[:, 0, 1], s[:, 1, 0])


def mu_prime(s):
    """Edwards-Sinsky mu', the same distance to the nearest unstable source."""
    s = _two_port(s)
    return _mu(s[:, 1, 1], s[:, 0, 0], s[:, 0, 1], s[:, 1, 0])


def _real_vector(x, what):
    x = np.asarray(x)
    if np.iscomplexobj(x):
        raise ValueError(f"{what} must be real")
    x = x.astype(float)
    if x.ndim != 1 or x.size == 0:
        raise ValueError(f"{what} must be a non-empty 1-D array")
    return x


def _frequencies(freq, length=None):
    freq = _real_vector(freq, "frequencies")
    if length is not None and freq.size != length:
        raise ValueError(f"{freq.size} frequencies for {length} values")
    if not np.all(np.isfinite(freq)):
        raise ValueError("frequencies hold NaN or infinity")
    if np.any(np.diff(freq) <= 0):
        raise ValueError("frequencies must be strictly increasing")
    return freq


def worst(freq, values):
    """(smallest value, frequency where it first occurs)."""
    values = _real_vector(values, "values")
    freq = _frequencies(freq, values.size)
    if np.any(np.isnan(values)):
        raise ValueError("values hold NaN")
    index = int(np.argmin(values))
    return float(values[index]), float(freq[index])


def at_frequency(freq, x, f):
    """x interpolated linearly at f, along the first axis."""
    x = np.asarray(x)
    if x.ndim == 0:
        raise ValueError("x must have one value per frequency")
    freq = _frequencies(freq, x.shape[0])
    if not np.all(np.isfinite(x)):
        raise ValueError("x holds NaN or infinity")
    if not freq[0] <= f <= freq[-1]:
        raise ValueError(f"{f:.6g} Hz is outside {freq[0]:.6g} to {freq[-1]:.6g} Hz")

    if freq.size == 1:
        value = x[0]
    else:
        index = int(np.clip(np.searchsorted(freq, f, side="right") - 1, 0, freq.size - 2))
        fraction = (f - freq[index]) / (freq[index + 1] - freq[index])
        value = x[index] + fraction * (x[index + 1] - x[index])
    return value.item() if np.ndim(value) == 0 else value


def _finite_curve(freq, values):
    values = _real_vector(values, "values")
    freq = _frequencies(freq, values.size)
    if not np.all(np.isfinite(values)):
        raise ValueError("values hold NaN or infinity")
    return freq, values


def peak(freq, values):
    """(largest value, its frequency), from a parabola through the largest sample and its neighbours.

    A largest value on the first or last sample is refused, since the curve may
    still rise outside the sweep.
    """
    freq, values = _finite_curve(freq, values)
    index = int(np.argmax(values))
    if index == 0 or index == values.size - 1:
        raise ValueError(f"the largest value lies on the sweep's edge at {freq[index]:.6g} Hz")

    # The largest sample lies above both neighbours, so the parabola opens downwards.
    x = freq[index - 1:index + 2] - freq[index]
    a, b, c = np.polyfit(x, values[index - 1:index + 2], 2)
    return float(c - b * b / (4 * a)), float(freq[index] - b / (2 * a))


def band_worst(freq, values, low, high):
    """(smallest value, its frequency) from low to high, both ends included and interpolated."""
    freq, values = _finite_curve(freq, values)
    if not (np.isfinite(low) and np.isfinite(high)) or low >= high:
        raise ValueError(f"band {low:.6g} to {high:.6g} Hz is empty")
    if low < freq[0] or high > freq[-1]:
        raise ValueError(f"band {low:.6g} to {high:.6g} Hz is outside {freq[0]:.6g} to {freq[-1]:.6g} Hz")

    inside = (freq > low) & (freq < high)
    band_freq = np.concatenate([[low], freq[inside], [high]])
    band_values = np.concatenate([[at_frequency(freq, values, low)], values[inside],
                                  [at_frequency(freq, values, high)]])
    index = int(np.argmin(band_values))
    return float(band_values[index]), float(band_freq[index])


def to_network(freq, s):
    s = _two_port(s)
    freq = _frequencies(freq, s.shape[0])
    return skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="Hz"), s=s, z0=50)



def mode_reflections(s, first, second):
    """Even- and odd-mode reflections of a pair of like ports (indices from 0) of an N-port.

    Driven in phase or in antiphase, each port of the pair sees these against its own reference.
    """
    s = np.asarray(s, dtype=complex)
    if s.ndim != 3 or s.shape[1] != s.shape[2] or s.shape[0] == 0:
        raise ValueError(f"S-parameters must have shape (F, N, N), not {s.shape}")
    if first == second or not (0 <= first < s.shape[1] and 0 <= second < s.shape[1]):
        raise ValueError(f"ports {first} and {second} are not two ports of a {s.shape[1]}-port")
    if not np.all(np.isfinite(s)):
        raise ValueError("S-parameters hold NaN or infinity")
    self_terms = s[:, first, first] + s[:, second, second]
    cross_terms = s[:, first, second] + s[:, second, first]
    return (self_terms + cross_terms) / 2, (self_terms - cross_terms) / 2

# The count covers the sampled band only. Below the first and above the last
# frequency the curve is closed by straight chords, so turns made there are
# missed, and it cannot show that either one-port is stable on its own.
def loop_check(freq, gamma_a, gamma_b):
    """Nyquist check of the loop gamma_a * gamma_b seen at one internal node.

    encirclements counts clockwise turns of 1 - L about the origin as the
    frequency runs from -f_max to f_max, the negative half being the mirror
    image of the positive one.  zero_phase_gain is the largest |L| where L
    crosses the positive real axis in the band (0 if it never does), so a
    value of 1 or more meets the start-up condition of an oscillator.
    """
    gamma_a = np.asarray(gamma_a, dtype=complex)
    gamma_b = np.asarray(gamma_b, dtype=complex)
    if gamma_a.ndim != 1 or gamma_a.shape != gamma_b.shape:
        raise ValueError("gamma_a and gamma_b must be 1-D and of equal length")
    freq = _frequencies(freq, gamma_a.size)
    if freq[0] < 0:
        raise ValueError("frequencies must not be negative")
    if not (np.all(np.isfinite(gamma_a)) and np.all(np.isfinite(gamma_b))):
        raise ValueError("reflection coefficients hold NaN or infinity")

    loop = gamma_a * gamma_b
    distance = 1 - loop
    magnitude = np.abs(distance)
    if np.any(magnitude == 0):
        raise ValueError("1 - L passes through the origin")

    # Refuse a band sampled too coarsely to follow the phase.
    turn = np.angle(distance[1:] / distance[:-1])
    if np.any(np.abs(turn) > np.pi / 2):
        step = int(np.argmax(np.abs(turn)))
        raise ValueError(f"1 - L turns {np.degrees(turn[step]):.0f} degrees between "
                         f"{freq[step]:.4g} and {freq[step + 1]:.4g} Hz; sample more finely")

    contour = np.concatenate([np.conj(distance[::-1]), distance, np.conj(distance[-1:])])
    winding = np.sum(np.angle(contour[1:] / contour[:-1])) / (2 * np.pi)
    index = int(np.argmin(magnitude))
    return {
        "min_distance": float(magnitude[index]),
        "encirclements": -int(np.rint(winding)),
        "worst_frequency": float(freq[index]),
        "zero_phase_gain": _zero_phase_gain(loop),
    }


def _zero_phase_gain(loop):
    """Largest |L| where L meets the positive real axis in the band, else 0."""
    gains = [loop.real[(loop.imag == 0) & (loop.real > 0)]]
    imag = loop.imag
    crossing = np.flatnonzero(imag[:-1] * imag[1:] < 0)
    fraction = imag[crossing] / (imag[crossing] - imag[crossing + 1])
    points = loop[crossing] + fraction * (loop[crossing + 1] - loop[crossing])
    gains.append(points.real[points.real > 0])
    gains = np.concatenate(gains)
    return float(gains.max()) if gains.size else 0.0
