import random

import cocotb
from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer
from cocotb.types import Logic

from loop import (BITS, CLOCK_NS, FIRST_DECISION_CLOCK, RESET_CODE, SAMPLE_CLOCK, SEARCH_BUDGET_NS,
                  SEARCH_CLOCKS, SETTLE, WAKE, Checks, Comparator, answer_at, code_of, distinct, done_of, edge_ps,
                  expected_code, reference_search, reset, reset_restores_bias, search, start_clock, unsigned,
                  wander, watch_bias)

SEED = 20250
HOLD_CLOCKS = 2000
RESET_TRIALS = 24
EDGE_OFFSETS_PS = (-50, -20, -5, 0, 5, 20, 50)
EDGE_THRESHOLDS = 3  # per bit
WAKE_THRESHOLDS = (0, 1, 10, 15, 16, 17, 22, 31, 32)
LATE_THRESHOLDS = 8
LATE_TIMES = 4  # per threshold, inside the wait


async def setup(dut):
    dut.rst_n.value = 0
    dut.cmp.value = 0
    dut.tx_en.value = 1
    start_clock(dut)
    await RisingEdge(dut.clk)
    return Checks(dut._log), Comparator(dut, 0)


# FOUND CODE
@cocotb.test()
async def search_codes(dut):
    checks, comparator = await setup(dut)

    # A 150 ns answer still meets the sampling edge at 160 ns, but not the edge before it.
    for delay_ns in (100, 150):
        for threshold in range(2**BITS + 1):
            comparator.retarget(threshold, delay_ns)
            clock, codes = await search(dut)
            trials, found = reference_search(threshold)
            expected = expected_code(threshold)
            label = f"threshold {threshold}, delay {delay_ns} ns"

            checks.expect(clock is not None, f"{label}: no cal_done within {len(codes)} clocks")
            checks.expect(codes[-1] == expected, f"{label}: found {codes[-1]}, expected {expected}")
            checks.expect(distinct(codes) == distinct(trials + [found]),
                          f"{label}: codes {distinct(codes)}, expected {distinct(trials + [found])}")

    checks.finish()


# SEARCH TIME
@cocotb.test()
async def search_time(dut):
    checks, comparator = await setup(dut)

    for threshold in (0, 1, 16, 17, 31, 32):
        comparator.retarget(threshold)
        released = []
        clock, codes = await search(dut, at_release=lambda: released.append(get_sim_time("ns")))
        elapsed = get_sim_time("ns") - released[0]
        label = f"threshold {threshold}"

        checks.expect(clock == SEARCH_CLOCKS, f"{label}: cal_done after {clock} clocks, expected {SEARCH_CLOCKS}")
        checks.expect(clock is not None and elapsed <= SEARCH_BUDGET_NS,
                      f"{label}: search took {elapsed} ns, budget {SEARCH_BUDGET_NS} ns")
        checks.expect(codes[-1] == expected_code(threshold), f"{label}: found {codes[-1]} at cal_done")

    checks.finish()


# HOLD AFTER CAL_DONE
async def toggle(dut, rng):
    """cmp at random levels and times, near clock edges too."""
    levels = (Logic("0"), Logic("1"), Logic("X"), Logic("Z"))
    while True:
        await Timer(rng.randint(1, 2 * CLOCK_NS * 1000), unit="ps")
        dut.cmp.value = rng.choice(levels)


@cocotb.test()
async def hold_after_done(dut):
    checks, comparator = await setup(dut)
    rng = random.Random(SEED)

    for threshold in (7, 22):
        comparator.retarget(threshold)
        clock, codes = await search(dut)
        found = codes[-1]
        checks.expect(clock is not None and found == expected_code(threshold),
                      f"threshold {threshold}: search ended with code {found} after {clock} clocks")

        await Timer(1, unit="ps")
        noise = cocotb.start_soon(toggle(dut, rng))
        for _ in range(HOLD_CLOCKS):
            for edge in (RisingEdge, FallingEdge):
                await edge(dut.clk)
                await ReadOnly()
                code, done = code_of(dut), done_of(dut)
                checks.expect(code == found and done == 1,
                              f"threshold {threshold}: code {code}, cal_done {done} at {get_sim_time('ns')} ns")
        noise.cancel()

    checks.finish()


