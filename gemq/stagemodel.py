import re

import numpy as np
from scipy.optimize import least_squares, nnls

from gemq import netlist

# SMALL-SIGNAL PARAMETERS of model/nerf_stage.va, in SI units
NETWORK = ("ci", "cmu", "co", "cin", "cout")
DEVICE = ("cpi", "gpi", "rb", "gb", "tau", "ccs", "rcs", "gm1")
FITTED = NETWORK + DEVICE
# Start of the search, scaled by the drawn capacitors where the bench has them
START = {"ci": 200e-15, "cmu": 50e-15, "co": 300e-15, "cin": 5e-15, "cout": 5e-15, "cpi": 100e-15,
         "gpi": 5e-3, "rb": 5.0, "gb": 2e-3, "tau": 0.3e-12, "ccs": 100e-15, "rcs": 20.0, "gm1": 0.2}
# Resistances must stay finite; the rest may fall to zero.
POSITIVE = {"rb", "rcs", "ci", "cmu", "co", "cpi", "ccs", "gm1"}

F0 = 40e9
BAND = (10e9, 70e9)
# Gaussian weight around f0, so the fit is closest where the model is judged
WIDTH = 15e9


def _check_params(params, names):
    missing = [name for name in names if name not in params]
    if missing:
        raise ValueError(f"parameters missing: {', '.join(missing)}")
    for name in names:
        value = params[name]
        if not np.isfinite(value) or value < 0 or (name in POSITIVE and value == 0):
            raise ValueError(f"parameter {name} = {value} is out of range")


def block_y(params, freq):
    """Y of the stage without Lf, ports (rf_in, rf_out, col), shape (F, 3, 3)."""
    _check_params(params, FITTED)
    freq = np.asarray(freq, dtype=float)
    if freq.ndim != 1 or freq.size == 0 or np.any(freq <= 0):
        raise ValueError("frequencies must be a non-empty 1-D array of positive values")
    p = params
    s = 2j * np.pi * freq
    # nodes: rf_in, rf_out, col, b (behind Ci), bi (behind rb)
    y = np.zeros((freq.size, 5, 5), complex)

    def branch(a, b, admittance):
        y[:, a, a] += admittance
        if b is not None:
            y[:, b, b] += admittance
            y[:, a, b] -= admittance
            y[:, b, a] -= admittance

    branch(0, 3, s * p["ci"])
    branch(3, 2, s * p["cmu"])
    branch(2, 1, s * p["co"])
    branch(0, None, s * p["cin"])
    branch(1, None, s * p["cout"])
    branch(3, 4, 1 / p["rb"])
    branch(3, None, p["gb"])
    branch(4, None, s * p["cpi"] + p["gpi"])
    branch(2, None, 1 / (p["rcs"] + 1 / (s * p["ccs"])))
    y[:, 2, 4] += p["gm1"] / (1 + s * p["tau"])

    outer, inner = y[:, :3, :3], y[:, 3:, 3:]
    return outer - y[:, :3, 3:] @ np.linalg.solve(inner, y[:, 3:, :3])


def _measured(freq, y):
    freq = np.asarray(freq, dtype=float)
    y = np.asarray(y, dtype=complex)
    if freq.ndim != 1 or y.shape != (freq.size, 3, 3) or freq.size == 0:
        raise ValueError(f"Y must have shape (F, 3, 3) beside F frequencies, not {y.shape} and {freq.shape}")
    if not (np.all(np.isfinite(y)) and np.all(np.isfinite(freq))):
        raise ValueError("Y or its frequencies hold NaN or infinity")
    return freq, y


def fit_small_signal(freq, y, start=None):
    """Network and device parameters whose block_y meets the measured Y, closest near F0.

    Returns (parameters, largest relative error of any entry at the frequency nearest F0).
    """
    freq, y = _measured(freq, y)
    band = (freq >= BAND[0]) & (freq <= BAND[1])
    if np.count_nonzero(band) < 5:
        raise ValueError(f"fewer than 5 frequencies between {BAND[0]:.3g} and {BAND[1]:.3g} Hz")
    begin = dict(START, **(start or {}))
    scale = np.array([begin[name] for name in FITTED])
    weight = np.exp(-((freq[band] - F0) / WIDTH) ** 2)[:, None, None]
    target = y[band]
    # Each entry counts by its relative error, with a floor so that near-zero entries don't dominate.
    norm = np.abs(target) + 2e-3

    def residual(x):
        error = (block_y(dict(zip(FITTED, x * scale)), freq[band]) - target) / norm * weight
        return np.concatenate([error.real.ravel(), error.imag.ravel()])

    lower = [1e-3 if name in POSITIVE else 0.0 for name in FITTED]
    result = least_squares(residual, np.ones(len(FITTED)), bounds=(lower, 1e3), x_scale="jac")
    if not result.success:
        raise ValueError(f"the small-signal fit did not converge: {result.message}")
    params = dict(zip(FITTED, result.x * scale))
    k = int(np.argmin(np.abs(freq - F0)))
    error = np.abs(block_y(params, freq[k:k + 1])[0] - y[k]) / (np.abs(y[k]) + 2e-3)
    return params, float(error.max())


