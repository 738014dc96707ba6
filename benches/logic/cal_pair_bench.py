import random
from collections import namedtuple
from itertools import product

import cocotb
from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge, ReadOnly, Timer
from cocotb.types import Logic

from loop import (BITS, CLOCK_NS, FIRST_DECISION_CLOCK, RESET_CODE, SAMPLE_CLOCK, SEARCH_BUDGET_NS, SEARCH_CLOCKS,
                  SETTLE, WAKE, Checks, Comparator, answer_at, code_of, distinct, done_of, edge_ps, expected_code,
                  reference_search, reset_restores_bias, search, start_clock, unsigned, wander, watch_bias)

SEED = 20260
SWEEP = (0, 1, 8, 15, 16, 17, 24, 31, 32)  # every ordered pair, equal ones too
HOLD_BACK_CLOCKS = (1, 5, SETTLE)
WAKE_PAIRS = ((10, 22), (22, 10), (16, 17), (0, 32))
LATE_TIMES = 4  # per pair, inside the wait

Sample = namedtuple("Sample", "code_a code_b done_a done_b bias_on")


def read(dut):
    """Both codes, each branch's own cal_done and bias_on, with the pair's cal_done."""
    sample = Sample(code_of(dut, "code_a"), code_of(dut, "code_b"), unsigned(dut.branch_a.cal_done),
                    unsigned(dut.branch_b.cal_done), str(dut.bias_on.value))
    return sample, done_of(dut)


async def setup(dut):
    dut.rst_n.value = 0
    dut.cmp_a.value = 0
    dut.cmp_b.value = 0
    dut.tx_en.value = 0
    start_clock(dut)
    await FallingEdge(dut.clk)
    comparators = (Comparator(dut, 0, code=dut.code_a, cmp=dut.cmp_a),
                   Comparator(dut, 0, code=dut.code_b, cmp=dut.cmp_b))
    return Checks(dut._log), comparators


def retarget(comparators, thresholds, delays_ns=(100, 100)):
    for comparator, threshold, delay_ns in zip(comparators, thresholds, delays_ns):
        comparator.retarget(threshold, delay_ns)


def done_clock(flags):
    """The first clock at which a cal_done flag reads 1."""
    return flags.index(1) + 1 if 1 in flags else None


def check_codes(checks, label, thresholds, samples):
    """Each branch ends on the code below its own threshold, through its own trial codes."""
    for branch, threshold in zip("ab", thresholds):
        codes = [getattr(sample, "code_" + branch) for sample in samples]
        trials, found = reference_search(threshold)
        expected = expected_code(threshold)
        checks.expect(codes[-1] == expected, f"{label}: code_{branch} {codes[-1]}, expected {expected}")
        checks.expect(distinct(codes) == distinct(trials + [found]),
                      f"{label}: code_{branch} went {distinct(codes)}, expected {distinct(trials + [found])}")


# FOUND CODES
@cocotb.test()
async def pair_search_codes(dut):
    checks, comparators = await setup(dut)

    # Each threshold also meets its complement, and each branch sees the slow comparator once.
    pairs = sorted(set(product(SWEEP, SWEEP)) | {(threshold, 2**BITS - threshold) for threshold in range(2**BITS + 1)})
    for thresholds in pairs:
        for delays_ns in ((100, 150), (150, 100)):
            retarget(comparators, thresholds, delays_ns)
            clock, samples = await search(dut, read=read)
            label = f"thresholds {thresholds}, delays {delays_ns} ns"

            checks.expect(clock is not None, f"{label}: no cal_done within {len(samples)} clocks")
            check_codes(checks, label, thresholds, samples)

    checks.finish()


# SEARCH TIME
@cocotb.test()
async def pair_search_time(dut):
    checks, comparators = await setup(dut)

    for thresholds in ((0, 32), (32, 0), (1, 31), (31, 1), (16, 17), (17, 16), (16, 16)):
        retarget(comparators, thresholds)
        released = []
        clock, samples = await search(dut, at_release=lambda: released.append(get_sim_time("ns")), read=read)
        elapsed = get_sim_time("ns") - released[0]
        label = f"thresholds {thresholds}"

        checks.expect(clock == SEARCH_CLOCKS, f"{label}: cal_done after {clock} clocks, expected {SEARCH_CLOCKS}")
        checks.expect(clock is not None and elapsed <= SEARCH_BUDGET_NS,
                      f"{label}: search took {elapsed} ns, budget {SEARCH_BUDGET_NS} ns")
        if clock is not None:
            last = samples[-1]
            checks.expect(last.done_a == 1 and last.done_b == 1,
                          f"{label}: cal_done with branch flags {last.done_a} and {last.done_b}")
        check_codes(checks, label, thresholds, samples)

    checks.finish()


# ONE BRANCH HELD BACK
async def hold_back(dut, branch, clocks):
    """Restart one branch's settle count after it has counted some clocks, so that its search ends that much later."""
    count = getattr(dut, branch).settle_count
    while True:
        await FallingEdge(dut.clk)
        if unsigned(count) == clocks:
            count.value = 0
            return


