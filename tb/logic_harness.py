"""Model ends, register access and checks for the cocotb logic bench."""
import collections
import json
import os
import pathlib
import sys

import numpy as np
from cocotb.triggers import FallingEdge

ROOT = pathlib.Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

WORD = 16
WORD_NS = 1e3 / 750.0

# registers
CTRL = 0x00
STATUS = 0x04
CODES = 0x08
OVERRIDE = 0x0C
ERRCOUNT = 0x10
TIMEOUTS = 0x14

# STATUS fields and codes of state and fail cause
STATE_NAMES = {0: "idle", 1: "restart", 2: "handshake", 3: "run", 4: "wait", 5: "lock", 6: "fail"}
CAUSES = {0: "none", 1: "trim", 2: "echo", 3: "deskew", 4: "ack", 5: "phase", 6: "data", 7: "check", 8: "partner"}
LOCK = 5
FAIL = 6

# window modes of train_meas, for the trace
WINDOW_MODE = 4

# Decisions wait this many words in the model end before they go out on rxd,
# standing in for the slicer, demultiplexer and clock path of the slice.
RECEIVE_WORDS = 1


def signed6(value):
    return value - 64 if value >= 32 else value


def prbs7(count, state=0x7F):
    bits = []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


def window_passes(bits):
    """The logic's rule: no PRBS-7 checker error and 40 to 60 % ones."""
    errors = sum(bits[k] ^ bits[k - 6] ^ bits[k - 7] for k in range(7, len(bits)))
    ones = sum(bits[7:])
    count = len(bits) - 7
    return errors == 0 and 2 * count <= 5 * ones <= 3 * count


class Checks:
    """Named pass/fail results of one case."""

    def __init__(self):
        self.items = []

    def add(self, name, ok, detail=""):
        self.items.append({"name": name, "ok": bool(ok), "detail": str(detail)})
        return ok

    @property
    def failures(self):
        return sum(1 for item in self.items if not item["ok"])