def device_drive(params, freq, v_in, v_out, v_col, i_col):
    """(amplitude of Vbe behind the delay, fundamental device current) from the stage's terminal phasors.

    i_col is the current entering the col terminal. The linear network of params carries every
    other current, so what is left at the collector is the device's own.
    """
    _check_params(params, FITTED)
    v_in, v_out, v_col, i_col = (np.atleast_1d(np.asarray(x, dtype=complex)) for x in (v_in, v_out, v_col, i_col))
    if not (v_in.shape == v_out.shape == v_col.shape == i_col.shape) or v_in.ndim != 1 or v_in.size == 0:
        raise ValueError("terminal phasors must be 1-D arrays of one length")
    p = params
    s = 2j * np.pi * freq

    # base nodes b and bi from KCL with the terminals held
    y_b = s * p["ci"] + s * p["cmu"] + 1 / p["rb"] + p["gb"]
    y_bi = 1 / p["rb"] + s * p["cpi"] + p["gpi"]
    matrix = np.array([[y_b, -1 / p["rb"]], [-1 / p["rb"], y_bi]])
    drive = np.stack([s * p["ci"] * v_in + s * p["cmu"] * v_col, np.zeros_like(v_in)])
    v_b, v_bi = np.linalg.solve(matrix, drive)
    v_x = v_bi / (1 + s * p["tau"])

    substrate = 1 / (p["rcs"] + 1 / (s * p["ccs"]))
    i_device = i_col - s * p["cmu"] * (v_col - v_b) - s * p["co"] * (v_col - v_out) - substrate * v_col
    return np.abs(v_x), i_device


def fit_cubic(amplitude, i_device, gm1, least_ratio=0.7):
    """gm3 of i = gm1 v + gm3 v^3 from the fundamental current against the amplitude of v.

    The describing function gives I1 = (gm1 + 3/4 gm3 A^2) A. The ratio to the smallest drive
    removes any offset of gm1, and drives past least_ratio of it are left out.
    """
    amplitude = np.asarray(amplitude, dtype=float)
    gain = np.abs(np.asarray(i_device)) / amplitude
    if amplitude.ndim != 1 or gain.shape != amplitude.shape or amplitude.size < 3:
        raise ValueError("need at least 3 drives")
    if not (np.all(np.isfinite(gain)) and np.all(amplitude > 0)):
        raise ValueError("amplitudes must be positive and currents finite")
    order = np.argsort(amplitude)
    amplitude, gain = amplitude[order], gain[order]
    ratio = gain / gain[0]
    used = ratio >= least_ratio
    if np.count_nonzero(used) < 3:
        raise ValueError("fewer than 3 drives inside the cubic's range")
    a2 = amplitude[used] ** 2 - amplitude[0] ** 2
    slope = float(np.dot(a2, ratio[used] - 1) / np.dot(a2, a2))
    return 4 / 3 * slope * gm1


def fit_square(amplitude, i_dc, i0):
    """gm2 of i = i0 + gm2 v^2, whose mean rises by gm2 A^2 / 2."""
    amplitude = np.asarray(amplitude, dtype=float)
    i_dc = np.asarray(i_dc, dtype=float)
    if amplitude.ndim != 1 or i_dc.shape != amplitude.shape or amplitude.size < 2:
        raise ValueError("need at least 2 drives")
    if not (np.all(np.isfinite(i_dc)) and np.all(amplitude > 0) and np.isfinite(i0)):
        raise ValueError("amplitudes must be positive and currents finite")
    half = amplitude ** 2 / 2
    return float(np.dot(half, i_dc - i0) / np.dot(half, half))


