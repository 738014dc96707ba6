import json
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import ruggedness  # noqa: E402

ARRAYS = ("xpa.xbranch_a.xback.xout", "xpa.xbranch_b.xback.xout")
COLLECTORS = ("xpa.xbranch_a.xback.col_out", "xpa.xbranch_b.xback.col_out")
NAMES = ("branch a", "branch b")


def drive_run(a=(4e-6, 2e-6), b=(3e-6, 5e-6), peaks=(2.1, 1.9)):
    currents = {f"{ARRAYS[0]}.b{k}": value for k, value in enumerate(a)}
    currents.update({f"{ARRAYS[1]}.b{k}": value for k, value in enumerate(b)})
    return {"base_currents": currents, "vce_peaks": dict(zip(COLLECTORS, peaks)), "iq": 0.031, "v_out": 2.0 + 0j}


# ONE DRIVE RUN

def test_branch_figures_known_answer():
    figures = ruggedness.branch_figures(drive_run(), ARRAYS, COLLECTORS, NAMES)
    assert figures["branch a"] == {"vce_peak_v": 2.1, "base_current_min_ua": pytest.approx(2.0), "base_net": "b1"}
    assert figures["branch b"] == {"vce_peak_v": 1.9, "base_current_min_ua": pytest.approx(3.0), "base_net": "b0"}


def test_one_array_with_bare_base_nets():
    run = {"base_currents": {"b0": 7e-6, "b1": -1.5e-6}, "vce_peaks": {"xpa.xback.col_out": 2.4}}
    figures = ruggedness.branch_figures(run, ("xpa.xback.xout",), ("xpa.xback.col_out",), ("output stage",))
    assert figures == {"output stage": {"vce_peak_v": 2.4, "base_current_min_ua": pytest.approx(-1.5), "base_net": "b1"}}


def test_case_picks_the_worse_branch_in_either_order():
    case = ruggedness.case_figures(drive_run(), 50, ARRAYS, COLLECTORS, NAMES)
    assert (case["base_current_branch"], case["base_current_unit"]) == ("branch a", "b1")
    assert case["base_current_min_ua"] == pytest.approx(2.0)
    assert (case["vce_peak_branch"], case["vce_peak_v"]) == ("branch a", 2.1)
    assert case["unit_spread_ua"] == pytest.approx(3.0)
    assert case["iout_dc_ma"] == pytest.approx(31.0)
    # 2 V peak into 50 ohm is 40 mW
    assert case["pout_dbm"] == pytest.approx(10 * math.log10(40))

    swapped = ruggedness.case_figures(drive_run(a=(3e-6, 5e-6), b=(4e-6, 2e-6), peaks=(1.9, 2.1)), 50,
                                      ARRAYS, COLLECTORS, NAMES)
    assert (swapped["base_current_branch"], swapped["base_current_unit"]) == ("branch b", "b1")
    assert (swapped["vce_peak_branch"], swapped["vce_peak_v"]) == ("branch b", 2.1)


def test_peak_and_least_current_may_sit_in_different_branches():
    case = ruggedness.case_figures(drive_run(a=(4e-6, 2e-6), peaks=(1.8, 2.3)), 50, ARRAYS, COLLECTORS, NAMES)
    assert case["base_current_branch"] == "branch a"
    assert case["vce_peak_branch"] == "branch b"


@pytest.mark.parametrize("change, message", [
    (lambda run: run["base_currents"].update({"xpa.xpre.b0": 1e-6}), "belongs to no single output array"),
    (lambda run: [run["base_currents"].pop(key) for key in list(run["base_currents"]) if "branch_b" in key],
     "no unit base currents of the branch b"),
    (lambda run: run["vce_peaks"].pop(COLLECTORS[1]), "no collector peak of the branch b"),
    (lambda run: run["vce_peaks"].update({COLLECTORS[0]: math.nan}), "no collector peak of the branch a"),
    (lambda run: run["base_currents"].update({f"{ARRAYS[0]}.b0": math.nan}), "not finite"),
])
def test_missing_or_garbled_runs_fail(change, message):
    run = drive_run()
    change(run)
    with pytest.raises(ValueError, match=message):
        ruggedness.branch_figures(run, ARRAYS, COLLECTORS, NAMES)


