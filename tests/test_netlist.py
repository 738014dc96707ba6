from pathlib import Path

import pytest

from gemq import netlist

CASE = Path(__file__).parent / "cases" / "split_top.sp"


def library():
    return netlist.subckts(CASE.read_text())


def test_split_renames_each_end_of_the_cut():
    lines = netlist.split(library(), "xtop a b supply 0 chain", ["mid"], ["xfirst"])
    assert lines == ["xfirst a mid_a supply 0 stage gain=2",
                     "xsecond mid_b b supply 0 stage",
                     "xload b 0 cap_cmim w=5u l=5u"]


def test_split_follows_the_side_not_the_order():
    lines = netlist.split(library(), "xtop a b supply 0 chain", ["mid"], ["xsecond", "xload"])
    assert lines[0] == "xfirst a mid_b supply 0 stage gain=2"
    assert lines[1] == "xsecond mid_a b supply 0 stage"


def test_split_cuts_a_pair_of_nets():
    lines = netlist.split(library(), "xtop x y 0 pair", ["p", "q"], ["xleft"])
    assert lines == ["xleft x p_a q_a 0 half", "xright p_b q_b y 0 half"]


def test_split_refuses_what_it_cannot_cut():
    with pytest.raises(ValueError, match="port"):
        netlist.split(library(), "xtop a b supply 0 chain", ["in"], ["xfirst"])
    with pytest.raises(ValueError, match="does not join"):
        netlist.split(library(), "xtop a b supply 0 chain", ["vdd_inner"], ["xfirst"])
    with pytest.raises(ValueError, match="some but not all"):
        netlist.split(library(), "xtop a b supply 0 chain", ["mid"], ["xfirst", "xsecond", "xload"])
    with pytest.raises(ValueError, match="some but not all"):
        netlist.split(library(), "xtop a b supply 0 chain", ["mid"], ["xnone"])
    with pytest.raises(ValueError, match="other than subcircuit calls"):
        netlist.split(library(), "xtop a b 0 wired", ["in"], ["xleft"])
    with pytest.raises(ValueError, match="ports"):
        netlist.split(library(), "xtop a b chain", ["mid"], ["xfirst"])
    with pytest.raises(ValueError, match="no subcircuit"):
        netlist.split(library(), "xtop a b 0 absent", ["mid"], ["xfirst"])
