from pathlib import Path

import numpy as np
import pytest

from gemq import netlist, stagemodel

ROOT = Path(__file__).resolve().parents[1]
PARAMS = dict(ci=300e-15, cmu=55e-15, co=300e-15, cin=2e-15, cout=4e-15, cpi=120e-15, gpi=4e-3, rb=4.0,
              gb=3e-3, tau=0.6e-12, ccs=140e-15, rcs=27.0, gm1=0.15)


def omega(freq):
    return 2 * np.pi * freq


# NETWORK
def test_output_capacitor_alone_joins_rf_out_and_col():
    y = stagemodel.block_y(PARAMS, [40e9])[0]
    assert y[2, 1] == pytest.approx(-1j * omega(40e9) * PARAMS["co"], rel=1e-12)
    assert y[1, 1] == pytest.approx(1j * omega(40e9) * (PARAMS["co"] + PARAMS["cout"]), rel=1e-12)
    assert abs(y[0, 1]) < 1e-15


def test_transconductance_through_the_capacitive_divider():
    # With no base resistance or loss, Vb is Ci/(Ci+Cmu+Cpi) of the input.
    params = dict(PARAMS, rb=1e-9, gpi=0.0, gb=0.0, tau=0.0)
    y31 = stagemodel.block_y(params, [40e9])[0][2, 0]
    ratio = params["ci"] / (params["ci"] + params["cmu"] + params["cpi"])
    expected = (params["gm1"] - 1j * omega(40e9) * params["cmu"]) * ratio
    assert y31 == pytest.approx(expected, rel=1e-6)


def test_block_refuses_missing_or_negative_parameters():
    with pytest.raises(ValueError, match="missing"):
        stagemodel.block_y({key: value for key, value in PARAMS.items() if key != "cpi"}, [40e9])
    with pytest.raises(ValueError, match="out of range"):
        stagemodel.block_y(dict(PARAMS, gm1=-0.1), [40e9])
    with pytest.raises(ValueError):
        stagemodel.block_y(PARAMS, [])


# SMALL-SIGNAL FIT
def test_fit_meets_a_known_block():
    freq = np.linspace(10e9, 70e9, 61)
    y = stagemodel.block_y(PARAMS, freq)
    params, error = stagemodel.fit_small_signal(freq, y, dict(ci=205e-15, co=300e-15, cmu=50e-15))
    assert error < 0.01
    k = np.argmin(abs(freq - 40e9))
    assert np.allclose(stagemodel.block_y(params, freq[k:k + 1])[0], y[k], rtol=0.01, atol=2e-5)
    assert params["co"] == pytest.approx(PARAMS["co"], rel=0.02)


def test_fit_follows_a_doubled_transconductance():
    freq = np.linspace(10e9, 70e9, 61)
    single, _ = stagemodel.fit_small_signal(freq, stagemodel.block_y(PARAMS, freq))
    double, _ = stagemodel.fit_small_signal(freq, stagemodel.block_y(dict(PARAMS, gm1=0.3), freq))
    y_single = stagemodel.block_y(single, [40e9])[0][2, 0]
    y_double = stagemodel.block_y(double, [40e9])[0][2, 0]
    assert abs(y_double) / abs(y_single) == pytest.approx(
        abs(stagemodel.block_y(dict(PARAMS, gm1=0.3), [40e9])[0][2, 0]) /
        abs(stagemodel.block_y(PARAMS, [40e9])[0][2, 0]), rel=0.02)


def test_fit_refuses_bad_measurements():
    freq = np.linspace(10e9, 70e9, 61)
    y = stagemodel.block_y(PARAMS, freq)
    with pytest.raises(ValueError, match="shape"):
        stagemodel.fit_small_signal(freq, y[:, :2, :2])
    with pytest.raises(ValueError, match="NaN"):
        stagemodel.fit_small_signal(freq, np.where(freq[:, None, None] > 50e9, np.nan, y))
    with pytest.raises(ValueError, match="fewer than 5"):
        stagemodel.fit_small_signal(freq[:3] * 0.1, y[:3])


