"""PRBS patterns and a self-synchronising checker for the lane benches."""
from typing import NamedTuple

# Feedback taps (n, m) of the polynomial x^n + x^m + 1
POLYNOMIALS = {
    7: (7, 6),
    9: (9, 5),
    15: (15, 14),
    23: (23, 18),
}


class CheckResult(NamedTuple):
    errors: int
    checked: int
    locked_at: int


def _taps(order):
    if order not in POLYNOMIALS:
        raise ValueError(f"no PRBS-{order} polynomial, choose from {sorted(POLYNOMIALS)}")
    return POLYNOMIALS[order]


def _bit_list(bits):
    values = [int(bit) for bit in bits]
    if any(value not in (0, 1) for value in values):
        raise ValueError("bits must be 0 or 1")
    return values


def prbs(order, count, seed=1):
    """Return count bits of PRBS-order from the register value seed.

    The register shifts toward its top bit, the feedback bit enters at
    bit 0 and is also the bit sent, so the output obeys
    b[k] = b[k - n] xor b[k - m]."""
    n, m = _taps(order)
    mask = (1 << n) - 1
    if not isinstance(seed, int) or isinstance(seed, bool):
        raise ValueError("seed must be an integer")
    if seed <= 0 or seed > mask:
        raise ValueError(f"PRBS-{order} seed must lie in 1..{mask}, got {seed}")
    if count < 0:
        raise ValueError("count must not be negative")

    state = seed
    bits = []
    for _ in range(count):
        feedback = ((state >> (n - 1)) ^ (state >> (m - 1))) & 1
        state = ((state << 1) | feedback) & mask
        bits.append(feedback)
    return bits


def prbs7(count, seed=1):
    return prbs(7, count, seed)


def prbs9(count, seed=1):
    return prbs(9, count, seed)


def prbs15(count, seed=1):
    return prbs(15, count, seed)


def prbs23(count, seed=1):
    return prbs(23, count, seed)


def check_prbs(bits, order=7, lock_bits=16):
    """Count errors of a received PRBS after the checker has locked.

    The checker first predicts each bit from the received bits themselves
    and locks once lock_bits predictions in a row have matched with a
    nonzero register. From there on its register runs from its own
    predictions, so every wrong bit counts once and a stuck input keeps
    failing. Raises ValueError when it never locks."""
    n, m = _taps(order)
    received = _bit_list(bits)
    if lock_bits < 1:
        raise ValueError("lock_bits must be at least 1")

    # Acquisition
    run = 0
    locked_at = None
    for k in range(n, len(received)):
        window = received[k - n:k]
        if received[k] == window[-n] ^ window[-m] and any(window):
            run += 1
        else:
            run = 0
        if run == lock_bits:
            locked_at = k
            break
    if locked_at is None:
        raise ValueError(f"PRBS-{order} checker never locked on {len(received)} bits")

    # Free-running comparison
    history = received[locked_at - n + 1:locked_at + 1]
    errors = 0
    checked = 0
    for k in range(locked_at + 1, len(received)):
        expected = history[-n] ^ history[-m]
        errors += received[k] != expected
        checked += 1
        history.append(expected)
        del history[0]
    return CheckResult(errors, checked, locked_at)


def period(order):
    """One whole period of PRBS-order, from register value 1."""
    n, _ = _taps(order)
    return prbs(order, (1 << n) - 1, seed=1)


def seed_at(order, bits, index):
    """Register value from which prbs(order, ...) sends bits[index] first, where bits is
    period(order). The register holds the n bits sent before it, the last in bit 0."""
    n, _ = _taps(order)
    length = (1 << n) - 1
    if len(bits) != length:
        raise ValueError(f"a PRBS-{order} period holds {length} bits, got {len(bits)}")
    if not isinstance(index, int) or isinstance(index, bool):
        raise ValueError("index must be an integer")
    seed = 0
    for place in range(n):
        seed |= int(bits[(index - 1 - place) % length]) << place
    if seed == 0:
        raise ValueError(f"bits are no PRBS-{order} period")
    return seed


def seed_for(order, pattern, position):
    """Register value from which prbs(order, ...) sends pattern starting at bit position.
    The pattern must occur in the sequence, which holds every run of up to order bits
    but the all-zero one."""
    wanted = _bit_list(pattern)
    if not wanted:
        raise ValueError("empty pattern")
    if position < 0:
        raise ValueError("position must not be negative")
    bits = period(order)
    length = len(bits)
    extended = bits + bits[:len(wanted)]
    for start in range(length):
        if extended[start:start + len(wanted)] == wanted:
            return seed_at(order, bits, (start - position) % length)
    raise ValueError(f"PRBS-{order} never sends {''.join(map(str, wanted))}")
