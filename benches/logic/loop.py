import cocotb
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer
from cocotb.types import Logic

CLOCK_NS = 20  # 50 MHz
SETTLE = 8
WAKE = 32
BITS = 5
RESET_CODE = 0b10000
RESET_CLOCKS = 10

# Two clocks of the reset synchroniser and WAKE of the wait, then for every bit SETTLE clocks
# and two more through the comparator synchroniser.
SEARCH_CLOCKS = 2 + WAKE + BITS * (SETTLE + 2)
SAMPLE_CLOCK = 2 + WAKE + SETTLE  # first sampling edge, in clocks after rst_n rises
FIRST_DECISION_CLOCK = SAMPLE_CLOCK + 2

SEARCH_BUDGET_NS = 1850  # 1.68 us, with 10% over it


class CheckFailures(AssertionError):
    pass


class Checks:
    """Counts failed checks, so that a test goes on after its first failure."""

    def __init__(self, log):
        self.log = log
        self.run = 0
        self.failed = 0

    def expect(self, condition, message):
        self.run += 1
        if not condition:
            self.failed += 1
            if self.failed <= 20:
                self.log.error(message)
        return condition

    def finish(self):
        if self.run == 0:
            raise RuntimeError("no check ran")
        if self.failed:
            raise CheckFailures(f"{self.failed} of {self.run} checks failed")
        self.log.info("%d checks passed", self.run)


def known(value):
    return all(bit in "01" for bit in str(value))


def unsigned(signal):
    value = signal.value
    if not known(value):
        return None
    return int(value) if isinstance(value, Logic) else value.to_unsigned()


def code_of(dut, name="code"):
    return unsigned(getattr(dut, name))


def done_of(dut):
    return unsigned(dut.cal_done)


def outputs(dut):
    return code_of(dut), done_of(dut)


def reference_search(threshold, stale_bit=None, stale_answer=None):
    """Trial codes and found code of an ideal search; one bit may be decided on a stale answer."""
    code = 0
    trials = []
    for bit in reversed(range(BITS)):
        trial = code | 1 << bit
        trials.append(trial)
        high = stale_answer if bit == stale_bit else trial >= threshold
        code = trial & ~(1 << bit) if high else trial
    return trials, code


def expected_code(threshold):
    return min(max(threshold - 1, 0), 2**BITS - 1)


def start_clock(dut):
    return Clock(dut.clk, CLOCK_NS, unit="ns").start(start_high=False)


class Comparator:
    """cmp of the analog loop: high once the code reaches the threshold, after a settling delay."""

    def __init__(self, dut, threshold, delay_ns=100, code=None, cmp=None):
        self.code = dut.code if code is None else code
        self.cmp = dut.cmp if cmp is None else cmp
        self.threshold = threshold
        self.delay_ps = round(delay_ns * 1000)
        self.held_code = None  # a trial whose answer the bench drives itself
        self.held_answer = None  # shown for the held code until then, or the last answer if None
        self.settling = []
        self.task = cocotb.start_soon(self._follow())

    def answer(self, code):
        if code is None:
            return Logic("X")
        return Logic(int(code >= self.threshold))

    def retarget(self, threshold, delay_ns=100, held_code=None, held_answer=None):
        # Answers still settling belong to the old target, and with a shorter new delay they would
        # land after the new ones.
        for task in self.settling:
            task.cancel()
        self.threshold = threshold
        self.delay_ps = round(delay_ns * 1000)
        self.held_code = held_code
        self.held_answer = held_answer
        self._react(unsigned(self.code))

    def stop(self):
        self.task.cancel()

    def _react(self, code):
        self.settling = [task for task in self.settling if not task.done()]
        if code is None or code != self.held_code:
            self.settling.append(cocotb.start_soon(self._settle(lambda: self.answer(code))))
        elif self.held_answer is not None:
            self.settling.append(cocotb.start_soon(self._settle(lambda: Logic(int(self.held_answer)))))

    async def _follow(self):
        while True:
            await self.code.value_change
            self._react(unsigned(self.code))

    async def _settle(self, answer):
        await Timer(self.delay_ps, unit="ps")
        self.cmp.value = answer()


def edge_ps(clock):
    """Time of a rising edge, in clocks after a release on a falling edge."""
    return (clock - 1) * CLOCK_NS * 1000 + CLOCK_NS * 1000 // 2


async def answer_at(cmp, delay_ps, answer):
    await Timer(delay_ps, unit="ps")
    cmp.value = Logic(int(answer))