# LARGE SIGNAL
def test_device_current_from_terminals_of_a_linear_block():
    params = dict(PARAMS, tau=0.0)
    y = stagemodel.block_y(params, [40e9])[0]
    voltages = np.array([[0.3 + 0.1j, -0.5 + 0.2j, 0.7 - 0.4j], [0.03, -0.05j, 0.02 + 0.01j]])
    i_col = voltages @ y[2]
    amplitude, current = stagemodel.device_drive(params, 40e9, voltages[:, 0], voltages[:, 1], voltages[:, 2], i_col)
    assert np.allclose(np.abs(current) / amplitude, params["gm1"], rtol=1e-9)
    assert amplitude[0] > amplitude[1] > 0


def test_cubic_from_the_describing_function():
    gm1, gm3 = 0.15, -0.5
    amplitude = np.array([0.01, 0.1, 0.15, 0.2, 0.25])
    current = (gm1 + 0.75 * gm3 * amplitude ** 2) * amplitude
    assert stagemodel.fit_cubic(amplitude, current, gm1) == pytest.approx(gm3, rel=1e-3)
    order = [3, 0, 4, 1, 2]
    assert stagemodel.fit_cubic(amplitude[order], current[order], gm1) == pytest.approx(gm3, rel=1e-3)
    # a doubled gm1 scales gm3 with it, since the fit takes the shape of the curve
    assert stagemodel.fit_cubic(amplitude, current, 2 * gm1) == pytest.approx(2 * gm3, rel=1e-3)


def test_cubic_leaves_out_drives_past_its_range():
    gm1, gm3 = 0.15, -0.5
    amplitude = np.array([0.01, 0.1, 0.15, 0.2, 0.25, 0.6])
    current = (gm1 + 0.75 * gm3 * amplitude ** 2) * amplitude
    current[-1] = 0.2 * gm1 * amplitude[-1]
    assert stagemodel.fit_cubic(amplitude, current, gm1) == pytest.approx(gm3, rel=1e-3)


def test_cubic_refuses_too_few_or_garbled_drives():
    with pytest.raises(ValueError, match="at least 3"):
        stagemodel.fit_cubic([0.01, 0.1], [0.0015, 0.015], 0.15)
    with pytest.raises(ValueError):
        stagemodel.fit_cubic([0.01, 0.1, np.nan], [0.0015, 0.015, 0.02], 0.15)
    with pytest.raises(ValueError, match="inside"):
        stagemodel.fit_cubic([0.01, 0.1, 0.2], [0.0015, 0.001, 0.001], 0.15)


def test_square_from_the_rise_of_the_mean():
    amplitude = np.array([0.01, 0.1, 0.2, 0.3])
    i_dc = 10e-3 + 0.25 * amplitude ** 2 / 2
    assert stagemodel.fit_square(amplitude, i_dc, 10e-3) == pytest.approx(0.25, rel=1e-9)
    assert stagemodel.fit_square(amplitude[::-1], i_dc[::-1], 10e-3) == pytest.approx(0.25, rel=1e-9)
    assert stagemodel.fit_square(amplitude, 2 * 10e-3 - i_dc, 10e-3) == pytest.approx(-0.25, rel=1e-9)
    with pytest.raises(ValueError):
        stagemodel.fit_square([0.1], [10e-3], 10e-3)


def test_input_referred_coefficients_take_the_divider_to_their_order():
    params = dict(PARAMS, ci=100e-15, cpi=100e-15, gm1=0.2, gm3=-0.8)
    assert stagemodel.input_referred(params, 1) == pytest.approx(0.1)
    assert stagemodel.input_referred(params, 3) == pytest.approx(-0.1)


# MODEL NETLIST
TOP = (ROOT / "design" / "gemq_pa.sp").read_text()
STAGES = {"gemq_front": ("xdrv", "xlf1", "stage_driver"), "gemq_back": ("xout", "xlf2", "stage_output")}


