import numpy as np

from gemq import rf


def window_gains(t, source, output, f0, ends, periods):
    """Available gain in dB read over the last `periods` cycles of f0 before each of the given ends.

    Each window ends at the last simulated point at or before its nominal end. Returns those
    times and the gains.
    """
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 2 or np.asarray(source).shape != t.shape or np.asarray(output).shape != t.shape:
        raise ValueError("t, source and output must be 1-D arrays of equal length")
    span = periods / f0
    times, gains = [], []
    for end in ends:
        # the simulator's last point may fall a rounding error short of a window that ends the run
        if not (t[0] + span <= end <= t[-1] + 1e-6 * span):
            raise ValueError(f"a window of {span:.4g} s ending at {end:.4g} s is not inside the record "
                             f"{t[0]:.4g} s to {t[-1]:.4g} s")
        last = int(np.searchsorted(t, end, side="right"))
        first = max(int(np.searchsorted(t, t[last - 1] - span)) - 4, 0)
        window = slice(first, last)
        vs = rf.fundamental(t[window], source[window], f0, periods)
        vo = rf.fundamental(t[window], output[window], f0, periods)
        times.append(t[last - 1])
        gains.append(available_gain_db(vs, vo))
    return np.array(times), np.array(gains)


def available_gain_db(source, output):
    """Gain from the available power of a 50 ohm source of peak EMF |source| to the power that |output| puts in 50 ohm.

    A silent output reads -inf.
    """
    if not (np.isfinite(source) and np.isfinite(output)):
        raise ValueError("phasors must be finite")
    if abs(source) == 0:
        raise ValueError("no source tone")
    with np.errstate(divide="ignore"):
        return float(20 * np.log10(2 * abs(output) / abs(source)))


def _settled(ends, inside, edge):
    """End of the first window after the edge from which every later window is inside its band."""
    ends = np.asarray(ends)
    order = np.argsort(ends)
    ends, inside = ends[order], np.asarray(inside)[order]
    after = np.flatnonzero(ends > edge)
    if after.size == 0:
        raise ValueError("no gain window after the edge")
    if not inside[-1]:
        raise ValueError("the gain never settles inside its band before the record ends")
    outside = [k for k in after if not inside[k]]
    return ends[outside[-1] + 1] if outside else ends[after[0]]


def settle_time(ends, gains, edge, final_db, tolerance_db):
    """Time from edge until the gain stays within tolerance_db of final_db."""
    inside = np.abs(np.asarray(gains) - final_db) <= tolerance_db
    return _settled(ends, inside, edge) - edge


def fall_time(ends, gains, edge, on_db, drop_db):
    """Time from edge until the gain stays at least drop_db below on_db."""
    inside = np.asarray(gains) <= on_db - drop_db
    return _settled(ends, inside, edge) - edge


def mean_gain(ends, gains, start, stop):
    """Mean gain in dB of the windows that end between start and stop."""
    ends, gains = np.asarray(ends), np.asarray(gains)
    chosen = (ends > start) & (ends <= stop)
    if not chosen.any():
        raise ValueError(f"no gain window ends between {start:.4g} s and {stop:.4g} s")
    return float(np.mean(gains[chosen]))