class End:
    """One slice end: a logic instance, its end of the link model and the bench's hold on its driver."""

    def __init__(self, handle, name, link, echo_phase_ui=0.0, skew_ps=0.0, noise_seed=None):
        self.handle = handle
        self.logic = handle.logic_end
        self.name = name
        self.link = link
        self.stream = link.stream(echo_phase_ui, skew_ps, noise_seed)
        self.queue = collections.deque()
        self.line = np.zeros(WORD)
        self.outgoing = np.zeros(WORD)
        self.partner = None
        self.words = 0
        self.last_dsk = None
        self.dsk_jumps = 0
        self.dsk_jump_first = ""
        self.unknown_words = 0
        self.unknown_first = ""
        self.replica_idle_words = 0
        self.replica_idle_first = ""
        self.silenced = False
        self.late_words = 0
        self.late_left = 0
        self.was_idle = True
        self.stop_receive = False
        self.clock_stopped_words = 0
        self.trace = []
        self.codes = {}

    def read_codes(self):
        return self.decode(int(self.handle.outputs.value))[0]

    @staticmethod
    def decode(value):
        """Codes, rep_en and tx_idle from the outputs vector of link_end."""
        def field(low, width):
            return (value >> low) & ((1 << width) - 1)
        codes = {
            "trim0": signed6(field(52, 6)),
            "trim1": signed6(field(46, 6)),
            "rep_str": field(60, 5),
            "rep_slew": field(58, 2),
            "dsk": field(39, 7),
        }
        return codes, field(65, 1), field(66, 1)

    def probe(self):
        value = int(self.handle.probe.value)

        def field(low, width):
            return (value >> low) & ((1 << width) - 1)
        return {
            "state": field(62, 4), "phase": field(59, 3), "cause": field(55, 4), "slew_flag": field(54, 1),
            "echo_lag": field(49, 5), "result": field(48, 1), "pass": field(47, 1), "step": field(42, 5),
            "sweep": field(40, 2), "tag": field(33, 7), "a": field(22, 11), "c": field(11, 11), "b": field(0, 11),
        }

    def status(self):
        probe = self.probe()
        return {name: probe[name] for name in ("state", "phase", "cause", "slew_flag", "echo_lag")}

    async def transmit(self):
        """Once a transmit word: check the outputs, turn the word into symbols and step the model."""
        handle = self.handle
        while True:
            await FallingEdge(handle.ck_tx750)
            self.words += 1
            try:
                outputs = int(handle.outputs.value)
            except ValueError:
                self.unknown_words += 1
                if not self.unknown_first:
                    self.unknown_first = f"word {self.words}: {handle.outputs.value}"
                continue
            codes, rep_en, idle = self.decode(outputs)
            # a reset clears dsk at once; the step rule holds from the first word after it
            in_reset = not int(handle.rst_n.value)
            if in_reset:
                self.last_dsk = None
            elif self.last_dsk is not None and abs(codes["dsk"] - self.last_dsk) > 1:
                self.dsk_jumps += 1
                self.dsk_jump_first = self.dsk_jump_first or f"word {self.words}: {self.last_dsk} to {codes['dsk']}"
            if not in_reset:
                self.last_dsk = codes["dsk"]
            # the replica follows dq, which toggles while the driver is idle
            if rep_en and idle and not in_reset:
                self.replica_idle_words += 1
                self.replica_idle_first = self.replica_idle_first or f"word {self.words}"
            self.codes = codes
            word = int(handle.own_word.value)

            # The bench can hold the driver silent, or hold back what the partner
            # receives of the first PRBS for late_words words; the own echo is not held back.
            if idle:
                self.was_idle = True
            elif self.was_idle:
                self.was_idle = False
                self.late_left = self.late_words
                self.late_words = 0
            if idle or self.silenced:
                line = np.zeros(WORD)
            else:
                line = np.array([1.0 if (word >> j) & 1 else -1.0 for j in range(WORD)])
            self.line = line
            self.outgoing = np.zeros(WORD) if self.late_left > 0 else line
            if self.late_left > 0 and not idle:
                self.late_left -= 1

            far = self.partner.outgoing if self.partner is not None else np.zeros(WORD)
            decisions = self.stream.step(codes, rep_en, line, far)
            value = sum(bit << j for j, bit in enumerate(decisions))
            self.queue.append(value)
            while len(self.queue) > RECEIVE_WORDS + 1:
                self.queue.popleft()

            runs = self.link.clock_runs(codes["dsk"]) and not self.stop_receive
            handle.rx_run.value = 1 if runs else 0
            if not runs:
                self.clock_stopped_words += 1

            self.record(codes, rep_en)

    def record(self, codes, rep_en):
        probe = self.probe()
        row = dict(word=self.words, phase=probe["phase"], state=probe["state"], rep_en=rep_en, **codes)
        if probe["result"]:
            if probe["step"] not in SWEEP_STEPS:
                row["result"] = [probe["step"], probe["a"], probe["b"], probe["c"]]
            elif probe["sweep"] == 0:
                row["edges"] = [probe["tag"], probe["a"], probe["b"]]
            else:
                row["window"] = probe["tag"]
                row["pass"] = probe["pass"]
        self.trace.append(row)

    async def receive(self):
        """Once a receive word: hand the oldest waiting decisions to the demultiplexer."""
        handle = self.handle
        while True:
            await FallingEdge(handle.ck_rx750)
            if len(self.queue) > RECEIVE_WORDS - 1 and self.queue:
                handle.rx_word_in.value = self.queue.popleft()


# sweep steps of train_seq (T_SWEEP_MOVE, T_SWEEP_DWELL, T_SWEEP_DRAIN)
SWEEP_STEPS = (9, 10, 11)


async def apb_write(end, address, data):
    handle = end.handle
    await FallingEdge(handle.ck_rx750)
    handle.psel.value = 1
    handle.pwrite.value = 1
    handle.paddr.value = address
    handle.pwdata.value = data
    await FallingEdge(handle.ck_rx750)
    handle.penable.value = 1
    await FallingEdge(handle.ck_rx750)
    handle.psel.value = 0
    handle.penable.value = 0
    handle.pwrite.value = 0


async def apb_read(end, address):
    handle = end.handle
    await FallingEdge(handle.ck_rx750)
    handle.psel.value = 1
    handle.pwrite.value = 0
    handle.paddr.value = address
    await FallingEdge(handle.ck_rx750)
    handle.penable.value = 1
    await FallingEdge(handle.ck_rx750)
    value = int(handle.prdata.value)
    error = int(handle.pslverr.value)
    handle.psel.value = 0
    handle.penable.value = 0
    return value, error