# RESET IN MID-SEARCH
@cocotb.test()
async def reset_mid_search(dut):
    checks, comparator = await setup(dut)
    rng = random.Random(SEED + 1)

    for _ in range(RESET_TRIALS):
        first, second = rng.randint(0, 2**BITS), rng.randint(0, 2**BITS)
        comparator.retarget(first)
        await reset(dut)

        # Assert rst_n anywhere in the search or shortly after it, off the clock grid.
        for _ in range(rng.randint(0, SEARCH_CLOCKS + 8)):
            await RisingEdge(dut.clk)
        await Timer(rng.randint(1, CLOCK_NS * 1000 - 1), unit="ps")
        dut.rst_n.value = 0
        await Timer(100, unit="ps")
        await ReadOnly()
        asserted = get_sim_time("ns")
        code, done = code_of(dut), done_of(dut)
        checks.expect(code == RESET_CODE and done == 0, f"rst_n asserted at {asserted} ns: code {code}, cal_done {done}")

        for _ in range(rng.randint(1, 6)):
            await RisingEdge(dut.clk)
            await ReadOnly()
            code, done = code_of(dut), done_of(dut)
            checks.expect(code == RESET_CODE and done == 0,
                          f"rst_n low at {get_sim_time('ns')} ns: code {code}, cal_done {done}")

        comparator.retarget(second)
        clock, codes = await search(dut, reset_clocks=0)
        checks.expect(clock == SEARCH_CLOCKS and codes[-1] == expected_code(second),
                      f"search after a reset at {asserted} ns, threshold {second}: code {codes[-1]} after {clock} clocks")

    checks.finish()


# CMP NEAR THE SAMPLING EDGE
@cocotb.test()
async def cmp_near_edge(dut):
    checks, comparator = await setup(dut)
    rng = random.Random(SEED + 2)

    # One trial's answer changes within tens of ps of its sampling edge, and is taken either way.
    for index, bit in enumerate(reversed(range(BITS))):
        cases = []
        for threshold in range(1, 2**BITS):
            trials, found = reference_search(threshold)
            truth = trials[index] >= threshold
            stale = (not truth) if index == 0 else trials[index - 1] >= threshold
            if stale != truth:
                cases.append((threshold, trials[index], truth, found, reference_search(threshold, bit, stale)[1]))

        for threshold, held, truth, found, missed in rng.sample(cases, min(EDGE_THRESHOLDS, len(cases))):
            edge = SAMPLE_CLOCK + index * (SETTLE + 2)
            for offset in EDGE_OFFSETS_PS:
                comparator.retarget(threshold, held_code=held, held_answer=(not truth) if index == 0 else None)
                delay_ps = CLOCK_NS * 1000 // 2 + (edge - 1) * CLOCK_NS * 1000 + offset
                clock, codes = await search(
                    dut, at_release=lambda delay_ps=delay_ps, truth=truth: cocotb.start_soon(answer_at(dut.cmp, delay_ps, truth)))
                label = f"bit {bit}, threshold {threshold}, cmp {offset:+d} ps from its sampling edge"

                checks.expect(None not in codes, f"{label}: unknown code in {codes}")
                checks.expect(clock is not None, f"{label}: no cal_done")
                checks.expect(codes[-1] in (found, missed), f"{label}: found {codes[-1]}, legal {found} or {missed}")

                # Off the edge itself, the sample must come from exactly the SETTLE-th clock of the trial.
                if offset:
                    expected = found if offset < 0 else missed
                    checks.expect(codes[-1] == expected, f"{label}: found {codes[-1]}, expected {expected}")

    checks.finish()


# WAIT AFTER THE RELEASE
def wait_record(dut):
    return (code_of(dut), unsigned(dut.settle_count), str(dut.bias_on.value)), done_of(dut)