def clamped_mean_square(amplitude, vpeak):
    """Mean of v^2 over a cycle of v = A sin(theta) held within +-vpeak, as the model clamps it."""
    theta = 2 * np.pi * (np.arange(4096) + 0.5) / 4096
    amplitude = np.atleast_1d(np.asarray(amplitude, dtype=float))
    v = np.clip(np.outer(amplitude, np.sin(theta)), -vpeak, vpeak)
    return np.mean(v * v, axis=1)


def fit_dc_rise(amplitude, i_dc, params):
    """dc1 and dc2 of the envelope term dc1 A + dc2 A^2, both at least zero, A the amplitude of v unclamped.

    The term carries the rise of the DC current that gm2 v^2 leaves over once the model clamps v
    at the cubic's peak, where the device's own rectified current keeps rising. Neither term may
    be negative, so the current never turns down past the drives that it was fitted to.
    """
    amplitude = np.asarray(amplitude, dtype=float)
    i_dc = np.asarray(i_dc, dtype=float)
    if amplitude.ndim != 1 or i_dc.shape != amplitude.shape or amplitude.size < 3:
        raise ValueError("need at least 3 drives")
    if not (np.all(np.isfinite(i_dc)) and np.all(amplitude > 0)):
        raise ValueError("amplitudes must be positive and currents finite")
    vpeak = np.sqrt(params["gm1"] / (-3 * params["gm3"])) if params["gm3"] < 0 else np.inf
    left = i_dc - params["i0"] - params["gm2"] * clamped_mean_square(amplitude, vpeak)
    (dc1, dc2), _ = nnls(np.stack([amplitude, amplitude ** 2], axis=1), left)
    return float(dc1), float(dc2)


def input_referred(params, order):
    """g_mk (Ci/(Ci+Cpi))^k, the coefficient seen from the stage input through the Ci-Cpi divider."""
    return params[f"gm{order}"] * (params["ci"] / (params["ci"] + params["cpi"])) ** order


# MODEL NETLIST

def _value(text):
    """A SPICE number with its scale suffix."""
    match = re.fullmatch(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not match:
        raise ValueError(f"{text!r} is not a SPICE number")
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    return float(match[1]) * scale.get(match[2], 1.0)


def series_inductance(subckt, name):
    """l of an ind_q15 call in a subcircuit of the top."""
    calls = [call for call in netlist.calls(subckt) if call.name == name]
    if not calls or calls[0].model != "ind_q15":
        raise ValueError(f"{subckt.name} has no ind_q15 called {name}")
    values = [param.split("=", 1)[1] for param in calls[0].params if param.startswith("l=")]
    if len(values) != 1:
        raise ValueError(f"{name} gives no l")
    return _value(values[0])


def card(name, params):
    """A .model line of nerf_stage."""
    return f".model {name} nerf_stage " + " ".join(f"{key}={value:.6g}" for key, value in params.items())


def model_top(text, stages, sense_ohm):
    """The top with each stage and its Lf replaced by a nerf_stage instance.

    stages: side subcircuit -> (stage call, Lf call, model name). The bias network gives way to
    the sense resistor between vcc_out and vcc_s, and the top becomes gemq_pa_model.
    """
    library = netlist.subckts(text)
    if "gemq_pa" not in library:
        raise ValueError("the netlist has no gemq_pa")
    lines = []
    for side, (stage, inductor, model) in stages.items():
        if side not in library:
            raise ValueError(f"the netlist has no {side}")
        body = list(library[side].body)
        calls = {line.split()[0]: line for line in body}
        if stage not in calls or inductor not in calls:
            raise ValueError(f"{side} lacks {stage} or {inductor}")
        call = netlist.instance(calls[stage])
        body = [line for line in body if line.split()[0] not in (stage, inductor)]
        body.append(f"n{stage[1:]} {' '.join(call.nodes)} {model}")
        lines += [f".subckt {side}_model {' '.join(library[side].ports)}", *body, f".ends {side}_model", ""]

    top = library["gemq_pa"]
    body = []
    for line in top.body:
        words = line.split()
        if words[0] == "xbias":
            continue
        if words[0].startswith("x") and words[-1] in stages:
            words[-1] += "_model"
        body.append(" ".join(words))
    body.append(f"rsense vcc_out vcc_s {sense_ohm:.6g}")
    ports = [port for port in top.ports if port not in ("iref", "code4", "code3", "code2", "code1", "code0", "cmp", "bias_on")]
    lines += [f".subckt gemq_pa_model {' '.join(ports)}", *body, ".ends gemq_pa_model", ""]
    return "\n".join(lines)
