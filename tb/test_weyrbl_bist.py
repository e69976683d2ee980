# weyrbl BIST tests

import logging
import random
from dataclasses import dataclass, field

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge, ReadOnly, RisingEdge, Timer

PERIOD_NS = 20
OPERATIONS = 320
RUN_CYCLES = OPERATIONS + 1

ELEMENTS = (
    ("up", "w0"),
    ("up", "r0 w1"),
    ("up", "r1 w0"),
    ("down", "r0 w1"),
    ("down", "r1 w0"),
    ("up", "r0"),
)

# Stub faults, with the first failure March C- must report for each
# The comment on each row names the operation that first reads the fault.
FAULTS = {
    # r1 at word 5, element 2
    "stuck_at_0": ({"fault": "stuck0", "victim": 5, "bit": 3}, 5, 0x0008),
    # r0 at word 10, element 1
    "stuck_at_1": ({"fault": "stuck1", "victim": 10, "bit": 12}, 10, 0x1000),
    # r1 at word 3, element 2, after the w1 of element 1 failed to rise
    "transition_rise": ({"fault": "rise", "victim": 3, "bit": 0}, 3, 0x0001),
    # r0 at word 14, element 3, after the w0 of element 2 failed to fall
    "transition_fall": ({"fault": "fall", "victim": 14, "bit": 15}, 14, 0x8000),
    # word 6 rising clears word 7 in element 3 (down), seen by r1 at word 7 in element 4
    "coupling_idempotent_below": (
        {"fault": "coupling_idempotent", "victim": 7, "bit": 9, "aggressor": 6, "aggressor_edge": "rise", "forced": 0},
        7, 0x0200),
    # word 9 rising sets word 8 in element 3 (down), seen by r0 at word 8 in the same element
    "coupling_idempotent_above": (
        {"fault": "coupling_idempotent", "victim": 8, "bit": 6, "aggressor": 9, "aggressor_edge": "rise", "forced": 1},
        8, 0x0040),
    # word 2 falling in element 2 inverts word 3, seen by r1 at word 3 in the same element
    "coupling_inversion_below": (
        {"fault": "coupling_inversion", "victim": 3, "bit": 4, "aggressor": 2, "aggressor_edge": "fall"},
        3, 0x0010),
    # word 12 rising in element 1 inverts word 11, seen by r1 at word 11 in element 2
    "coupling_inversion_above": (
        {"fault": "coupling_inversion", "victim": 11, "bit": 13, "aggressor": 12, "aggressor_edge": "rise"},
        11, 0x2000),
    # A2 ignored, so the w1 at words 0..3 is read back by r0 at word 4 in element 1
    "alias_a2": ({"fault": "alias", "ignored": 2}, 4, 0xFFFF),
    # bits 6 and 7 of word 12 read as their AND, seen only with the checkerboard (5555)
    "bridge_bits_6_7": ({"fault": "bridge", "victim": 12, "bit": 6}, 12, 0x0040),
}

log = logging.getLogger("cocotb.bist")


def march_c_minus():
    """Every operation of a run in order, as (write, address, word, where)."""
    operations = []
    for background in ("solid", "checkerboard"):
        for number, (order, steps) in enumerate(ELEMENTS):
            addresses = range(15, -1, -1) if order == "down" else range(16)
            for address in addresses:
                if background == "solid":
                    base = 0x0000
                else:
                    base = 0xAAAA if address & 1 else 0x5555
                for step in steps.split():
                    word = base ^ (0xFFFF if step[1] == "1" else 0x0000)
                    where = f"{background} background, element {number} {step}, word {address}"
                    operations.append((step[0] == "w", address, word, where))
    return operations


MARCH = march_c_minus()


@dataclass
class Run:
    cycles: int = 0
    operations: list = field(default_factory=list)
    first_failure: int | None = None


def plusarg_fault():
    """The fault the stub was given, as the plusargs' dictionary."""
    names = ("fault", "victim", "bit", "aggressor", "aggressor_edge", "forced", "ignored")
    given = {}
    for name in names:
        if name in cocotb.plusargs:
            value = cocotb.plusargs[name]
            given[name] = int(value) if value.isdigit() else value
    return given


async def reset(dut):
    """Start the clock and hold reset for three cycles, with the system port quiet."""
    dut.rst_n.value = 0
    dut.start.value = 0
    dut.sys_a.value = 0
    dut.sys_d.value = 0
    dut.sys_re.value = 0
    dut.sys_we.value = 0
    dut.clk.value = 0
    await Timer(1, unit="ns")
    Clock(dut.clk, PERIOD_NS, unit="ns").start(start_high=False)
    await ClockCycles(dut.clk, 3)
    await FallingEdge(dut.clk)
    dut.rst_n.value = 1
    await FallingEdge(dut.clk)