@cocotb.test()
async def wake_wait(dut):
    checks, comparator = await setup(dut)

    # After the first, each search starts from standby, with cal_done high and tx_en low, so the bias
    # is off until rst_n falls.
    dut.tx_en.value = 0
    for threshold in WAKE_THRESHOLDS:
        comparator.retarget(threshold)
        clock, samples = await search(dut, read=wait_record)
        codes = [code for code, _, _ in samples]
        label = f"threshold {threshold}"

        first = next((index + 1 for index, code in enumerate(codes) if code != RESET_CODE), None)
        checks.expect(first == FIRST_DECISION_CLOCK,
                      f"{label}: first code change after {first} clocks, expected {FIRST_DECISION_CLOCK}")
        counts = [count for _, count, _ in samples[:2 + WAKE]]
        checks.expect(counts == [0] * (2 + WAKE), f"{label}: settle count {counts} during the wait")
        checks.expect(all(bias == "1" for _, _, bias in samples[:-1]), f"{label}: bias_on low before cal_done")
        checks.expect(clock == SEARCH_CLOCKS and codes[-1] == expected_code(threshold),
                      f"{label}: code {codes[-1]} after {clock} clocks")

    checks.finish()


@cocotb.test()
async def late_comparator(dut):
    checks, comparator = await setup(dut)
    rng = random.Random(SEED + 4)

    # cmp gives the wrong answer for 10000 from the release until a given time, as a comparator
    # still waking from standby would. Up to the first sampling edge the search must not see it,
    # and just after that edge bit 4 must be decided on it.
    sample_ps = edge_ps(SAMPLE_CLOCK)
    for threshold in rng.sample(range(2**BITS + 1), LATE_THRESHOLDS):
        truth = RESET_CODE >= threshold
        missed = reference_search(threshold, BITS - 1, not truth)[1]
        inside = [rng.randint(1, edge_ps(2 + WAKE)) for _ in range(LATE_TIMES)] + [edge_ps(2 + WAKE), sample_ps - 50]
        for delay_ps, expected in [(delay, expected_code(threshold)) for delay in inside] + [(sample_ps + 50, missed)]:
            comparator.retarget(threshold, held_code=RESET_CODE)

            def wake(delay_ps=delay_ps, truth=truth):
                dut.cmp.value = Logic(int(not truth))
                cocotb.start_soon(answer_at(dut.cmp, delay_ps, truth))

            clock, codes = await search(dut, at_release=wake)
            checks.expect(clock == SEARCH_CLOCKS and codes[-1] == expected,
                          f"threshold {threshold}, cmp wrong until {delay_ps} ps after the release: "
                          f"code {codes[-1]} after {clock} clocks, expected {expected}")

    checks.finish()


# TRANSMIT ENABLE
@cocotb.test()
async def bias_enable(dut):
    checks, comparator = await setup(dut)
    rng = random.Random(SEED + 3)

    for threshold in (5, 26):
        comparator.retarget(threshold)

        # The bias stays on through reset and the search, whatever tx_en does.
        dut.tx_en.value = 0
        noise = cocotb.start_soon(wander(dut, rng, 10**6))
        watch = cocotb.start_soon(watch_bias(dut, checks, f"threshold {threshold}", (dut.cal_done,)))
        clock, codes = await search(dut)
        watch.cancel()
        noise.cancel()
        found = codes[-1]
        checks.expect(clock is not None and found == expected_code(threshold),
                      f"threshold {threshold}: search with tx_en moving ended with code {found} after {clock} clocks")

        # Afterwards bias_on follows tx_en within the same time step, and the code holds.
        for _ in range(200):
            level = rng.randint(0, 1)
            await Timer(rng.randint(1, 3 * CLOCK_NS * 1000), unit="ps")
            dut.tx_en.value = level
            await ReadOnly()
            bias, code, done = str(dut.bias_on.value), code_of(dut), done_of(dut)
            checks.expect(bias == str(level), f"threshold {threshold}: tx_en {level}, bias_on {bias} at {get_sim_time('ns')} ns")
            checks.expect(code == found and done == 1, f"threshold {threshold}: code {code}, cal_done {done} after a toggle")
            await Timer(1, unit="ps")

        await reset_restores_bias(dut, checks, f"threshold {threshold}")

    checks.finish()

