"""Transmit clock, txd sources and start state for benches that contain the tx level.

The numbers below assume:
  * ck_tx6 is a pulse from 0 V to vdd through 100 ohm, 15 ps edges, low from t = 0 until
    its first rising edge at ClockSource.start;
  * the three transmit dividers start from the .ic state given by divider_ic(), which makes
    ck_tx3, ck_tx1g5 and ck_tx750 all rise on that first ck_tx6 edge at every corner;
  * the logic launches each txd word LAUNCH_DELAY after the nominal ck_tx1g5 rising edge,
    through 500 ohm with 20 ps edges, and holds word 0 from t = 0;
  * the first bit leaves the pad FIRST_BIT_EDGES ck_tx6 periods after the first clock edge,
    plus PAD_DELAY (tt_25c).
"""
import dataclasses

UI = 1.0 / 12e9
WORD_BITS = 8
CK6_PER_WORD = 4

# ck_tx6 edge (source mid-edge) to ck_tx1g5 at the tx port, tt_25c; 79 to 153 ps over the
# corners as drawn and up to 200 ps with doubled wires
CLOCK_INSERTION = 110e-12

# txd changes this long after the nominal ck_tx1g5 rising edge, so 47 to 121 ps after the
# real edge at the corners as drawn, with it at ss_105c with doubled wires, and always well
# before the falling edge that samples it
LAUNCH_DELAY = 90e-12
DATA_EDGE = 20e-12
DATA_IMPEDANCE = 500.0

# ck_tx6 periods from the edge on which ck_tx1g5 rises to the start of bit 0 of the word
# launched on that edge: 2 to the falling-edge capture, 2 more until the 8:4 stage shows it,
# 2 until the 4:2 stage samples it and 1 until the 2:1 stage does
FIRST_BIT_EDGES = 7

# source ck_tx6 edge to the pad crossing of a bit edge, tt_25c, 50 ohm to vdd/2 and 150 fF:
# 110 ps in the tx block bench with one ck6 buffer, and the second one moved the pad
# edges 18 ps later in the forwarded-clock bench
PAD_DELAY = 128e-12

DIVIDERS = ("xser.xdiv1", "xser.xdiv2", "xser.xdiv3")


@dataclasses.dataclass(frozen=True)
class ClockSource:
    start: float = 100e-12
    period: float = 2 * UI
    edge: float = 15e-12
    impedance: float = 100.0

    def edge_time(self, index):
        """Mid-point of rising edge number index."""
        return self.start + self.edge / 2 + index * self.period


def clock_lines(clock, vdd, node="ck_tx6"):
    width = clock.period / 2 - clock.edge
    return [
        f"Vsrc_{node} {node}_src 0 pulse(0 {vdd} {clock.start:.5e} {clock.edge:.5e} "
        f"{clock.edge:.5e} {width:.5e} {clock.period:.5e})",
        f"Rsrc_{node} {node}_src {node} {clock.impedance}",
    ]


def divider_ic(prefix="xtx"):
    """.ic lines for the transmit dividers below the instance path prefix (e.g. xslice.xtx)."""
    nodes = " ".join(f"v({prefix}.{divider}.st)=0" for divider in DIVIDERS)
    return [f".ic {nodes}"]


def words_of(bits):
    if not bits:
        raise ValueError("no bits to send")
    if len(bits) % WORD_BITS:
        raise ValueError(f"{len(bits)} bits is not a whole number of {WORD_BITS}-bit words")
    if any(bit not in (0, 1) for bit in bits):
        raise ValueError("bits must be 0 or 1")
    return [bits[index:index + WORD_BITS] for index in range(0, len(bits), WORD_BITS)]


def launch_time(clock, word):
    """Middle of the txd edge that starts word (word 0 is held from t = 0)."""
    return clock.edge_time(word * CK6_PER_WORD) + CLOCK_INSERTION + LAUNCH_DELAY


def first_bit_time(clock):
    """Centre of bit 0 of word 0 as it leaves the pad."""
    return clock.edge_time(FIRST_BIT_EDGES) + PAD_DELAY + UI / 2


def txd_points(words, bit, vdd, clock):
    level = vdd * words[0][bit]
    points = [(0.0, level)]
    for word in range(1, len(words)):
        new = vdd * words[word][bit]
        if new != level:
            middle = launch_time(clock, word)
            points.append((middle - DATA_EDGE / 2, level))
            points.append((middle + DATA_EDGE / 2, new))
            level = new
    return points


def txd_lines(bits, vdd, clock=ClockSource(), prefix="txd"):
    lines = []
    words = words_of(bits)
    for bit in range(WORD_BITS):
        body = " ".join(f"{time:.5e} {value:.5f}" for time, value in txd_points(words, bit, vdd, clock))
        lines.append(f"Vsrc_{prefix}{bit} {prefix}{bit}_src 0 pwl({body})")
        lines.append(f"Rsrc_{prefix}{bit} {prefix}{bit}_src {prefix}{bit} {DATA_IMPEDANCE}")
    return lines


def stimulus(bits, vdd, clock=ClockSource(), prefix="xtx"):
    """Sources, start state and bit timing for sending bits (bit 0 first) through tx."""
    return dict(
        lines=clock_lines(clock, vdd) + txd_lines(bits, vdd, clock),
        ic=divider_ic(prefix),
        first_bit_time=first_bit_time(clock),
        words=len(bits) // WORD_BITS,
        stop=first_bit_time(clock) + (len(bits) + 2) * UI,
    )


def recover_bits(times, wave, first_centre, count, threshold, ui=UI):
    """Bits read from wave at first_centre + n*ui + phase, where phase (within half a UI) is
    opposite the mean threshold crossing of the whole record. Returns (bits, phase, margin)."""
    import numpy as np

    times = np.asarray(times, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if count < 1:
        raise ValueError("nothing to recover")
    if times.ndim != 1 or times.shape != wave.shape or times.size < 2:
        raise ValueError("times and wave must be equal-length vectors")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(wave))):
        raise ValueError("wave holds a non-finite value")
    if np.any(np.diff(times) <= 0):
        raise ValueError("times must rise")
    earliest = first_centre - ui / 2
    latest = first_centre + (count - 1) * ui + ui / 2
    if times[0] > earliest or times[-1] < latest:
        raise ValueError(f"wave covers {times[0]:.4e} to {times[-1]:.4e} s, bits need "
                         f"{earliest:.4e} to {latest:.4e} s")

    # crossings of the compared span, as angles of the bit grid
    span = (times >= earliest) & (times <= latest)
    level = wave[span] - threshold
    moments = times[span]
    index = np.flatnonzero(np.sign(level[:-1]) * np.sign(level[1:]) < 0)
    crossings = moments[index] - level[index] * (moments[index + 1] - moments[index]) / (
        level[index + 1] - level[index])

    # a stuck wave has no crossing and is read at the expected centre
    phase = 0.0
    if crossings.size:
        angle = 2 * np.pi * (crossings - first_centre) / ui
        mean = np.angle(np.mean(np.exp(1j * angle)))
        phase = (mean / (2 * np.pi) + 0.5) * ui
        phase = (phase + ui / 2) % ui - ui / 2
    samples = np.interp(first_centre + phase + ui * np.arange(count), times, wave) - threshold
    return [int(value > 0) for value in samples], float(phase), float(np.min(np.abs(samples)))


def compare_bits(sent, received):
    """Number of positions where received differs from sent."""
    if len(sent) != len(received) or not sent:
        raise ValueError(f"compared {len(sent)} sent bits with {len(received)} received")
    return sum(int(a != b) for a, b in zip(sent, received))
