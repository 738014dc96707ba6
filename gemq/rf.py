import numpy as np
from scipy.interpolate import CubicSpline

_MIN_SAMPLES_PER_PERIOD = 256
_MAX_SAMPLES_PER_PERIOD = 16384
_MAX_STEP_PER_PERIOD = 0.1


def _finite_array(x, what):
    x = np.asarray(x)
    if np.iscomplexobj(x):
        raise ValueError(f"{what} must be real")
    x = x.astype(float)
    if not np.all(np.isfinite(x)):
        raise ValueError(f"{what} holds NaN or infinity")
    return x


def _last_periods(t, x, f0, periods):
    """x on a uniform grid over exactly the last whole periods, and the grid."""
    t = _finite_array(t, "t")
    x = _finite_array(x, "x")
    if t.ndim != 1 or t.shape != x.shape or t.size < 2:
        raise ValueError("t and x must be 1-D arrays of equal length, at least 2")
    if not (np.isfinite(f0) and f0 > 0):
        raise ValueError("f0 must be positive")
    if int(periods) != periods or periods < 1:
        raise ValueError("periods must be a whole number, at least 1")
    if np.any(np.diff(t) <= 0):
        raise ValueError("t is not strictly increasing")

    span = periods / f0
    if t[-1] - t[0] < span * (1 - 1e-9):
        raise ValueError(f"record of {t[-1] - t[0]:.4g} s is shorter than {periods} periods")
    start = max(t[-1] - span, t[0])
    first = max(int(np.searchsorted(t, start)) - 3, 0)
    if np.max(np.diff(t[first:])) > _MAX_STEP_PER_PERIOD * (1 + 1e-6) / f0:
        raise ValueError(f"time steps up to {np.max(np.diff(t[first:])):.3g} s are too coarse "
                         f"for {f0:.4g} Hz; limit the simulator's step to a tenth of a period")

    # Interpolate with a cubic spline, since straight lines between ngspice's
    # points read a sine low (0.015 dB at 50 points a period, against 0.002 dB
    # for the spline at 10). Sample well above the simulator's own density, so
    # the sum stays close to the integral.
    spline = CubicSpline(t[first:], x[first:])
    native = (t.size - first) / periods
    per_period = int(min(max(_MIN_SAMPLES_PER_PERIOD, 4 * native), _MAX_SAMPLES_PER_PERIOD))
    grid = start + span * np.arange(int(periods) * per_period) / (int(periods) * per_period)
    return grid, spline(grid)


def fundamental(t, v, f0, periods):
    """Peak phasor of the f0 component, v(t) = Re(V exp(j 2 pi f0 t)), over the last periods."""
    grid, samples = _last_periods(t, v, f0, periods)
    return complex(2 * np.mean(samples * np.exp(-2j * np.pi * f0 * grid)))


def mean_over_periods(t, x, f0, periods):
    grid, samples = _last_periods(t, x, f0, periods)
    return float(np.mean(samples))


def _result(x):
    return float(x) if np.ndim(x) == 0 else x


def dbm(p_watt):
    p = _finite_array(p_watt, "power")
    if np.any(p <= 0):
        raise ValueError("power must be positive to be given in dBm")
    return _result(10 * np.log10(p / 1e-3))


def watt(p_dbm):
    p = _finite_array(p_dbm, "power")
    return _result(1e-3 * 10 ** (p / 10))


def power_dbm(v_phasor, r_ohm=50.0):
    if not r_ohm > 0:
        raise ValueError("resistance must be positive")
    return dbm(np.abs(v_phasor) ** 2 / (2 * r_ohm))


def available_dbm(vs_phasor, rs_ohm=50.0):
    if not rs_ohm > 0:
        raise ValueError("resistance must be positive")
    return dbm(np.abs(vs_phasor) ** 2 / (8 * rs_ohm))


def source_emf(pin_dbm, rs_ohm=50.0):
    """Peak open-circuit voltage of a source of rs_ohm with that available power."""
    if not rs_ohm > 0:
        raise ValueError("resistance must be positive")
    return _result(np.sqrt(8 * rs_ohm * watt(pin_dbm)))