async def run_march(dut, level=False):
    """Start a run and follow it to done, recording what the controller issues."""
    run = Run()
    captured = None

    # Raise start for the next rising edge
    await FallingEdge(dut.clk)
    dut.start.value = 1
    await RisingEdge(dut.clk)
    await ReadOnly()
    assert dut.busy.value == 1 and dut.done.value == 0, "start did not raise busy and clear done"

    # Record each operation where it is stable, in the middle of the cycle
    while True:
        await FallingEdge(dut.clk)
        if not level:
            dut.start.value = 0
        issued = None
        if dut.mem_we.value or dut.mem_re.value:
            write = bool(dut.mem_we.value)
            word = int(dut.mem_d.value) if write else None
            run.operations.append((write, int(dut.mem_a.value), word))
            issued = len(run.operations) - 1

        # Note the read that this edge compares
        await RisingEdge(dut.clk)
        compared = captured
        captured = issued
        run.cycles += 1
        await ReadOnly()
        if run.first_failure is None and dut.fail_bits.value.is_resolvable and int(dut.fail_bits.value):
            run.first_failure = compared
        if dut.done.value:
            break
        assert run.cycles <= 2 * RUN_CYCLES, f"no done after {run.cycles} cycles"

    log.info("run took %d cycles, done %s, pass %s, fail_addr %d, fail_bits %04X",
             run.cycles, dut.done.value, dut.passed.value, int(dut.fail_addr.value), int(dut.fail_bits.value))
    return run


def check_sequence(run):
    """Compare the issued operations with March C-, and name the first difference."""
    for index, (expected, issued) in enumerate(zip(MARCH, run.operations)):
        write, address, word, where = expected
        if issued != (write, address, word if write else None):
            kind = "write" if issued[0] else "read"
            raise AssertionError(f"operation {index} is a {kind} of word {issued[1]}, "
                                 f"where March C- has the {where}")
    assert len(run.operations) == OPERATIONS, f"{len(run.operations)} operations, not {OPERATIONS}"


def check_quiet(dut):
    """The stub saw no cycle with RE and WE both high or either unknown."""
    violations = int(dut.array.violations.value)
    assert violations == 0, f"the array saw {violations} cycles with RE and WE both high or unknown"


async def fault_case(dut, name):
    """Run March C- against one fault of the stub and check the failure reported."""
    fault, address, bits = FAULTS[name]
    given = plusarg_fault()
    assert given == fault, f"the stub was given {given}, the case needs {fault}"
    log.info("stub fault: %s", ", ".join(f"{key} {value}" for key, value in fault.items()))

    await reset(dut)
    run = await run_march(dut)
    check_sequence(run)
    check_quiet(dut)

    # Check the report against the fault
    assert run.cycles == RUN_CYCLES, f"run took {run.cycles} cycles, not {RUN_CYCLES}"
    assert dut.done.value == 1, "done is low after the run"
    assert dut.passed.value == 0, "pass is high, the fault went undetected"
    assert int(dut.fail_addr.value) == address, f"fail_addr is {int(dut.fail_addr.value)}, not {address}"
    assert int(dut.fail_bits.value) == bits, f"fail_bits is {int(dut.fail_bits.value):04X}, not {bits:04X}"
    assert run.first_failure is not None, "fail_bits never rose during the run"
    log.info("first failure latched from operation %d (counted from 0), %s", run.first_failure, MARCH[run.first_failure][3])


@cocotb.test()
async def test_clean(dut):
    """A fault-free array passes, in 321 cycles, with the March C- order."""
    assert plusarg_fault() in ({}, {"fault": "none"}), "the clean case was given a fault"
    await reset(dut)
    run = await run_march(dut)
    log.info("one BIST run over both backgrounds takes %d cycles", run.cycles)
    check_sequence(run)
    check_quiet(dut)
    assert run.cycles == RUN_CYCLES, f"run took {run.cycles} cycles, not {RUN_CYCLES}"
    assert dut.done.value == 1, "done is low after the run"
    assert dut.passed.value == 1, f"pass is low, fail_addr {dut.fail_addr.value}, fail_bits {dut.fail_bits.value}"
    assert int(dut.fail_addr.value) == 0 and int(dut.fail_bits.value) == 0, "a failure is reported on a clean array"