async def words(end, count):
    for _ in range(count):
        await FallingEdge(end.handle.ck_tx750)


async def reset(end, words_low=8):
    end.handle.rst_n.value = 0
    await words(end, words_low)
    end.handle.rst_n.value = 1


async def start(end):
    value, _ = await apb_read(end, CTRL)
    await apb_write(end, CTRL, value | 1)


async def restart(end):
    value, _ = await apb_read(end, CTRL)
    await apb_write(end, CTRL, value & ~1)
    await apb_write(end, CTRL, value | 1)


async def wait_settled(end, limit):
    """Words until the end locks or fails, or None after limit words."""
    for count in range(limit):
        await FallingEdge(end.handle.ck_tx750)
        state = end.probe()["state"]
        if state in (LOCK, FAIL):
            return count + 1
    return None


def config():
    path = os.environ.get("LOGIC_CASE_CONFIG")
    if not path:
        raise RuntimeError("LOGIC_CASE_CONFIG is not set")
    return json.loads(pathlib.Path(path).read_text())


# model references


def ideal_trim(link, slicer):
    """Trim code at which the slicer trips at the silent signal centre."""
    codes = np.array(link.trim_codes, dtype=float)
    trips = np.array(link.trips[slicer])
    fine = np.linspace(codes[0], codes[-1], 6301)
    return float(fine[np.argmin(np.abs(np.interp(fine, codes, trips) - link.silent))])


def pass_map(link, codes, skew_ps=0.0, echo_phase_ui=0.0, dsk_codes=None, words_each=6):
    """Window verdict at each deskew code (every code unless listed), far PRBS-7 and own driver
    silent, from the model alone."""
    pattern = prbs7(127 * 4)
    verdicts = []
    for dsk in range(128) if dsk_codes is None else dsk_codes:
        if not link.clock_runs(dsk):
            verdicts.append(False)
            continue
        stream = link.stream(echo_phase_ui, skew_ps)
        trial = dict(codes, dsk=dsk)
        bits = []
        for index in range(words_each + 2):
            far = np.array([1.0 if b else -1.0 for b in pattern[index * WORD:(index + 1) * WORD]])
            decisions = stream.step(trial, 1, np.zeros(WORD), far)
            if index >= 2:
                bits.extend(decisions)
        verdicts.append(window_passes(bits))
    return verdicts


def run_around(link, codes, skew_ps=0.0, echo_phase_ui=0.0):
    """Passing run of the model that holds codes["dsk"], walked out to its first failing code on
    each side; None for an end that reaches the edge of the range, or for a failing dsk."""
    def passes(dsk):
        return pass_map(link, codes, skew_ps, echo_phase_ui, [dsk])[0]
    start = codes["dsk"]
    if not passes(start):
        return None, None
    low = start
    while low > 0 and passes(low - 1):
        low -= 1
    high = start
    while high < 127 and passes(high + 1):
        high += 1
    return (None if low == 0 else low), (None if high == 127 else high)


def whole_runs(verdicts):
    """Passing runs (first, last) that touch neither end of the code range."""
    runs = []
    code = 0
    while code < len(verdicts):
        if verdicts[code]:
            first = code
            while code + 1 < len(verdicts) and verdicts[code + 1]:
                code += 1
            if first > 0 and code < len(verdicts) - 1:
                runs.append((first, code))
        code += 1
    return runs


def best_timing(link, codes):
    """Deskew code with the largest timing margin in the model, and that margin."""
    margins = [(link.margins(dict(codes, dsk=dsk))["timing_margin_ui"], dsk)
               for dsk in range(128) if link.clock_runs(dsk)]
    margin, dsk = max(margins)
    return dsk, margin


def strength_null(link, codes):
    """Strength code whose residual has the smallest settled level (the sum of its cursors)."""
    levels = []
    for strength in range(32):
        pulse = link.residual(strength, codes["rep_slew"])[0]
        levels.append(abs(float(np.sum(pulse.values)) * pulse.step / link.ui))
    return int(np.argmin(levels))
