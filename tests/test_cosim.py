import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
VVP = ROOT / "build/rtl/cal_sar_cosim.vvp"
DECK = ROOT / "tests/cases/cosim_smoke.sp"


def run_search(folder, threshold_code):
    if not VVP.exists():
        pytest.fail(f"{VVP} is missing: run make rtl")
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    # ngspice lowers the case of a path in sim_args, so the controller is linked under a lower-case name.
    (folder / "cal_sar_cosim.vvp").symlink_to(VVP)
    text = DECK.read_text().replace("$ROOT/build/rtl/cal_sar_cosim.vvp", "./cal_sar_cosim.vvp")
    text = re.sub(r"(?m)^\.param threshold_code=.*$", f".param threshold_code={threshold_code}", text)
    (folder / "smoke.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "smoke.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout[-2000:]
    found = dict(re.findall(r"(?m)^(code_found|cal_done_ns) = (\S+)", done.stdout))
    return int(float(found["code_found"])), float(found["cal_done_ns"])


@pytest.mark.parametrize("threshold_code, code", [(22.5, 0b10110), (0.5, 0b00000), (31.5, 0b11111)])
def test_search_finds_the_code_below_the_threshold(tmp_path, threshold_code, code):
    found, done_ns = run_search(tmp_path, threshold_code)
    assert found == code
    # reset release at 203 ns, then 2 synchroniser clocks and 5 bits of 10 clocks at 20 ns
    assert 203 + 51 * 20 < done_ns < 203 + 53 * 20
