import cocotb
from cocotb.triggers import Timer
from cocotb.types import Logic

from loop import Checks, Comparator, assert_reset, search_with_loop, start_clock

THRESHOLDS = (13, 22)
OUTPUTS = ("code_a", "code_b", "cal_done", "bias_on")


def connect(dut):
    for threshold, code, cmp in zip(THRESHOLDS, (dut.code_a, dut.code_b), (dut.cmp_a, dut.cmp_b)):
        comparator = Comparator(dut, threshold, code=code, cmp=cmp)
        comparator.retarget(threshold)


# POWER-UP WITH EVERY INPUT UNKNOWN
@cocotb.test()
async def pair_reset_from_unknown_inputs(dut):
    checks = Checks(dut._log)
    for signal in (dut.clk, dut.rst_n, dut.cmp_a, dut.cmp_b, dut.tx_en):
        signal.value = Logic("X")
    await Timer(50, unit="ns")

    # The reset must act before any clock edge.
    await assert_reset(dut, checks, OUTPUTS)
    await Timer(50, unit="ns")
    start_clock(dut)
    await search_with_loop(dut, checks, OUTPUTS, connect)

    checks.finish()