async def reset(dut, clocks=RESET_CLOCKS):
    """Assert rst_n for some clocks and release it on a falling edge, away from the synchroniser's edge."""
    await FallingEdge(dut.clk)
    dut.rst_n.value = 0
    for _ in range(clocks):
        await RisingEdge(dut.clk)
    await FallingEdge(dut.clk)
    dut.rst_n.value = 1


async def next_sample(dut, read=outputs):
    """The outputs just after the next rising edge."""
    await RisingEdge(dut.clk)
    await ReadOnly()
    return read(dut)


async def search(dut, limit=2 * SEARCH_CLOCKS, at_release=None, reset_clocks=RESET_CLOCKS, read=outputs):
    """Release reset and follow the search; returns the clock of cal_done (or None) and the code after each clock.

    read gives the code, or any record of the outputs, and cal_done after a clock."""
    await reset(dut, reset_clocks)
    if at_release:
        at_release()
    codes = []
    for clock in range(1, limit + 1):
        code, done = await next_sample(dut, read)
        codes.append(code)
        if done == 1:
            return clock, codes
    return None, codes


def distinct(codes):
    """A trace with repeats removed."""
    out = []
    for code in codes:
        if not out or out[-1] != code:
            out.append(code)
    return out


async def wander(dut, rng, events):
    """tx_en at random levels and times, near clock edges too."""
    for _ in range(events):
        await Timer(rng.randint(1, 3 * CLOCK_NS * 1000), unit="ps")
        dut.tx_en.value = rng.randint(0, 1)


async def watch_bias(dut, checks, label, flags):
    """bias_on high until every cal_done flag is set, checked at every change of it, glitches included."""
    while True:
        searching = not all(unsigned(flag) == 1 for flag in flags)
        checks.expect(str(dut.bias_on.value) == "1" or not searching,
                      f"{label}: bias_on {dut.bias_on.value} at {get_sim_time('ps')} ps before the search ended")
        await dut.bias_on.value_change



async def reset_restores_bias(dut, checks, label):
    """After cal_done, tx_en low turns the bias off, and a reset turns it back on for the next search."""
    dut.tx_en.value = 0
    await Timer(1, unit="ps")
    checks.expect(str(dut.bias_on.value) == "0", f"{label}: bias_on {dut.bias_on.value} with tx_en low after cal_done")
    dut.rst_n.value = 0
    await Timer(100, unit="ps")
    await ReadOnly()
    checks.expect(str(dut.bias_on.value) == "1", f"{label}: bias_on {dut.bias_on.value} in reset with tx_en low")
    await Timer(1, unit="ps")


# POWER-UP
POWER_UP_HOLD_CLOCKS = 40  # sampled after cal_done


def sample(dut, checks, names):
    """Every output bit must be 0 or 1."""
    now = get_sim_time("ns")
    for name in names:
        value = str(getattr(dut, name).value)
        for position, bit in enumerate(value):
            checks.expect(bit in "01", f"{name} is {value} at {now} ns (bit {len(value) - 1 - position})")


async def sample_clocks(dut, checks, clocks, names):
    for _ in range(clocks):
        await RisingEdge(dut.clk)
        await ReadOnly()
        sample(dut, checks, names)


async def assert_reset(dut, checks, names):
    dut.rst_n.value = 0
    await Timer(1, unit="ns")
    await ReadOnly()
    sample(dut, checks, names)


async def search_with_loop(dut, checks, names, connect):
    """Reset held with cmp unknown, then with cmp driven, then the search and the hold.

    connect starts the comparator models."""
    await sample_clocks(dut, checks, RESET_CLOCKS, names)

    connect(dut)
    await sample_clocks(dut, checks, RESET_CLOCKS, names)

    await FallingEdge(dut.clk)
    dut.rst_n.value = 1
    dut.tx_en.value = 1
    await sample_clocks(dut, checks, SEARCH_CLOCKS + POWER_UP_HOLD_CLOCKS, names)


async def power_up_unknown(dut, inputs, names, connect):
    """Every input unknown at power-up, the reset asserted before any clock edge, then the search."""
    checks = Checks(dut._log)
    for signal in inputs:
        signal.value = Logic("X")
    await Timer(50, unit="ns")

    await assert_reset(dut, checks, names)
    await Timer(50, unit="ns")
    start_clock(dut)
    await search_with_loop(dut, checks, names, connect)
    checks.finish()
