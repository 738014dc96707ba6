import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
TARGET = 250 * 50e-6

# Stand-ins for the amplifier and the harness: each output stage's choke carries a set current,
# each reference pin 50 uA, and the codes and cal_done step at set times.
WINDOWS = {"powerup": 2.94e-6, "standby": 6.2e-6, "active": 8.14e-6}
CODES = {"powerup": 0b10010, "standby": 0b01011, "active": 0b11100}  # bit 3 set once, at the decision
STANDBY_DECISION = 4.88e-6
STANDBY_DONE = 5.68e-6
ACTIVE_DONE = 7.96e-6
RELEASES = {"standby": 4.01e-6, "active": 6.29e-6}


def steps(levels, name):
    """A PWL source stepping to each window's level 150 ns before the window's middle."""
    points = ["0 0"]
    for window, middle in WINDOWS.items():
        points += [f"{middle - 150e-9:.6g} {points[-1].split()[1]}", f"{middle - 149.9e-9:.6g} {levels[window]:.6g}"]
    return f"{name} pwl({' '.join(points)})"


def bit_source(node, bit, extra=""):
    levels = {window: 1.2 * ((code >> bit) & 1) for window, code in CODES.items()}
    return steps(levels, f"v{node} {node} 0") + extra


def stub(branches, errors_pct, choke=True, reference=True):
    lines = [".param vdd=1.2", "vrst rst_source 0 1.2", "rrst rst_source rst_pin 50", "vcold cold 0 0"]
    prefix = "" if branches == [""] else "branch_"
    inner = ["xlc2 col cold stub_lc"]
    lines += [".subckt stub_lc a b", "l1 a b 1n", ".ends", ".subckt stub_back col cold", *inner, ".ends"]
    if branches == [""]:
        lines += [".subckt stub_pa col cold", "xback col cold stub_back", ".ends"]
        tops = ["xpa col cold stub_pa"] if choke else []
        cols = ["col"]
    else:
        lines += [".subckt stub_pa col_a col_b cold", "xbranch_a col_a cold stub_back2", "xbranch_b col_b cold stub_back2",
                  ".ends", ".subckt stub_back2 col cold", "xback col cold stub_back", ".ends"]
        tops = ["xpa col_a col_b cold stub_pa"] if choke else []
        cols = ["col_a", "col_b"]
    lines += tops
    for branch, col in zip(branches, cols):
        suffix = "" if branch == "" else f"_{branch}"
        levels = {window: TARGET * (1 + errors_pct[branch][window] / 100) for window in WINDOWS}
        lines.append(steps(levels, f"iq{suffix} {col} 0"))
        if reference:
            lines += [f"iiref{suffix} 0 iref{suffix}_source 50u", f"vipin{suffix} iref{suffix}_source iref{suffix} 0",
                      f"rpin{suffix} iref{suffix} 0 1k"]
        for bit in range(5):
            node = f"code{'_' + branch if branch else ''}{bit}"
            lines.append(bit_source(node, bit))
    # bit 3 rises at the first decision after each release, whatever the held code
    lines = [line for line in lines if not line.startswith(("vcode3 ", "vcode_a3 "))]
    bit3 = "code3" if branches == [""] else "code_a3"
    lines.append(f"v{bit3} {bit3} 0 pwl(0 0 {STANDBY_DECISION:.6g} 0 {STANDBY_DECISION + 50e-12:.6g} 1.2)")
    lines.append(f"vdone cal_done 0 pwl(0 0 {STANDBY_DONE:.6g} 0 {STANDBY_DONE + 50e-12:.6g} 1.2 "
                 f"{RELEASES['active'] - 50e-9:.6g} 1.2 {RELEASES['active'] - 49.95e-9:.6g} 0 "
                 f"{ACTIVE_DONE:.6g} 0 {ACTIVE_DONE + 50e-12:.6g} 1.2)")
    return "\n".join(lines) + "\n"


def run(tmp_path, bench, text):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    deck = (ROOT / bench).read_text().split("\n")
    body = [line for line in deck if not line.lower().startswith(".include")]
    (tmp_path / "run.sp").write_text(body[0] + "\n" + text + "\n".join(body[1:]))
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    figures = {}
    for name, value in re.findall(r"(?m)^\s*(\w+)\s*=\s*(\S+)", done.stdout):
        try:
            figures[name.lower()] = float(value)
        except ValueError:
            pass
    return figures


def expect_codes(figures, names):
    for window, name in names.items():
        assert figures[name] == CODES[window], name


def test_two_stage_errors_codes_and_times(tmp_path):
    errors = {"": {"powerup": 2.0, "standby": -5.0, "active": 7.0}}
    figures = run(tmp_path, "benches/recalibration.sp", stub([""], errors))
    assert figures["powerup_error_pct"] == pytest.approx(2.0, abs=0.05)
    assert figures["recal_standby_error_pct"] == pytest.approx(5.0, abs=0.05)
    assert figures["recal_active_error_pct"] == pytest.approx(7.0, abs=0.05)
    expect_codes(figures, {"powerup": "code_powerup", "standby": "code_standby", "active": "code_active"})
    assert figures["standby_first_decision_ns"] == pytest.approx((STANDBY_DECISION - RELEASES["standby"]) * 1e9, abs=1)
    assert figures["standby_done_ns"] == pytest.approx((STANDBY_DONE - RELEASES["standby"]) * 1e9, abs=1)
    assert figures["active_done_ns"] == pytest.approx((ACTIVE_DONE - RELEASES["active"]) * 1e9, abs=1)


def test_variant_takes_the_worse_branch(tmp_path):
    errors = {"a": {"powerup": 1.0, "standby": -6.0, "active": 3.0},
              "b": {"powerup": -2.5, "standby": 4.0, "active": -7.5}}
    figures = run(tmp_path, "benches/recalibration_hp.sp", stub(["a", "b"], errors))
    assert figures["powerup_error_pct"] == pytest.approx(2.5, abs=0.05)
    assert figures["recal_standby_error_pct"] == pytest.approx(6.0, abs=0.05)
    assert figures["recal_active_error_pct"] == pytest.approx(7.5, abs=0.05)
    for branch in "ab":
        expect_codes(figures, {window: f"code_{branch}_{window}" for window in WINDOWS})
    assert figures["standby_first_decision_ns"] == pytest.approx((STANDBY_DECISION - RELEASES["standby"]) * 1e9, abs=1)


@pytest.mark.parametrize("bench, branches", [("benches/recalibration.sp", [""]), ("benches/recalibration_hp.sp", ["a", "b"])])
@pytest.mark.parametrize("missing", ["choke", "reference"])
def test_a_missing_current_gives_no_error_figure(tmp_path, bench, branches, missing):
    errors = {branch: {"powerup": 1.0, "standby": 1.0, "active": 1.0} for branch in branches}
    figures = run(tmp_path, bench, stub(branches, errors, **{missing: False}))
    for name in ("recal_standby_error_pct", "recal_active_error_pct"):
        assert name not in figures or not 0 <= figures[name] <= 100
