import cocotb
from cocotb.triggers import RisingEdge, Timer
from cocotb.types import Logic

from loop import RESET_CLOCKS, Checks, Comparator, assert_reset, power_up_unknown, search_with_loop, start_clock

THRESHOLD = 13
OUTPUTS = ("code", "cal_done", "bias_on")


def connect(dut):
    comparator = Comparator(dut, THRESHOLD)
    comparator.retarget(THRESHOLD)


# POWER-UP WITH EVERY INPUT UNKNOWN
@cocotb.test()
async def reset_from_unknown_inputs(dut):
    await power_up_unknown(dut, (dut.clk, dut.rst_n, dut.cmp, dut.tx_en), OUTPUTS, connect)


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
    await assert_reset(dut, checks, OUTPUTS)
    await search_with_loop(dut, checks, OUTPUTS, connect)

    checks.finish()
