import re
from pathlib import Path

import pytest

from gemq import netlist

ROOT = Path(__file__).resolve().parents[1]
STAGES = {"drv": "nerf_driver", "out": "nerf_output"}


def bench_params(text):
    return {name: value for name, value in re.findall(r"^\.param\s+(\w+)\s*=\s*(\S+)", text, re.M)}


def unit_sizes(stage):
    body = netlist.subckts_of_files([ROOT / "design" / f"{stage}.sp"])[stage].body
    calls = [netlist.instance(line) for line in body if line.startswith("x")]
    units = [call for call in calls if call.model == "npn13g2" and call.nodes[0] == "col"]
    cf = {call.params for call in calls if call.name.startswith("xcf")}
    stopper = {call.params for call in calls if call.name.startswith("xrs")}
    return len(units), cf, stopper


def expected(params, suffix):
    return (int(params[f"units_{suffix}"]),
            {(f"w={params[f'cf_{suffix}']}", f"l={params[f'cf_{suffix}']}")},
            {(f"w={params[f'stopper_w_{suffix}']}", f"l={params[f'stopper_l_{suffix}']}")})


@pytest.mark.parametrize("suffix", STAGES)
def test_stage_gm_copies_follow_the_stages(suffix):
    params = bench_params((ROOT / "benches" / "stage_gm.sp").read_text())
    assert expected(params, suffix) == unit_sizes(STAGES[suffix])


def test_a_stale_copy_is_seen():
    params = bench_params((ROOT / "benches" / "stage_gm.sp").read_text())
    params["cf_out"] = "1.68u"
    assert expected(params, "out") != unit_sizes("nerf_output")
    params = bench_params((ROOT / "benches" / "stage_gm.sp").read_text())
    params["units_drv"] = "4"
    assert expected(params, "drv") != unit_sizes("nerf_driver")


def test_a_missing_param_fails():
    params = bench_params((ROOT / "benches" / "stage_gm.sp").read_text())
    del params["stopper_l_drv"]
    with pytest.raises(KeyError):
        expected(params, "drv")
