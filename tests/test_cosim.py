import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"


def run_deck(folder, design, deck, params, names):
    vvp = ROOT / f"build/rtl/{design}.vvp"
    if not vvp.exists():
        pytest.fail(f"{vvp} is missing: run make rtl")
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    # ngspice lowers the case of a path in sim_args, so the controller is linked under a lower-case name.
    (folder / f"{design}.vvp").symlink_to(vvp)
    text = (CASES / deck).read_text().replace(f"$ROOT/build/rtl/{design}.vvp", f"./{design}.vvp")
    for name, value in params.items():
        text = re.sub(rf"(?m)^\.param {name}=.*$", f".param {name}={value}", text)
    (folder / "smoke.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "smoke.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout[-2000:]
    found = dict(re.findall(rf"(?m)^({'|'.join(names)}) = (\S+)", done.stdout))
    assert sorted(found) == sorted(names), done.stdout[-2000:]
    return {name: float(value) for name, value in found.items()}


# CAL_SAR
@pytest.mark.parametrize("threshold_code, code", [(22.5, 0b10110), (0.5, 0b00000), (31.5, 0b11111)])
def test_search_finds_the_code_below_the_threshold(tmp_path, threshold_code, code):
    found = run_deck(tmp_path, "cal_sar_cosim", "cosim_smoke.sp", {"threshold_code": threshold_code},
                     ["code_found", "cal_done_ns"])
    assert found["code_found"] == code
    # reset release at 203 ns, then 2 synchroniser clocks, 32 of the wait and 5 bits of 10 clocks at 20 ns
    assert 203 + 83 * 20 < found["cal_done_ns"] < 203 + 85 * 20


# CAL_PAIR
@pytest.mark.parametrize("threshold_a, threshold_b, code_a, code_b",
                         [(22.5, 9.5, 0b10110, 0b01001), (9.5, 22.5, 0b01001, 0b10110), (0.5, 31.5, 0b00000, 0b11111)])
def test_pair_finds_each_branch_its_own_code(tmp_path, threshold_a, threshold_b, code_a, code_b):
    found = run_deck(tmp_path, "cal_pair_cosim", "cosim_pair_smoke.sp",
                     {"threshold_a": threshold_a, "threshold_b": threshold_b},
                     ["code_a_found", "code_b_found", "cal_done_ns", "bias_off_ns"])
    assert (found["code_a_found"], found["code_b_found"]) == (code_a, code_b)
    assert 203 + 83 * 20 < found["cal_done_ns"] < 203 + 85 * 20
    # tx_en is held low, so bias_on falls with cal_done.
    assert abs(found["bias_off_ns"] - found["cal_done_ns"]) < 1