def gain_db(pin_dbm, pout_dbm):
    pin = _finite_array(pin_dbm, "pin_dbm")
    pout = _finite_array(pout_dbm, "pout_dbm")
    if pin.shape != pout.shape:
        raise ValueError("pin_dbm and pout_dbm differ in shape")
    return _result(pout - pin)


def pae_pct(pout_dbm, pin_dbm, pdc_w):
    pdc = _finite_array(pdc_w, "pdc_w")
    if np.any(pdc <= 0):
        raise ValueError("DC power must be positive")
    return _result(100 * (watt(pout_dbm) - watt(pin_dbm)) / pdc)


def dc_power_w(currents_a, volts):
    """Total DC power of the supplies, given the current each one delivers.

    ngspice's i(vsupply) flows into the + terminal, so a supply that delivers
    power reads negative there and must be passed as -i(vsupply).
    """
    currents = _finite_array(currents_a, "currents_a").ravel()
    volts = np.broadcast_to(_finite_array(volts, "volts"), currents.shape)
    powers = currents * volts
    if currents.size == 0 or np.sum(powers) <= 0:
        raise ValueError("supplies deliver no power; check the current sign")
    if np.any(powers < -1e-6 * np.sum(np.abs(powers))):
        raise ValueError("a supply absorbs power; check the current sign")
    return float(np.sum(powers))


def _sweep(pin_dbm, pout_dbm, small_signal_points):
    pin = _finite_array(pin_dbm, "pin_dbm")
    pout = _finite_array(pout_dbm, "pout_dbm")
    if pin.ndim != 1 or pin.shape != pout.shape:
        raise ValueError("pin_dbm and pout_dbm must be 1-D and of equal length")
    if not 1 <= small_signal_points < pin.size:
        raise ValueError("small_signal_points must leave at least one more drive point")
    if np.any(np.diff(pin) <= 0):
        raise ValueError("pin_dbm must be strictly increasing")
    gain = pout - pin
    return pin, pout, gain, float(np.mean(gain[:small_signal_points]))


def compression_at_pout(pin_dbm, pout_dbm, pout_target_dbm=6.0, small_signal_points=2):
    """(compression in dB, drive in dBm) where the output first reaches the target."""
    pin, pout, gain, small_signal = _sweep(pin_dbm, pout_dbm, small_signal_points)

    for index in range(pin.size - 1):
        low, high = pout[index], pout[index + 1]
        if low <= pout_target_dbm <= high and high > low:
            fraction = (pout_target_dbm - low) / (high - low)
            break
        if pout_target_dbm == low:
            fraction = 0.0
            break
    else:
        if pout_target_dbm != pout[-1]:
            raise ValueError(f"output never reaches {pout_target_dbm} dBm in the sweep "
                             f"({pout.min():.2f} to {pout.max():.2f} dBm)")
        index, fraction = pin.size - 2, 1.0

    gain_at_target = gain[index] + fraction * (gain[index + 1] - gain[index])
    pin_at_target = pin[index] + fraction * (pin[index + 1] - pin[index])
    return float(small_signal - gain_at_target), float(pin_at_target)


def op1db(pin_dbm, pout_dbm, small_signal_points=2):
    """Output power where the gain first falls 1 dB below the small-signal gain."""
    pin, pout, gain, small_signal = _sweep(pin_dbm, pout_dbm, small_signal_points)
    compression = small_signal - gain

    beyond = np.flatnonzero(compression >= 1.0)
    if beyond.size == 0:
        raise ValueError(f"gain compresses only {compression.max():.2f} dB over the sweep")
    index = beyond[0]
    if index == 0:
        raise ValueError("gain is already 1 dB below its small-signal value at the lowest drive")

    fraction = (1.0 - compression[index - 1]) / (compression[index] - compression[index - 1])
    return float(pout[index - 1] + fraction * (pout[index] - pout[index - 1]))