def test_branches_must_match_arrays_and_collectors():
    with pytest.raises(ValueError, match="one output array and one collector"):
        ruggedness.branch_figures(drive_run(), ARRAYS, COLLECTORS[:1], NAMES)


# NOTE

def record(top, least_ua, peak_v, branches, code=11):
    cases = []
    for number, (vswr, phase) in enumerate(ruggedness.cases()):
        # the worst case of each figure sits at 3:1 and 135 deg, the others well inside
        worst = (vswr, phase) == (3, 135)
        figures = {name: {"vce_peak_v": peak_v if worst else 1.5, "base_net": "b4",
                          "base_current_min_ua": least_ua if worst else 20.0 + number} for name in branches}
        cases.append({"vswr": vswr, "phase_deg": phase, "z_ohm": [50.0, 0.0], "vce_peak_v": peak_v if worst else 1.5,
                      "vce_peak_branch": branches[-1], "iout_dc_ma": 30.0,
                      "base_current_min_ua": least_ua if worst else 20.0 + number,
                      "base_current_branch": branches[0], "base_current_unit": "b4", "unit_spread_ua": 0.2,
                      "branches": figures, "pout_dbm": 10.0})
    return {"top": top, "corner": "x", "process": "ff", "vdd": 1.26, "temp": -40.0, "basis": "extracted layout",
            "pin_dbm": 2, "branches": list(branches), "code": code, "cases": cases, "minutes": 3.0}


def sweep_run(folder, top, corner, least_ua, peak_v, exit=0, write_record=True):
    branches = ruggedness.BRANCHES[top]
    log = folder / f"{top}.{corner}.log"
    command = f"signoff sim signoff/{top}.toml ruggedness --corner {corner} -j 1 --out {folder / log.stem}"
    log.write_text(f"command: {command}\ncommit: 0123456789ab\nexit: {exit}\nseconds: 600\ncpu_seconds: 1100\n")
    if write_record:
        out = folder / log.stem / "spec" / "ruggedness" / corner
        out.mkdir(parents=True)
        code = [11, 12] if len(branches) > 1 else 11
        (out / ruggedness.RECORD).write_text(json.dumps(record(top, least_ua, peak_v, branches, code)))
    return log


def test_report_of_both_tops(tmp_path):
    logs = [sweep_run(tmp_path, "gemqbandamp", "tt", 6.9, 2.29),
            sweep_run(tmp_path, "gemqbandamp", "fast_cold", 1.28, 2.48),
            sweep_run(tmp_path, "gemqbandamp", "fast_hot", 4.88, 2.41),
            sweep_run(tmp_path, "gemqbandamp_hp", "fast_cold", 0.5, 2.6),
            sweep_run(tmp_path, "gemqbandamp_hp", "fast_hot", 3.0, 2.5)]
    doc = tmp_path / "ruggedness.md"
    assert ruggedness.report(logs, doc) == []
    text = doc.read_text()
    assert "From these runs that is **fast_cold**, with 1.28 uA at 3:1 and 135 deg." in text
    assert "From these runs that is **fast_cold**, with 0.50 uA at 3:1 and 135 deg, branch a." in text
    assert "tt is not swept here because in the two-stage amplifier's sweep it has neither" in text
    assert "Collector peak, branch a (V) | Collector peak, branch b (V)" in text
    assert "| fast_cold | 11/12 | 2.600 | 3:1 and 135 deg, branch b | 0.50 | 3:1 and 135 deg, branch a |" in text
    assert ("Run `signoff sim signoff/gemqbandamp_hp.toml ruggedness --corner fast_hot -j 1 --out "
            f"{tmp_path}/gemqbandamp_hp.fast_hot` on commit 0123456789ab, exit 0.") in text
    assert "The 5 runs took 3000 s of wall time and 5500 s of CPU time." in text
    assert "They differ by at most 0.00 uA in least base current and 0 mV" in text


