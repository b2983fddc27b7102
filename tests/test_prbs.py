import numpy as np
import pytest

import prbs


def companion(order):
    n, m = prbs.POLYNOMIALS[order]
    matrix = np.zeros((n, n), dtype=np.int64)
    matrix[0, n - 1] = 1
    matrix[0, m - 1] = 1
    for row in range(1, n):
        matrix[row, row - 1] = 1
    return matrix


def gf2_power(matrix, exponent):
    result = np.eye(len(matrix), dtype=np.int64)
    base = matrix.copy()
    while exponent:
        if exponent & 1:
            result = result @ base % 2
        base = base @ base % 2
        exponent >>= 1
    return result


def bit_by_matrix(order, seed, k):
    # Bit k is the register's bit 0 after k + 1 steps
    n = prbs.POLYNOMIALS[order][0]
    state = np.array([(seed >> i) & 1 for i in range(n)], dtype=np.int64)
    return int((gf2_power(companion(order), k + 1) @ state % 2)[0])


def minimal_period(bits, period, factors):
    sequence = np.array(bits)
    assert np.array_equal(sequence[period:], sequence[:-period])
    for factor in factors:
        shorter = period // factor
        assert not np.array_equal(sequence[shorter:], sequence[:-shorter])


# Periods

def test_prbs7_period():
    minimal_period(prbs.prbs(7, 2 * 127, seed=0x55), 127, [127])


def test_prbs9_period():
    minimal_period(prbs.prbs(9, 2 * 511, seed=0x1FF), 511, [7, 73])


def test_prbs15_period():
    minimal_period(prbs.prbs(15, 2 * 32767, seed=0x1234), 32767, [7, 31, 151])


def test_ones_per_period():
    assert sum(prbs.prbs(7, 127, seed=3)) == 64
    assert sum(prbs.prbs(9, 511, seed=3)) == 256


# Known bits

@pytest.mark.parametrize("order, seed", [(7, 0x7F), (7, 0x2B), (9, 0x101), (15, 0x4001), (23, 0x5A5A5A)])
def test_bits_match_companion_matrix(order, seed):
    bits = prbs.prbs(order, 1200, seed=seed)
    for k in list(range(40)) + [127, 510, 777, 1199]:
        assert bits[k] == bit_by_matrix(order, seed, k), k


def test_prbs7_all_ones_start():
    # Worked by hand from b[k] = b[k-7] xor b[k-6] with seven ones before bit 0
    assert "".join(map(str, prbs.prbs(7, 16, seed=0x7F))) == "0000001000001100"


def test_recurrence_of_taps():
    for order, (n, m) in prbs.POLYNOMIALS.items():
        bits = prbs.prbs(order, 300, seed=1)
        assert all(bits[k] == bits[k - n] ^ bits[k - m] for k in range(n, 300)), order


def test_named_generators():
    assert prbs.prbs7(50, seed=0x55) == prbs.prbs(7, 50, seed=0x55)
    assert prbs.prbs9(50, seed=0x55) == prbs.prbs(9, 50, seed=0x55)
    assert prbs.prbs15(50, seed=0x55) == prbs.prbs(15, 50, seed=0x55)
    assert prbs.prbs23(50, seed=0x55) == prbs.prbs(23, 50, seed=0x55)
    assert prbs.prbs7(50, seed=0x55) != prbs.prbs15(50, seed=0x55)


# Seeds and orders

@pytest.mark.parametrize("seed", [0, -1, 128, 1.5, True])
def test_bad_prbs7_seed_fails(seed):
    with pytest.raises(ValueError):
        prbs.prbs(7, 10, seed=seed)


def test_unknown_order_fails():
    with pytest.raises(ValueError):
        prbs.prbs(8, 10)


def test_different_seeds_give_different_phases():
    assert prbs.prbs(7, 20, seed=1) != prbs.prbs(7, 20, seed=2)


# Checker

def test_checker_clean_stream():
    bits = prbs.prbs(7, 400, seed=0x31)
    result = prbs.check_prbs(bits)
    assert result.errors == 0
    assert result.checked == 400 - 1 - result.locked_at
    assert result.locked_at == 7 + 16 - 1


def test_checker_counts_each_flipped_bit_once():
    bits = prbs.prbs(7, 400, seed=0x31)
    for position in (100, 250, 251):
        bits[position] ^= 1
    assert prbs.check_prbs(bits).errors == 3


def test_checker_locks_after_noise():
    rng = np.random.default_rng(7)
    noise = [int(bit) for bit in rng.integers(0, 2, 40)]
    clean = prbs.prbs(7, 300, seed=0x11)
    result = prbs.check_prbs(noise + clean)
    assert result.errors == 0
    assert result.locked_at >= 40


def test_checker_catches_stuck_input_after_lock():
    bits = prbs.prbs(7, 100, seed=0x11) + [0] * 100
    assert prbs.check_prbs(bits).errors > 30


@pytest.mark.parametrize("bits", [[0] * 300, [1] * 300, [0, 1] * 150])
def test_checker_never_locks_on_non_prbs(bits):
    with pytest.raises(ValueError):
        prbs.check_prbs(bits)


def test_checker_rejects_garbled_bits():
    bits = prbs.prbs(7, 100, seed=1)
    bits[10] = 2
    with pytest.raises(ValueError):
        prbs.check_prbs(bits)


def test_checker_prbs9():
    assert prbs.check_prbs(prbs.prbs(9, 300, seed=77), order=9).errors == 0
    with pytest.raises(ValueError):
        prbs.check_prbs(prbs.prbs(7, 300, seed=77), order=9)


# start states

@pytest.mark.parametrize("order", [7, 9, 15])
def test_seed_at_starts_the_period_at_any_index(order):
    bits = prbs.period(order)
    assert len(bits) == (1 << order) - 1
    for index in (0, 1, 77, len(bits) - 1):
        seed = prbs.seed_at(order, bits, index)
        assert prbs.prbs(order, 60, seed) == (bits + bits)[index:index + 60]


def test_seed_for_puts_a_pattern_at_a_position():
    pattern = [1, 1, 0, 1, 0, 0, 0, 1, 1]
    seed = prbs.seed_for(9, pattern, 123)
    assert prbs.prbs9(140, seed)[123:132] == pattern
    # the longest run of ones and of zeros that the sequence holds
    assert prbs.prbs9(30, prbs.seed_for(9, [1] * 9, 4))[4:13] == [1] * 9
    assert prbs.prbs9(30, prbs.seed_for(9, [0] * 8, 4))[4:12] == [0] * 8


def test_seed_for_refuses_what_the_sequence_never_sends():
    with pytest.raises(ValueError):
        prbs.seed_for(9, [0] * 9, 0)
    with pytest.raises(ValueError):
        prbs.seed_for(9, [], 0)
    with pytest.raises(ValueError):
        prbs.seed_for(9, [1, 2], 0)
    with pytest.raises(ValueError):
        prbs.seed_for(9, [1, 0], -1)


def test_seed_at_refuses_a_garbled_period():
    bits = prbs.period(7)
    with pytest.raises(ValueError):
        prbs.seed_at(7, bits[:-1], 0)
    with pytest.raises(ValueError):
        prbs.seed_at(7, [0] * 127, 3)
    with pytest.raises(ValueError):
        prbs.seed_at(7, bits, 1.5)