@cocotb.test()
async def pair_done_waits_for_both(dut):
    checks, comparators = await setup(dut)

    # The two searches run in step by design, so one is delayed inside its instance.
    for branch, clocks, thresholds in product("ab", HOLD_BACK_CLOCKS, ((9, 23), (23, 9))):
        retarget(comparators, thresholds)
        delay = []
        clock, samples = await search(
            dut, at_release=lambda: delay.append(cocotb.start_soon(hold_back(dut, "branch_" + branch, clocks))),
            read=read)
        delay[0].cancel()
        label = f"branch {branch} held back {clocks} clocks, thresholds {thresholds}"

        held = done_clock([getattr(sample, "done_" + branch) for sample in samples])
        other = done_clock([getattr(sample, "done_" + ("b" if branch == "a" else "a")) for sample in samples])
        checks.expect(other == SEARCH_CLOCKS, f"{label}: the other branch done after {other} clocks")
        checks.expect(held == SEARCH_CLOCKS + clocks, f"{label}: the held branch done after {held} clocks")
        checks.expect(clock == SEARCH_CLOCKS + clocks,
                      f"{label}: cal_done after {clock} clocks, expected {SEARCH_CLOCKS + clocks}")
        checks.expect(all(sample.bias_on == "1" for sample in samples[:-1]),
                      f"{label}: bias_on low with tx_en low before cal_done")
        check_codes(checks, label, thresholds, samples)

    checks.finish()


# WAIT AFTER THE RELEASE
@cocotb.test()
async def pair_wake_wait(dut):
    checks, comparators = await setup(dut)
    rng = random.Random(SEED + 1)

    # Each branch's cmp gives the wrong answer for 10000 from the release until a time of its own,
    # inside the wait or up to the first sampling edge, and neither search may see it.
    last_ps = edge_ps(SAMPLE_CLOCK) - 50
    for thresholds in WAKE_PAIRS:
        times = [(rng.randint(1, edge_ps(2 + WAKE)), rng.randint(1, edge_ps(2 + WAKE))) for _ in range(LATE_TIMES)]
        for delays_ps in times + [(last_ps, edge_ps(2 + WAKE)), (edge_ps(2 + WAKE), last_ps)]:
            for comparator, threshold in zip(comparators, thresholds):
                comparator.retarget(threshold, held_code=RESET_CODE)

            def wake(delays_ps=delays_ps, thresholds=thresholds):
                for cmp, delay_ps, threshold in zip((dut.cmp_a, dut.cmp_b), delays_ps, thresholds):
                    truth = RESET_CODE >= threshold
                    cmp.value = Logic(int(not truth))
                    cocotb.start_soon(answer_at(cmp, delay_ps, truth))

            clock, samples = await search(dut, at_release=wake, read=read)
            label = f"thresholds {thresholds}, cmp wrong until {delays_ps} ps after the release"

            checks.expect(clock == SEARCH_CLOCKS, f"{label}: cal_done after {clock} clocks, expected {SEARCH_CLOCKS}")
            for branch in "ab":
                codes = [getattr(sample, "code_" + branch) for sample in samples]
                first = next((index + 1 for index, code in enumerate(codes) if code != RESET_CODE), None)
                checks.expect(first == FIRST_DECISION_CLOCK,
                              f"{label}: code_{branch} first changed after {first} clocks, expected {FIRST_DECISION_CLOCK}")
            check_codes(checks, label, thresholds, samples)

    checks.finish()


# TRANSMIT ENABLE
@cocotb.test()
async def pair_bias_enable(dut):
    checks, comparators = await setup(dut)
    rng = random.Random(SEED)

    for thresholds in ((5, 26), (26, 5), (12, 12)):
        retarget(comparators, thresholds)
        label = f"thresholds {thresholds}"

        # The bias stays on through reset and the search, whatever tx_en does.
        noise = cocotb.start_soon(wander(dut, rng, 10**6))
        watch = cocotb.start_soon(watch_bias(dut, checks, label, (dut.branch_a.cal_done, dut.branch_b.cal_done)))
        clock, samples = await search(dut, read=read)
        watch.cancel()
        noise.cancel()
        checks.expect(clock == SEARCH_CLOCKS, f"{label}: search with tx_en moving ended after {clock} clocks")
        checks.expect(all(sample.bias_on == "1" for sample in samples[:-1]), f"{label}: bias_on low at a clock of the search")
        check_codes(checks, label, thresholds, samples)
        found = samples[-1][:2]

        # Afterwards bias_on follows tx_en within the same time step, and the codes hold.
        for _ in range(200):
            level = rng.randint(0, 1)
            await Timer(rng.randint(1, 3 * CLOCK_NS * 1000), unit="ps")
            dut.tx_en.value = level
            await ReadOnly()
            bias, codes, done = str(dut.bias_on.value), (code_of(dut, "code_a"), code_of(dut, "code_b")), done_of(dut)
            checks.expect(bias == str(level), f"{label}: tx_en {level}, bias_on {bias} at {get_sim_time('ns')} ns")
            checks.expect(codes == found and done == 1, f"{label}: codes {codes}, cal_done {done} after a toggle")
            await Timer(1, unit="ps")

        await reset_restores_bias(dut, checks, label)

    checks.finish()
