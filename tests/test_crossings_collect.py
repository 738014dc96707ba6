import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("collect", ROOT / "crossings" / "collect.py")
collect = importlib.util.module_from_spec(spec)
spec.loader.exec_module(collect)

HEADER = ("* fast_hot vdd=1.14\n"
          ".lib /kit/cornerMOSlv.lib mos_ff\n.lib /kit/cornerMOShv.lib mos_ff\n"
          ".lib /kit/cornerRES.lib res_bcs\n.lib /kit/cornerCAP.lib cap_wcs\n.lib /kit/cornerHBT.lib hbt_bcs\n"
          ".temp 85\n.param vdd=1.14\n")
TABLE_HEAD = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"


def config(folder, top, rows):
    path = folder / f"{top}.toml"
    path.write_text("".join(f'[[spec]]\nname = "{name}"\nabout = "{about}"\n'
                            + (f"corners = {corners!r}\n".replace("'", '"') if corners else "")
                            for name, about, corners in rows))
    return path


def run(folder, top, bench, case, config_path, rows, exit=0, printed="", commit="0123456789ab"):
    name = f"{top}.{bench}.{case}"
    command = f"signoff sim {config_path} {bench} --corner fast_hot --at vdd=1.14 -j 1 --out {folder / name}"
    spec_folder = folder / name / "spec"
    (spec_folder / bench / "fast_hot_vdd_1.14").mkdir(parents=True)
    (spec_folder / bench / "fast_hot_vdd_1.14" / "header.spice").write_text(HEADER)
    if rows is not None:
        (spec_folder / "table.md").write_text(TABLE_HEAD + "".join(f"| {row} |\n" for row in rows))
    log = folder / f"{name}.log"
    log.write_text(f"command: {command}\ncommit: {commit}\n{printed}exit: {exit}\nseconds: 31\ncpu_seconds: 30\n")
    return log


@pytest.fixture
def tops(tmp_path):
    two_stage = config(tmp_path, "two", [("s21_40ghz", "S21 at 40 GHz", None),
                                         ("s21_peak_frequency", "peak of S21", ["tt"])])
    variant = config(tmp_path, "variant", [("s21_40ghz", "S21 of the variant", None)])
    return tmp_path, two_stage, variant


def test_both_tops_with_a_miss_named_by_row_and_corners(tops):
    folder, two_stage, variant = tops
    logs = [
        run(folder, "gemqbandamp_hp", "sparam", "fast_hot_1v14", variant,
            ["S21 of the variant | at least 15 | 16.585 | dB | fast_hot vdd=1.14 | 16.585 | 16.585 | met on the schematic"],
            printed="sparam fast_hot vdd=1.14: s21_40g_db=16.585\n", commit="abcdefabcdef"),
        run(folder, "gemqbandamp", "sparam", "fast_hot_1v14", two_stage,
            ["S21 at 40 GHz | at least 8 | 12.121 | dB | fast_hot vdd=1.14 | 12.121 | 12.121 | met",
             "peak of S21 | at least 39, at most 42 | 43.369 | GHz | fast_hot vdd=1.14 | 43.369 | 43.369 | missed"],
            exit=1),
    ]
    document = folder / "crossings.md"
    with pytest.raises(SystemExit) as stop:
        collect.main([str(folder), str(document)] + [str(log) for log in logs])
    assert stop.value.code == 1
    text = document.read_text()
    assert ("- gemqbandamp sparam at fast_hot_1v14: row s21_peak_frequency missed, 43.369 GHz against "
            "at least 39, at most 42 (sign-off holds it at tt only).") in text
    assert "variant sparam" not in text and "gemqbandamp_hp sparam at" not in text
    assert text.index("## Two-stage amplifier (gemqbandamp)") < text.index("## High-power variant (gemqbandamp_hp)")
    assert "| s21_40ghz | at least 15 | 16.585 dB, met |" in text
    assert "| s21_40g_db | 16.585 |" in text
    assert f"| fast_hot_1v14 | `signoff sim {variant} sparam" in text
    assert "| abcdefabcdef | 31 s | 30 s | 0 |" in text
    assert "| fast_hot_1v14 | ff, 1.14 V, 85 C, res bcs, cap wcs, hbt bcs |" in text
    assert "commit 0123456789ab and abcdefabcdef" in text