def test_series_inductance_from_the_top():
    library = netlist.subckts(TOP)
    assert stagemodel.series_inductance(library["gemq_front"], "xlf1") == pytest.approx(0.36e-9)
    with pytest.raises(ValueError, match="no ind_q15"):
        stagemodel.series_inductance(library["gemq_front"], "xdrv")


def test_spice_numbers():
    assert stagemodel._value("0.27n") == pytest.approx(0.27e-9)
    assert stagemodel._value("2meg") == pytest.approx(2e6)
    assert stagemodel._value("5m") == pytest.approx(5e-3)
    with pytest.raises(ValueError):
        stagemodel._value("n0.27")


def test_model_top_replaces_each_stage_and_its_inductor():
    text = stagemodel.model_top(TOP, STAGES, 3.6)
    library = netlist.subckts(text)
    front = library["gemq_front_model"].body
    assert "ndrv n_in mid col_drv bias_drv vss stage_driver" in front
    assert not any(line.startswith(("xdrv", "xlf1")) for line in front)
    assert any(line.startswith("xlc1 ") for line in front)
    top = library["gemq_pa_model"]
    assert top.ports == ("rf_in", "rf_out", "vcc_drv", "vcc_out", "vdd", "vss")
    assert "rsense vcc_out vcc_s 3.6" in top.body
    assert not any(line.startswith("xbias") for line in top.body)
    assert "nerf_output" not in text


def test_model_top_refuses_a_missing_stage():
    with pytest.raises(ValueError, match="lacks"):
        stagemodel.model_top(TOP, {"gemq_front": ("xdriver", "xlf1", "stage_driver")}, 3.6)
    with pytest.raises(ValueError, match="no gemq_pa"):
        stagemodel.model_top(".subckt other a b\n.ends\n", STAGES, 3.6)


def test_clamped_mean_square():
    assert stagemodel.clamped_mean_square([0.01, 0.02], 1.0) == pytest.approx([0.5e-4, 2e-4], rel=1e-6)
    # held at the peak for most of the cycle, the mean tends to vpeak^2
    assert stagemodel.clamped_mean_square([100.0], 0.5)[0] == pytest.approx(0.25, rel=0.01)
    assert stagemodel.clamped_mean_square([0.5], 0.5)[0] == pytest.approx(0.125, rel=1e-6)


def test_dc_rise_on_top_of_the_clamped_square():
    params = {"i0": 10e-3, "gm1": 0.3, "gm2": 0.2, "gm3": -2.0}
    vpeak = np.sqrt(0.3 / 6)
    amplitude = np.array([0.01, 0.1, 0.2, 0.3, 0.4])
    i_dc = 10e-3 + 0.2 * stagemodel.clamped_mean_square(amplitude, vpeak) + 0.02 * amplitude + 0.3 * amplitude ** 2
    assert stagemodel.fit_dc_rise(amplitude, i_dc, params) == pytest.approx((0.02, 0.3), rel=1e-6)
    assert stagemodel.fit_dc_rise(amplitude[::-1], i_dc[::-1], params) == pytest.approx((0.02, 0.3), rel=1e-6)
    # a current that falls with drive gets no term at all, rather than one that turns down
    falling = 2 * (10e-3 + 0.2 * stagemodel.clamped_mean_square(amplitude, vpeak)) - i_dc
    assert stagemodel.fit_dc_rise(amplitude, falling, params) == pytest.approx((0.0, 0.0), abs=1e-12)


def test_dc_rise_refuses_too_few_or_garbled_drives():
    params = {"i0": 10e-3, "gm1": 0.3, "gm2": 0.2, "gm3": -2.0}
    with pytest.raises(ValueError):
        stagemodel.fit_dc_rise([0.1, 0.2], [10e-3, 11e-3], params)
    with pytest.raises(ValueError):
        stagemodel.fit_dc_rise([0.1, 0.2, 0.3], [10e-3, np.nan, 11e-3], params)
    with pytest.raises(ValueError):
        stagemodel.fit_dc_rise([0.1, 0.0, 0.3], [10e-3, 10e-3, 11e-3], params)
