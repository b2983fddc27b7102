"""Known-answer cases of the slew and lag windows of train_meas."""
import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge

LAGS = 1
EDGES = 3
TURN = 5
READ = 6
WORDS = 4
LAG = 8

# Own word 0x00ff, held, has one rising edge a word. At lag 8 the decision
# after edge k is bit 10 - k, so each edge is counted once a word.
OWN_WORD = 0x00FF


def after_edge(*edges):
    word = 0
    for edge in edges:
        word |= 1 << (10 - edge)
    return word


async def start(dut):
    cocotb.start_soon(Clock(dut.clk, 2, unit="step").start())
    dut.rst_n.value = 0
    dut.flush.value = 0
    dut.rx_word.value = 0
    dut.rx_valid.value = 0
    dut.own_word.value = OWN_WORD
    dut.lag_base.value = 0
    dut.slip_odd.value = 0
    dut.data_timeout.value = 20
    dut.request.value = 0
    dut.request_mode.value = 0
    dut.request_words.value = 0
    dut.request_tag.value = 0
    dut.request_lag.value = 0
    for _ in range(3):
        await RisingEdge(dut.clk)
    dut.rst_n.value = 1
    for _ in range(24):
        await RisingEdge(dut.clk)


async def window(dut, mode, rx_words, valid=1, limit=60):
    """One window; the received words repeat in turn, one a cycle."""
    dut.rx_valid.value = valid
    dut.request.value = 1
    dut.request_mode.value = mode
    dut.request_words.value = WORDS
    dut.request_lag.value = LAG
    for cycle in range(limit):
        dut.rx_word.value = rx_words[cycle % len(rx_words)]
        await RisingEdge(dut.clk)
        dut.request.value = 0
        if int(dut.timeout.value):
            return None
        if int(dut.result.value):
            return [signed11(int(getattr(dut, f"result_{name}").value)) for name in "abc"]
    raise AssertionError(f"no result or time-out in {limit} cycles")


def signed11(value):
    return value - 2048 if value & 1024 else value


@cocotb.test()
async def turn_marks_the_edge_that_changes_sign(dut):
    await start(dut)
    # readings of edge 1 go from +4 to -4, the other edges stay at -4
    await window(dut, EDGES, [after_edge(1)])
    assert await window(dut, TURN, [0]) == [4, -4, 2 * WORDS]
    assert (await window(dut, READ, [after_edge(1)]))[0] == 4
    assert (await window(dut, READ, [after_edge(1), 0]))[0] == 0
    assert (await window(dut, READ, [0]))[0] == -4


@cocotb.test()
async def turn_needs_half_the_edges_apart(dut):
    await start(dut)
    # edge 1 reads +4, edge 2 a tie at the slow code
    await window(dut, EDGES, [after_edge(1, 2), after_edge(1)])
    # edge 2 at -2 lies 2 apart, under half its 8 edges
    assert await window(dut, TURN, [after_edge(2), 0, 0, 0]) == [4, -4, 2 * WORDS]
    await window(dut, EDGES, [after_edge(1, 2), after_edge(1)])
    # at -4 it lies 4 apart and counts
    assert await window(dut, TURN, [0]) == [4, -8, 4 * WORDS]


@cocotb.test()
async def turn_the_wrong_way_marks_nothing(dut):
    await start(dut)
    await window(dut, EDGES, [0])
    assert await window(dut, TURN, [after_edge(1)]) == [0, 0, 0]
    assert (await window(dut, READ, [after_edge(1)]))[0] == 0


@cocotb.test()
async def no_words_times_out(dut):
    await start(dut)
    assert await window(dut, EDGES, [0], valid=0) is None


async def lag_window(dut, group, echo_lag, seed=7, held=None, limit=60):
    """One LAGS window over lag group `group`, with own words from a fixed-seed
    generator (or one word held) and each decision equal to the own bit at `echo_lag`."""
    generator = random.Random(seed)
    dut.rx_valid.value = 1
    dut.request.value = 1
    dut.request_mode.value = LAGS
    dut.request_words.value = WORDS
    dut.request_lag.value = 8 * group
    for _ in range(limit):
        await FallingEdge(dut.clk)
        own = int(dut.own.value)
        dut.rx_word.value = sum(((own >> (47 + j - echo_lag)) & 1) << j for j in range(16))
        dut.own_word.value = generator.getrandbits(16) if held is None else held
        await RisingEdge(dut.clk)
        dut.request.value = 0
        if int(dut.result.value):
            return [int(getattr(dut, f"result_{name}").value) for name in ("a", "c", "lag")]
    raise AssertionError(f"no result in {limit} cycles")


@cocotb.test()
async def lag_search_finds_the_lag_in_its_group_alone(dut):
    await start(dut)
    bits = 16 * WORDS
    # lag 19 lies in group 2 (lags 16 to 23): every decision agrees there
    score, compared, lag = await lag_window(dut, 2, 19)
    assert (score, compared, lag) == (bits, bits, 19)
    # the other groups name a lag of their own, with no more than chance agreement
    for group in (0, 1, 3):
        score, compared, lag = await lag_window(dut, group, 19, seed=11 + group)
        assert compared == bits and lag // 8 == group, (group, lag)
        assert score < bits - 12, (group, score)
    # lag 0 and lag 31, the ends of the search
    assert await lag_window(dut, 0, 0) == [bits, bits, 0]
    assert await lag_window(dut, 3, 31) == [bits, bits, 31]


@cocotb.test()
async def lag_ties_keep_the_lower_lag(dut):
    await start(dut)
    bits = 16 * WORDS
    # alternating own bits, which fill the history in the window's delay line:
    # every odd lag agrees in full with the echo at lag 3
    assert await lag_window(dut, 0, 3, held=0xAAAA) == [bits, bits, 1]