def test_every_row_met(tops):
    folder, two_stage, _ = tops
    log = run(folder, "gemqbandamp", "sparam", "fast_hot_1v14", two_stage,
              ["S21 at 40 GHz | at least 8 | 12.121 | dB | fast_hot vdd=1.14 | 12.121 | 12.121 | met"])
    collect.main([str(folder), str(folder / "crossings.md"), str(log)])
    assert "Every row was met at every crossing." in (folder / "crossings.md").read_text()


def test_a_run_that_exits_non_zero_with_every_row_met_is_listed(tops):
    folder, two_stage, _ = tops
    log = run(folder, "gemqbandamp", "sparam", "fast_hot_1v14", two_stage,
              ["S21 at 40 GHz | at least 8 | 12.121 | dB | fast_hot vdd=1.14 | 12.121 | 12.121 | met"], exit=2)
    with pytest.raises(SystemExit):
        collect.main([str(folder), str(folder / "crossings.md"), str(log)])
    assert "signoff exited with 2 though every row it wrote was met" in (folder / "crossings.md").read_text()


def test_a_failed_run_without_rows_is_listed(tops):
    folder, two_stage, _ = tops
    log = run(folder, "gemqbandamp", "sparam", "fast_hot_1v14", two_stage, None, exit=1)
    with pytest.raises(SystemExit):
        collect.main([str(folder), str(folder / "crossings.md"), str(log)])
    assert "signoff exited with 1 and left no rows" in (folder / "crossings.md").read_text()


def test_verdicts():
    assert collect.verdict("met") == "met"
    assert collect.verdict("met on the schematic") == "met"
    assert collect.verdict("missed") == "missed"
    assert collect.verdict("measured") == "reported"
    assert collect.verdict("metric lost") == "failed"
    assert collect.verdict("failed: no figure") == "failed"


def test_missing_or_garbled_inputs_fail(tops):
    folder, two_stage, _ = tops
    good = ["S21 at 40 GHz | at least 8 | 12.121 | dB | fast_hot vdd=1.14 | 12.121 | 12.121 | met"]
    with pytest.raises(SystemExit, match="no record of 1 runs"):
        collect.main([str(folder), str(folder / "doc.md"), str(folder / "gemqbandamp.sparam.tt.log")])

    log = run(folder, "gemqbandamp", "sparam", "fast_hot_1v14", two_stage, ["S21 at 40 GHz | at least 8 | 12.121 | met"])
    with pytest.raises(SystemExit, match="garbled line"):
        collect.Run(log)

    log = run(folder, "gemqbandamp", "sparam", "slow_cold_1v26", two_stage, good)
    log.write_text(log.read_text().replace("commit: ", "revision: "))
    with pytest.raises(SystemExit, match="no commit line"):
        collect.Run(log)

    log = run(folder, "nokit", "sparam", "fast_hot_1v14", two_stage, good)
    with pytest.raises(SystemExit, match="not named TOP.BENCH.CROSSING.log"):
        collect.Run(log)

    log = run(folder, "gemqbandamp", "sparam", "tt", two_stage, [])
    with pytest.raises(SystemExit, match="passed but left no rows"):
        collect.Run(log)

    log = run(folder, "gemqbandamp", "comparator", "tt", two_stage, good)
    header = folder / "gemqbandamp.comparator.tt" / "spec" / "comparator" / "fast_hot_vdd_1.14" / "header.spice"
    header.write_text(HEADER.replace(".temp 85\n", ""))
    with pytest.raises(SystemExit, match="no process, supply or temperature"):
        collect.Run(log)


def test_a_run_record_of_another_bench_fails(tops):
    folder, two_stage, _ = tops
    log = run(folder, "gemqbandamp", "sparam", "fast_hot_1v14", two_stage,
              ["S21 at 40 GHz | at least 8 | 12.121 | dB | fast_hot vdd=1.14 | 12.121 | 12.121 | met"])
    log.write_text(log.read_text().replace(" sparam --corner", " headroom --corner"))
    with pytest.raises(SystemExit, match="not a signoff sim of sparam"):
        collect.Run(log)
