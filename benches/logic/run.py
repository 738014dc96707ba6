import argparse
import os
import sys
from pathlib import Path

from cocotb_tools.runner import get_runner

from gemq.cocotb_results import ResultsError, failed_checks, total

ROOT = Path(__file__).resolve().parents[2]
SEED = 1

# Each design is compiled once, into a folder of its own.
DESIGNS = {
    "cal_sar": ([ROOT / "rtl/cal_sar.sv"], "sim_build", "build.log"),
    "cal_pair": ([ROOT / "rtl/cal_sar.sv", ROOT / "rtl/cal_pair.sv"], "sim_build_pair", "build_pair.log"),
}

BENCH_TESTS = ["search_codes", "search_time", "hold_after_done", "reset_mid_search", "cmp_near_edge", "wake_wait",
               "late_comparator", "bias_enable"]
PAIR_TESTS = ["pair_search_codes", "pair_search_time", "pair_done_waits_for_both", "pair_wake_wait", "pair_bias_enable"]

# Each reset test runs in a simulation of its own, so that it starts from power-up. The figures of
# cal_sar keep to its own tests, and the pair's go under figures of their own.
RUNS = [
    ("bench", "cal_sar", "cal_sar_bench", None, BENCH_TESTS, "failures"),
    ("reset_unknown_inputs", "cal_sar", "cal_sar_reset", "reset_from_unknown_inputs", ["reset_from_unknown_inputs"],
     "unknown_after_reset"),
    ("reset_running_clock", "cal_sar", "cal_sar_reset", "reset_with_running_clock", ["reset_with_running_clock"],
     "unknown_after_reset"),
    ("pair_bench", "cal_pair", "cal_pair_bench", None, PAIR_TESTS, "pair_failures"),
    ("pair_reset_unknown_inputs", "cal_pair", "cal_pair_reset", "pair_reset_from_unknown_inputs",
     ["pair_reset_from_unknown_inputs"], "pair_unknown_after_reset"),
]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", type=Path, default=Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/logic"))
    out = parser.parse_args().out.resolve()
    out.mkdir(parents=True, exist_ok=True)

    runner = get_runner("icarus")
    for toplevel, (sources, build, log) in DESIGNS.items():
        log = out / log
        try:
            runner.build(sources=sources, hdl_toplevel=toplevel, build_dir=out / build, always=True,
                         timescale=("1ns", "1ps"), log_file=log)
        except (Exception, SystemExit) as error:
            print(f"logic: {toplevel} did not compile ({error!r}), see {log}", file=sys.stderr)
            return 1

    figures = {"failures": 0, "unknown_after_reset": 0, "pair_failures": 0, "pair_unknown_after_reset": 0}
    tests = 0
    for name, toplevel, module, testcase, expected, figure in RUNS:
        results = out / f"{name}.xml"
        results.unlink(missing_ok=True)
        try:
            runner.test(test_module=module, hdl_toplevel=toplevel, testcase=testcase, seed=SEED,
                        build_dir=out / DESIGNS[toplevel][1], test_dir=out, results_xml=str(results),
                        log_file=out / f"{name}.log")
        except (Exception, SystemExit) as error:
            print(f"logic: simulation {name} failed ({error!r}), see {out / name}.log", file=sys.stderr)
            return 1
        try:
            counts = failed_checks(results)
            figures[figure] += total(counts, expected)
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
