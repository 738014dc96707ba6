import cocotb

from loop import Comparator, power_up_unknown

THRESHOLDS = (13, 22)
OUTPUTS = ("code_a", "code_b", "cal_done", "bias_on")


def connect(dut):
    for threshold, code, cmp in zip(THRESHOLDS, (dut.code_a, dut.code_b), (dut.cmp_a, dut.cmp_b)):
        comparator = Comparator(dut, threshold, code=code, cmp=cmp)
        comparator.retarget(threshold)


# POWER-UP WITH EVERY INPUT UNKNOWN
@cocotb.test()
async def pair_reset_from_unknown_inputs(dut):
    await power_up_unknown(dut, (dut.clk, dut.rst_n, dut.cmp_a, dut.cmp_b, dut.tx_en), OUTPUTS, connect)
