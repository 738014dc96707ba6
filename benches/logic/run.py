import argparse
import os
import sys
from pathlib import Path

from cocotb_tools.runner import get_runner

from gemq.cocotb_results import ResultsError, failed_checks, total

ROOT = Path(__file__).resolve().parents[2]
SOURCE = ROOT / "rtl/cal_sar.sv"
SEED = 1

BENCH_TESTS = ["search_codes", "search_time", "hold_after_done", "reset_mid_search", "cmp_near_edge", "bias_enable"]

# Each reset test runs in a simulation of its own, so that it starts from power-up.
RUNS = [
    ("bench", "cal_sar_bench", None, BENCH_TESTS),
    ("reset_unknown_inputs", "cal_sar_reset", "reset_from_unknown_inputs", ["reset_from_unknown_inputs"]),
    ("reset_running_clock", "cal_sar_reset", "reset_with_running_clock", ["reset_with_running_clock"]),
]
FIGURES = {"bench": "failures", "reset_unknown_inputs": "unknown_after_reset", "reset_running_clock": "unknown_after_reset"}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", type=Path, default=Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/logic"))
    out = parser.parse_args().out.resolve()
    out.mkdir(parents=True, exist_ok=True)

    runner = get_runner("icarus")
    try:
        runner.build(sources=[SOURCE], hdl_toplevel="cal_sar", build_dir=out / "sim_build", always=True,
                     timescale=("1ns", "1ps"), log_file=out / "build.log")
    except (Exception, SystemExit) as error:
        print(f"logic: cal_sar did not compile ({error!r}), see {out / 'build.log'}", file=sys.stderr)
        return 1

    figures = {"failures": 0, "unknown_after_reset": 0}
    tests = 0
    for name, module, testcase, expected in RUNS:
        results = out / f"{name}.xml"
        results.unlink(missing_ok=True)
        try:
            runner.test(test_module=module, hdl_toplevel="cal_sar", testcase=testcase, seed=SEED,
                        build_dir=out / "sim_build", test_dir=out, results_xml=str(results),
                        log_file=out / f"{name}.log")
        except (Exception, SystemExit) as error:
            print(f"logic: simulation {name} failed ({error!r}), see {out / name}.log", file=sys.stderr)
            return 1
        try:
            counts = failed_checks(results)
            figures[FIGURES[name]] += total(counts, expected)
        except ResultsError as error:
            print(f"logic: {error}", file=sys.stderr)
            return 1
        tests += len(counts)

    print(f"tests = {tests}")
    for figure, value in figures.items():
        print(f"{figure} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
