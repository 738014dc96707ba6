import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import sweeps_collect  # noqa: E402

HEADERS = {"sparameters": "frequency_ghz,s21_db", "power_model": "pin_dbm,pout_dbm",
           "power_transistors": "pin_dbm,pout_dbm", "op1db_band": "frequency_ghz,op1db_dbm"}


def corner_run(root, corner, status=0, rows="1,2\n3,4\n", touchstone=True):
    folder = sweeps_collect.run_folder(root, corner)
    folder.mkdir(parents=True)
    for table, header in HEADERS.items():
        (folder / f"{table}.csv").write_text(f"{header}\n{rows}")
    if touchstone:
        (folder / f"gemqbandamp_{corner}.s2p").write_text("# GHz S MA R 50\n")
    (root / f"{corner}.log").write_text(f"row ...\nexit: {status}\n")


def test_joins_corners_in_their_order(tmp_path):
    corner_run(tmp_path, "tt", rows="1,2\n")
    corner_run(tmp_path, "fast_hot", rows="5,6\n")
    assert sweeps_collect.collect(tmp_path, ["fast_hot", "tt"]) == {}
    lines = (tmp_path / "power_model.csv").read_text().splitlines()
    assert lines == ["corner,pin_dbm,pout_dbm", "fast_hot,5,6", "tt,1,2"]
    assert (tmp_path / "touchstone" / "gemqbandamp_tt.s2p").exists()


def test_failed_or_missing_runs_are_listed(tmp_path):
    corner_run(tmp_path, "tt")
    corner_run(tmp_path, "slow_hot", status=1)
    corner_run(tmp_path, "fast_cold", rows="1,x\n")
    corner_run(tmp_path, "slow_cold", touchstone=False)
    failed = sweeps_collect.collect(tmp_path, ["tt", "slow_hot", "fast_cold", "slow_cold", "fast_hot"])
    assert set(failed) == {"slow_hot", "fast_cold", "slow_cold", "fast_hot"}
    assert "exited with 1" in failed["slow_hot"]
    assert (tmp_path / "power_model.csv").read_text().splitlines()[1:] == ["tt,1,2", "tt,3,4"]


def test_main_fails_when_a_corner_fails(tmp_path, monkeypatch):
    corner_run(tmp_path, "tt", status=2)
    monkeypatch.setattr(sys, "argv", ["sweeps_collect.py", str(tmp_path), "tt"])
    with pytest.raises(SystemExit):
        sweeps_collect.main()
    assert "failed" in (tmp_path / "status.txt").read_text()