@cocotb.test()
async def test_system_port(dut):
    """The system port reaches the array while idle, and is held off during a run."""
    rng = random.Random(16)
    await reset(dut)

    # Drive random system cycles and compare the multiplexer's outputs
    for _ in range(64):
        await FallingEdge(dut.clk)
        kind = rng.choice(("read", "write", "none"))
        dut.sys_a.value = rng.randrange(16)
        dut.sys_d.value = rng.randrange(1 << 16)
        dut.sys_re.value = int(kind == "read")
        dut.sys_we.value = int(kind == "write")
        await Timer(1, unit="ns")
        assert dut.busy.value == 0
        assert dut.mem_a.value == dut.sys_a.value, "mem_a does not follow sys_a while idle"
        assert dut.mem_d.value == dut.sys_d.value, "mem_d does not follow sys_d while idle"
        assert dut.mem_re.value == dut.sys_re.value, "mem_re does not follow sys_re while idle"
        assert dut.mem_we.value == dut.sys_we.value, "mem_we does not follow sys_we while idle"

    # Write a word through the system port and read it back
    await FallingEdge(dut.clk)
    dut.sys_a.value = 6
    dut.sys_d.value = 0x1234
    dut.sys_re.value = 0
    dut.sys_we.value = 1
    await FallingEdge(dut.clk)
    dut.sys_d.value = 0
    dut.sys_re.value = 1
    dut.sys_we.value = 0
    await RisingEdge(dut.clk)
    await ReadOnly()
    assert int(dut.mem_q.value) == 0x1234, f"word 6 read back as {int(dut.mem_q.value):04X} through the system port"
    log.info("system port wrote and read back word 6")

    # Hold a system read on word 9 through a run, which must not reach the array
    await FallingEdge(dut.clk)
    dut.sys_a.value = 9
    run = await run_march(dut)
    check_sequence(run)
    check_quiet(dut)
    assert dut.passed.value == 1, "the run failed with the system port held busy"

    # Check that the system port is back once done
    await FallingEdge(dut.clk)
    assert dut.busy.value == 0
    assert int(dut.mem_a.value) == 9 and dut.mem_re.value == 1, "the system port did not come back after done"
    log.info("system port passed while idle and held off for %d cycles of the run", run.cycles)


@cocotb.test()
async def test_restart(dut):
    """start held high runs once, and a second start after done runs again."""
    await reset(dut)

    # Run with start held high, which must not start a second run
    first = await run_march(dut, level=True)
    assert first.cycles == RUN_CYCLES and dut.passed.value == 1, "the first run failed"
    await ClockCycles(dut.clk, 40)
    await ReadOnly()
    assert dut.busy.value == 0 and dut.done.value == 1, "start held high started another run"

    # Drop start, then start again
    await FallingEdge(dut.clk)
    dut.start.value = 0
    await FallingEdge(dut.clk)
    dut.start.value = 1
    await RisingEdge(dut.clk)
    await ReadOnly()
    assert dut.busy.value == 1 and dut.done.value == 0, "the second start did not clear done and raise busy"
    await FallingEdge(dut.clk)
    dut.start.value = 0
    while not dut.done.value:
        await RisingEdge(dut.clk)
        await ReadOnly()
    assert dut.passed.value == 1, "the second run failed"
    log.info("second run after done passed")

    # Run once more with a pulse, counting cycles again
    third = await run_march(dut)
    check_sequence(third)
    check_quiet(dut)
    assert third.cycles == RUN_CYCLES and dut.passed.value == 1, "the third run failed"


@cocotb.test()
async def test_stuck_at_0(dut):
    await fault_case(dut, "stuck_at_0")


@cocotb.test()
async def test_stuck_at_1(dut):
    await fault_case(dut, "stuck_at_1")


@cocotb.test()
async def test_transition_rise(dut):
    await fault_case(dut, "transition_rise")


@cocotb.test()
async def test_transition_fall(dut):
    await fault_case(dut, "transition_fall")


@cocotb.test()
async def test_coupling_idempotent_below(dut):
    await fault_case(dut, "coupling_idempotent_below")


@cocotb.test()
async def test_coupling_idempotent_above(dut):
    await fault_case(dut, "coupling_idempotent_above")


@cocotb.test()
async def test_coupling_inversion_below(dut):
    await fault_case(dut, "coupling_inversion_below")


@cocotb.test()
async def test_coupling_inversion_above(dut):
    await fault_case(dut, "coupling_inversion_above")


@cocotb.test()
async def test_alias_a2(dut):
    await fault_case(dut, "alias_a2")


@cocotb.test()
async def test_bridge_bits_6_7(dut):
    await fault_case(dut, "bridge_bits_6_7")
