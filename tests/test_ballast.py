from pathlib import Path

import numpy as np
import pytest

from gemq import ballast, netlist

CASE = Path(__file__).parent / "cases" / "ballast_array.sp"
F0 = 40e9
PERIOD = 1 / F0


def uneven_time(periods, points_per_period, seed=3):
    rng = np.random.default_rng(seed)
    steps = PERIOD / points_per_period * rng.uniform(0.3, 1.7, int(2 * periods * points_per_period))
    t = np.concatenate([[0.0], np.cumsum(steps)])
    t = t[t < periods * PERIOD]
    return np.append(t, periods * PERIOD)


# UNITS

def library(text=None):
    return netlist.subckts(CASE.read_text() if text is None else text)


def test_units_of_the_case():
    units = ballast.units(library(), "tri_array")
    assert [unit.base for unit in units] == ["b0", "b1", "b2"]
    assert [unit.instance for unit in units] == ["xrb0", "xrb1", "xrb2"]
    assert units[0].params == "w=0.5u l=1.6u"
    assert units[1].params == "w=0.5u l=3.2u"
    assert units[2].params == "w=0.5u l=1.6u"


def test_units_of_the_output_stage_follow_its_hbts():
    design = Path(__file__).parents[1] / "design"
    stage = netlist.subckts_of_files([design / "nerf_output.sp"])["nerf_output"]
    array = [call for call in netlist.calls(stage) if call.model == "npn13g2" and call.nodes[0] == "col"]
    assert len(ballast.units(netlist.subckts_of_files([design / "nerf_output.sp"]))) == len(array) > 0


def test_units_refuse_bad_netlists():
    text = CASE.read_text()
    with pytest.raises(ValueError, match="no subcircuit"):
        ballast.units(library(), "nerf_output")
    with pytest.raises(ValueError, match="no .ends"):
        library(text.replace(".ends tri_array", ""))
    with pytest.raises(ValueError, match="defined twice"):
        library(text + text)
    with pytest.raises(ValueError, match="more than one ballast on b0"):
        ballast.units(library(text.replace("xrb1 b1 bias", "xrb1 b0 bias")), "tri_array")
    with pytest.raises(ValueError, match="no w and l"):
        ballast.units(library(text.replace("+ w=0.5u l=3.2u", "+ w=0.5u")), "tri_array")
    with pytest.raises(ValueError, match="no rppd"):
        ballast.units(library(), "tri_array", feed="vbias")
    with pytest.raises(ValueError, match="cannot read"):
        netlist.subckts_of_files([CASE.with_name("missing.sp")])


# NET NAMES

def test_flat_net_follows_ports_outwards():
    top = "xtop a c 0 tri_top"
    assert netlist.flat_net(library(), top, "xtop.xwrap.xarr", "bias") == "xtop.bias_w"
    assert netlist.flat_net(library(), top, "xtop.xwrap.xarr", "B1") == "xtop.xwrap.xarr.b1"
    assert netlist.flat_net(library(), top, "xtop.xwrap.xarr", "col") == "c"
    assert netlist.flat_net(library(), top, "xtop.xwrap", "feed") == "xtop.bias_w"


def test_flat_net_refuses_broken_paths():
    with pytest.raises(ValueError, match="no instance xnone"):
        netlist.flat_net(library(), "xtop a c 0 tri_top", "xtop.xnone", "bias")
    with pytest.raises(ValueError, match="not xother"):
        netlist.flat_net(library(), "xtop a c 0 tri_top", "xother.xwrap", "bias")
    with pytest.raises(ValueError, match="gives 2 nodes"):
        netlist.flat_net(library(), "xtop a c tri_top", "xtop.xwrap", "feed")
    with pytest.raises(ValueError, match="no subcircuit"):
        netlist.flat_net(library(), "xtop a c 0 tri_gone", "xtop.xwrap", "feed")


# RESISTANCE AND CURRENT

def test_resistance_from_reference():
    assert ballast.resistance_ohm(np.full(5, 9.6e-3), 10e-6) == pytest.approx(960, rel=1e-12)


@pytest.mark.parametrize("volts, amps", [(9.6e-3, 0), (9.6e-3, -10e-6), (-9.6e-3, 10e-6),
                                         (np.nan, 10e-6), (9.6e-3, np.inf)])
def test_resistance_refuses_bad_reference(volts, amps):
    with pytest.raises(ValueError):
        ballast.resistance_ohm(volts, amps)


def test_mean_current_known_answer():
    t = uneven_time(10.4, 60)
    drop = 1.92e-3 + 0.05 * np.cos(2 * np.pi * F0 * t + 0.3) + 0.01 * np.cos(4 * np.pi * F0 * t)
    current = ballast.mean_current(t, drop, 960.0, F0, 8)
    assert current == pytest.approx(2.0e-6, rel=2e-3)


def test_mean_current_sign_follows_the_drop():
    t = uneven_time(10, 60)
    drop = -1.44e-3 + 0.05 * np.sin(2 * np.pi * F0 * t)
    assert ballast.mean_current(t, drop, 960.0, F0, 8) == pytest.approx(-1.5e-6, rel=2e-3)


def test_mean_current_uses_whole_periods_only():
    # Half a period of extra swing at the start would bias a mean taken over the whole record.
    t = uneven_time(8.5, 60)
    drop = 1e-3 + np.where(t < 0.3 * PERIOD, 0.2, 0.0) + 0.05 * np.cos(2 * np.pi * F0 * t)
    assert ballast.mean_current(t, drop, 1000.0, F0, 8) == pytest.approx(1e-6, rel=2e-3)


def test_mean_current_refuses_bad_input():
    t = uneven_time(10, 60)
    drop = np.full_like(t, 1e-3)
    for resistance in (0.0, -960.0, np.nan):
        with pytest.raises(ValueError):
            ballast.mean_current(t, drop, resistance, F0, 8)
    with pytest.raises(ValueError):
        ballast.mean_current(t, np.where(t > 5 * PERIOD, np.nan, drop), 960.0, F0, 8)
    with pytest.raises(ValueError):
        ballast.mean_current(t, drop, 960.0, F0, 12)


# LEAST

def test_least_in_both_orders():
    assert ballast.least({"b0": 2.1e-6, "b1": -1.5e-6, "b2": 0.4e-6}) == ("b1", -1.5e-6)
    assert ballast.least({"b2": 0.4e-6, "b1": -1.5e-6, "b0": 2.1e-6}) == ("b1", -1.5e-6)
    assert ballast.least({"b0": 0.3e-6, "b1": 0.7e-6}) == ("b0", 0.3e-6)
    assert ballast.least({"b1": 0.7e-6, "b0": 0.3e-6}) == ("b0", 0.3e-6)


def test_least_refuses_bad_input():
    with pytest.raises(ValueError):
        ballast.least({})
    with pytest.raises(ValueError):
        ballast.least({"b0": 1e-6, "b1": float("nan")})
