"""Known-answer cases of the slew windows of train_meas."""
import cocotb
from cocotb.clock import Clock
from cocotb.triggers import RisingEdge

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