def test_a_corner_left_out_that_binds_is_listed(tmp_path):
    logs = [sweep_run(tmp_path, "gemqbandamp", "tt", 1.0, 2.29),
            sweep_run(tmp_path, "gemqbandamp", "fast_cold", 1.28, 2.48),
            sweep_run(tmp_path, "gemqbandamp_hp", "fast_cold", 0.5, 2.6)]
    problems = ruggedness.report(logs, tmp_path / "ruggedness.md")
    assert problems == ["gemqbandamp_hp: tt not swept, and the gemqbandamp sweep binds there on one of the figures"]


def test_failed_or_unrecorded_runs_are_listed(tmp_path):
    logs = [sweep_run(tmp_path, "gemqbandamp_hp", "fast_cold", 0.5, 2.6, exit=1),
            sweep_run(tmp_path, "gemqbandamp_hp", "fast_hot", 0.5, 2.6, write_record=False)]
    problems = ruggedness.report(logs, tmp_path / "ruggedness.md")
    assert problems == ["gemqbandamp_hp at fast_cold: the run failed", "gemqbandamp_hp at fast_hot: the run failed"]
    assert "It wrote no sweep record" in (tmp_path / "ruggedness.md").read_text()


def test_missing_or_garbled_records_fail(tmp_path):
    with pytest.raises(SystemExit, match="no run record"):
        ruggedness.report([tmp_path / "gemqbandamp.tt.log"], tmp_path / "doc.md")
    log = sweep_run(tmp_path, "gemqbandamp", "tt", 6.9, 2.29)
    log.write_text(log.read_text().replace("exit: 0", "exit: zero"))
    with pytest.raises(SystemExit, match="not a whole number"):
        ruggedness.report([log], tmp_path / "doc.md")
    log = sweep_run(tmp_path, "gemqbandamp_hp", "tt", 6.9, 2.29)
    record = next((tmp_path / "gemqbandamp_hp.tt").rglob(ruggedness.RECORD))
    record.write_text(record.read_text().replace('"gemqbandamp_hp"', '"gemqbandamp"', 1))
    with pytest.raises(SystemExit, match="not a gemqbandamp_hp sweep record"):
        ruggedness.report([log], tmp_path / "doc.md")
    with pytest.raises(SystemExit, match="not named TOP.CORNER.log"):
        ruggedness.report([sweep_run(tmp_path, "gemqbandamp", "fast_hot", 6.9, 2.29).rename(tmp_path / "nokit.tt.log")],
                          tmp_path / "doc.md")


# BOTH TOPS' OWN ARRAYS

@pytest.fixture
def bench_modules(monkeypatch, tmp_path):
    root = Path(__file__).resolve().parents[1]
    for name, value in {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": "header.spice",
                        "SIGNOFF_NETLIST": "cells.spice", "SIGNOFF_VDD": "1.2"}.items():
        monkeypatch.setenv(name, value)
    monkeypatch.chdir(root)
    modules = ("trim", "compression", "compression_hp")
    for module in modules:
        sys.modules.pop(module, None)
    yield
    for module in modules:
        sys.modules.pop(module, None)


@pytest.mark.parametrize("top, units", [("gemqbandamp", 1), ("gemqbandamp_hp", 2)])
def test_each_unit_of_each_top_falls_in_one_branch(bench_modules, top, units):
    import compression

    amplifier, pin_dbm, _, _ = ruggedness.bench(top)
    _, _, drops, _ = compression.ballast_lines(amplifier)
    names = ruggedness.BRANCHES[top]
    assert len(names) == units
    currents = {label: (number + 1) * 1e-6 for number, label in enumerate(drops)}
    run = {"base_currents": currents, "vce_peaks": {collector: 2.0 for collector in amplifier.collectors}}
    figures = ruggedness.branch_figures(run, amplifier.arrays, amplifier.collectors, names)
    per_branch = len(drops) // units
    assert per_branch >= 2
    for index, name in enumerate(names):
        assert figures[name]["base_current_min_ua"] == pytest.approx(1.0 + index * per_branch)
    drives = __import__("compression" if top == "gemqbandamp" else "compression_hp").DRIVES
    assert pin_dbm == max(drives)
