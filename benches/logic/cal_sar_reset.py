import cocotb
from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer
from cocotb.types import Logic

from loop import RESET_CLOCKS, SEARCH_CLOCKS, Checks, Comparator, start_clock

THRESHOLD = 13
HOLD_CLOCKS = 40


def sample(dut, checks):
    """Every output bit must be 0 or 1."""
    now = get_sim_time("ns")
    for name in ("code", "cal_done", "bias_on"):
        value = str(getattr(dut, name).value)
        for position, bit in enumerate(value):
            checks.expect(bit in "01", f"{name} is {value} at {now} ns (bit {len(value) - 1 - position})")


async def sample_clocks(dut, checks, clocks):
    for _ in range(clocks):
        await RisingEdge(dut.clk)
        await ReadOnly()
        sample(dut, checks)


async def assert_reset(dut, checks):
    dut.rst_n.value = 0
    await Timer(1, unit="ns")
    await ReadOnly()
    sample(dut, checks)


async def search_with_loop(dut, checks):
    """Reset held with cmp unknown, then with cmp driven, then the search and the hold."""
    await sample_clocks(dut, checks, RESET_CLOCKS)

    comparator = Comparator(dut, THRESHOLD)
    comparator.retarget(THRESHOLD)
    await sample_clocks(dut, checks, RESET_CLOCKS)

    await FallingEdge(dut.clk)
    dut.rst_n.value = 1
    dut.tx_en.value = 1
    await sample_clocks(dut, checks, SEARCH_CLOCKS + HOLD_CLOCKS)


# POWER-UP WITH EVERY INPUT UNKNOWN
@cocotb.test()
async def reset_from_unknown_inputs(dut):
    checks = Checks(dut._log)
    for signal in (dut.clk, dut.rst_n, dut.cmp, dut.tx_en):
        signal.value = Logic("X")
    await Timer(50, unit="ns")

    # The reset must act before any clock edge.
    await assert_reset(dut, checks)
    await Timer(50, unit="ns")
    start_clock(dut)
    await search_with_loop(dut, checks)

    checks.finish()


# POWER-UP WITH THE CLOCK RUNNING
@cocotb.test()
async def reset_with_running_clock(dut):
    checks = Checks(dut._log)
    dut.rst_n.value = Logic("X")
    dut.cmp.value = Logic("X")
    dut.tx_en.value = Logic("X")
    start_clock(dut)
    for _ in range(RESET_CLOCKS):
        await RisingEdge(dut.clk)

    # Asserted between clock edges
    await Timer(7, unit="ns")
    await assert_reset(dut, checks)
    await search_with_loop(dut, checks)

    checks.finish()
