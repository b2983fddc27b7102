"""Cases of slew_pick: the turn of the sums, whichever side lies nearer zero."""
import cocotb
from cocotb.triggers import Timer


async def pick(dut, sums):
    for code, value in enumerate(sums):
        getattr(dut, f"sum{code}").value = value
    await Timer(1, unit="step")
    return int(dut.slew.value)


@cocotb.test()
async def turn_keeps_the_side_nearer_zero(dut):
    assert await pick(dut, [79, -39, -57, -118]) == 1
    assert await pick(dut, [39, -79, -57, -118]) == 0
    assert await pick(dut, [200, 20, -30, -80]) == 1
    assert await pick(dut, [200, 30, -20, -80]) == 2
    assert await pick(dut, [200, 120, 50, -30]) == 3
    assert await pick(dut, [200, 120, 30, -50]) == 2
    assert await pick(dut, [-50, 30, 100, 200]) == 1


@cocotb.test()
async def code_beyond_the_turn_is_not_compared(dut):
    # code 2 lies nearest zero but the turn is between 0 and 1
    assert await pick(dut, [90, -40, -10, -118]) == 1
    assert await pick(dut, [90, -40, -10, 5]) == 1


@cocotb.test()
async def tie_keeps_the_slower_code(dut):
    assert await pick(dut, [40, -40, -50, -60]) == 0
    assert await pick(dut, [300, 60, -60, -70]) == 1


@cocotb.test()
async def without_a_turn_the_sum_nearest_zero(dut):
    assert await pick(dut, [300, 200, 100, 50]) == 3
    assert await pick(dut, [-50, -100, -200, -300]) == 0
    assert await pick(dut, [-100, -40, -60, -200]) == 1
    assert await pick(dut, [32767, 32767, 32766, 32767]) == 2


@cocotb.test()
async def full_scale_sums(dut):
    assert await pick(dut, [32767, -32768, 0, 0]) == 0
    assert await pick(dut, [-32768, 32767, 0, 0]) == 1
