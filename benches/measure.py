"""Waveform measurements of the lane bench."""
import math
import pathlib
from typing import NamedTuple

import numpy as np

LAYOUTS = ("paired", "single")


class Alignment(NamedTuple):
    errors: int
    compared: int
    offset: int


class Eye(NamedTuple):
    height: float
    width_ui: float


# Input checks

def _trace(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.shape != t.shape:
        raise ValueError(f"time and value must be 1-D of equal length, got {t.shape} and {v.shape}")
    if t.size < 2:
        raise ValueError("a waveform needs at least two points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("waveform holds NaN or infinite values")
    if np.any(np.diff(t) < 0) or t[-1] <= t[0]:
        raise ValueError("time must increase")
    return t, v


def _bits(bits):
    values = np.asarray(bits)
    if values.ndim != 1:
        raise ValueError("bits must be a flat list")
    if values.size and not np.all((values == 0) | (values == 1)):
        raise ValueError("bits must be 0 or 1")
    return values.astype(np.int8)


def _window(t, v, window):
    """Cut a trace to (t0, t1) with interpolated end points."""
    t0, t1 = (float(edge) for edge in window)
    if not t1 > t0:
        raise ValueError(f"window ({t0:g}, {t1:g}) is empty or inverted")
    if t0 < t[0] or t1 > t[-1]:
        raise ValueError(f"window ({t0:g}, {t1:g}) lies outside the record ({t[0]:g}, {t[-1]:g})")
    inside = (t > t0) & (t < t1)
    times = np.concatenate(([t0], t[inside], [t1]))
    values = np.concatenate(([np.interp(t0, t, v)], v[inside], [np.interp(t1, t, v)]))
    return times, values


def _mean(times, values):
    return np.trapezoid(values, times) / (times[-1] - times[0])


def _rms_about_mean(times, values):
    # Exact for the piecewise-linear trace between the simulator's uneven steps
    centred = values - _mean(times, values)
    a, b = centred[:-1], centred[1:]
    square = np.sum((a * a + a * b + b * b) / 3.0 * np.diff(times))
    return math.sqrt(square / (times[-1] - times[0]))


# Sampling and edges

def sample(t, v, times):
    """Linear interpolation of v at times, which must lie inside the record."""
    t, v = _trace(t, v)
    times = np.asarray(times, dtype=float)
    if times.size == 0:
        raise ValueError("no sample times")
    if not np.all(np.isfinite(times)):
        raise ValueError("sample times hold NaN or infinite values")
    if times.min() < t[0] or times.max() > t[-1]:
        raise ValueError(
            f"sample times ({times.min():g}, {times.max():g}) leave the record ({t[0]:g}, {t[-1]:g})")
    return np.interp(times, t, v)


def edges(t, v, threshold, rising=True):
    """Interpolated times at which v crosses threshold in one direction."""
    t, v = _trace(t, v)
    before, after = v[:-1], v[1:]
    if rising:
        index = np.nonzero((before < threshold) & (after >= threshold))[0]
    else:
        index = np.nonzero((before > threshold) & (after <= threshold))[0]
    if index.size == 0:
        kind = "rising" if rising else "falling"
        raise ValueError(f"no {kind} crossing of {threshold:g}")
    fraction = (threshold - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def slice_bits(t, v, centre_times, threshold):
    """Bits from v at the bit centres, 1 where v is above threshold."""
    values = sample(t, v, centre_times)
    return [int(value > threshold) for value in values]


def recover_words(t, rxd_waves, ck_wave, vdd, start=None, margin=0.1):
    """Received bits, rxd[0] first in each word, taken at falling ck_rx1g5 edges.

    A sample closer to vdd/2 than margin * vdd raises ValueError, because a
    level that has not settled by the capture edge is not a decision."""
    if len(rxd_waves) != 8:
        raise ValueError(f"expected 8 rxd waveforms, got {len(rxd_waves)}")
    threshold = vdd / 2
    capture = edges(t, ck_wave, threshold, rising=False)
    if start is not None:
        capture = capture[capture >= start]
        if capture.size == 0:
            raise ValueError(f"no falling ck_rx1g5 edge after {start:g}")

    levels = np.array([sample(t, wave, capture) for wave in rxd_waves])
    unsettled = np.abs(levels - threshold) < margin * vdd
    if np.any(unsettled):
        lane, word = np.argwhere(unsettled)[0]
        raise ValueError(
            f"rxd[{lane}] at {levels[lane, word]:.3f} V on the capture edge at {capture[word]:g} s")
    return [int(level > threshold) for level in levels.T.ravel()]


# Bit comparison

def align(received_bits, sent_bits, search_bits, start=0, max_search_errors=2):
    """Find the offset once, then count errors on every later bit.

    Bits are compared in the order the slice defines, each word's rxd[0] the
    earliest, so a demultiplexer wired in another order fails instead of being
    put right here. The search compares received_bits[start:start + search_bits]
    with every window of sent_bits and keeps the fewest errors, a tie going to
    the smaller offset, so a periodic pattern aligns in its first period.
    Received bit j is then compared with sent bit j + offset from start on."""
    received = _bits(received_bits)
    sent = _bits(sent_bits)
    if received.size % 8:
        raise ValueError(f"{received.size} received bits are not whole words")
    if search_bits < 32:
        raise ValueError("search over fewer than 32 bits can lock onto a wrong offset")
    if start < 0 or start + search_bits > received.size:
        raise ValueError(f"search window of {search_bits} bits from {start} exceeds {received.size} received bits")
    if search_bits > sent.size:
        raise ValueError(f"search window of {search_bits} bits is longer than the {sent.size} sent bits")

    windows = np.lib.stride_tricks.sliding_window_view(sent, search_bits)
    mismatches = np.count_nonzero(windows != received[start:start + search_bits], axis=1)
    position = int(np.argmin(mismatches))
    search_errors = int(mismatches[position])
    if search_errors > max_search_errors:
        raise ValueError(
            f"no alignment over {search_bits} bits below {max_search_errors + 1} errors (best {search_errors})")

    offset = position - start
    stop = min(received.size, sent.size - offset)
    compared = received[start:stop]
    errors = int(np.count_nonzero(compared != sent[start + offset:stop + offset]))
    return Alignment(errors, int(compared.size), offset)


def transitions(bits):
    """Number of bit changes."""
    values = _bits(bits)
    return int(np.count_nonzero(np.diff(values)))


def fewest(counts):
    """Smallest of the aggressors' transition counts."""
    values = [int(count) for count in counts]
    if not values:
        raise ValueError("no counts")
    if min(values) < 0:
        raise ValueError("counts must not be negative")
    return min(values)


# Analog figures

def rejection_db(t, v_diff, window_static, window_on):
    """Own-signal rejection in dB, rms of each window about its own mean.

    A window below 1 nV rms is taken as constant and raises ValueError,
    because the ratio would only measure rounding."""
    t, v = _trace(t, v_diff)
    static = _rms_about_mean(*_window(t, v, window_static))
    on = _rms_about_mean(*_window(t, v, window_on))
    if min(static, on) < 1e-9:
        raise ValueError(f"a window is constant ({static:g} V and {on:g} V rms), so the ratio is undefined")
    return 20 * math.log10(static / on)


def eye(t, v_diff, sample_times, labels, ui, step_ui=0.01):
    """Eye height (V) at the sampling phase and eye width (UI) around it.

    The opening at a phase offset is the lowest one minus the highest zero.
    Phases are scanned in steps of step_ui within half a UI either side, and
    the width is the open run that holds the sampling phase, with its ends
    interpolated between steps. A closed eye has a negative height and zero
    width."""
    t, v = _trace(t, v_diff)
    times = np.asarray(sample_times, dtype=float)
    marks = _bits(labels)
    if times.ndim != 1 or times.size != marks.size:
        raise ValueError(f"{times.size} sample times against {marks.size} labels")
    if not (np.any(marks == 1) and np.any(marks == 0)):
        raise ValueError("labels must hold both ones and zeros")
    if not ui > 0:
        raise ValueError("ui must be positive")
    if not 0 < step_ui <= 0.1:
        raise ValueError("step_ui must lie in (0, 0.1]")

    half = int(round(0.5 / step_ui))
    phases = np.arange(-half, half + 1) * (0.5 / half)
    grid = sample(t, v, times[None, :] + phases[:, None] * ui)
    ones = marks == 1
    opening = grid[:, ones].min(axis=1) - grid[:, ~ones].max(axis=1)

    height = float(opening[half])
    if height <= 0:
        return Eye(height, 0.0)

    def boundary(direction):
        index = half
        while 0 <= index + direction <= 2 * half and opening[index + direction] > 0:
            index += direction
        if not 0 <= index + direction <= 2 * half:
            return phases[index]
        inner, outer = opening[index], opening[index + direction]
        return phases[index] + direction * (phases[1] - phases[0]) * inner / (inner - outer)

    return Eye(height, float(boundary(1) - boundary(-1)))


def energy_pj_per_bit(t, i_source, vdd, window, bit_rate=12e9):
    """Supply energy per bit in pJ over window.

    ngspice gives a source's branch current as negative while it delivers
    power, so the power is vdd * (-i)."""
    t, i = _trace(t, i_source)
    if not vdd > 0 or not bit_rate > 0:
        raise ValueError("vdd and bit_rate must be positive")
    power = vdd * -_mean(*_window(t, i, window))
    if power <= 0:
        raise ValueError(f"supply absorbs {-power:g} W on average, check the current's sign")
    return power / bit_rate * 1e12


# ngspice wrdata files

def _layout_of_header(tokens, count):
    if len(tokens) == 2 * count and len(set(tokens[0::2])) == 1:
        return "paired", tokens[1::2]
    if len(tokens) == count + 1:
        return "single", tokens[1:]
    raise ValueError(f"header has {len(tokens)} names for {count} vectors")


def read_wrdata(path, names, layout=None):
    """Read an ngspice wrdata file into (time, {name: values}).

    layout is "paired" (time before every vector, the default output),
    "single" (set wr_singlescale) or None to take it from the header or the
    column count. A header (set wr_vecnames) must name exactly names."""
    path = pathlib.Path(path)
    names = list(names)
    if not names:
        raise ValueError("no vector names given")
    if layout is not None and layout not in LAYOUTS:
        raise ValueError(f"layout must be one of {LAYOUTS}, got {layout!r}")

    with open(path) as handle:
        lines = handle.read().splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise ValueError(f"{path} is empty")

    # Header
    first = lines[0].split()
    try:
        float(first[0])
        header = None
    except (ValueError, IndexError):
        header = first
        lines = lines[1:]
    if header is not None:
        found, header_names = _layout_of_header(header, len(names))
        if layout is not None and layout != found:
            raise ValueError(f"{path} header shows the {found} layout, {layout} was asked for")
        layout = found
        if [name.lower() for name in header_names] != [name.lower() for name in names]:
            raise ValueError(f"{path} holds {header_names}, expected {names}")

    # Layout from the column count
    columns = {"paired": 2 * len(names), "single": len(names) + 1}
    if layout is None:
        width = len(lines[0].split()) if lines else 0
        matches = [name for name, count in columns.items() if count == width]
        if not matches:
            raise ValueError(f"{path} has {width} columns, which fits no layout of {len(names)} vectors")
        layout = matches[0]
    width = columns[layout]

    # Rows
    rows = []
    for number, line in enumerate(lines, start=2 if header else 1):
        tokens = line.split()
        if len(tokens) != width:
            raise ValueError(f"{path} line {number} has {len(tokens)} columns, expected {width}")
        try:
            rows.append([float(token) for token in tokens])
        except ValueError:
            raise ValueError(f"{path} line {number} does not parse: {line.strip()!r}") from None
    if len(rows) < 2:
        raise ValueError(f"{path} holds fewer than two rows")
    data = np.array(rows)
    bad = ~np.all(np.isfinite(data), axis=1)
    if np.any(bad):
        row = int(np.argmax(bad))
        raise ValueError(f"{path} line {row + (2 if header else 1)} holds NaN or infinite values")

    if layout == "paired":
        time = data[:, 0]
        scales = data[:, 0::2]
        if np.any(scales != time[:, None]):
            raise ValueError(f"{path} time columns disagree")
        values = data[:, 1::2]
    else:
        time = data[:, 0]
        values = data[:, 1:]
    if np.any(np.diff(time) < 0):
        row = int(np.argmax(np.diff(time) < 0)) + 1
        raise ValueError(f"{path} time steps back at data row {row + 1}")
    return time, {name: values[:, index] for index, name in enumerate(names)}
