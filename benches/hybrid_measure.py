"""Gain, bandwidth, ISI and common-mode rejection from ngspice wrdata output."""
import math
import pathlib
import re

import numpy as np

UI = 83.33e-12


class MeasureError(ValueError):
    pass


def read_wrdata(path, columns):
    """Read an ngspice wrdata file of `columns` vectors into (x, [y1, y2, ...]).

    wrdata writes a scale column before every vector, so a file of n vectors
    has 2n numeric columns. A missing file, a wrong column count or a
    non-numeric entry raises MeasureError."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"no data file {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2 * columns:
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {2 * columns}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from None
    if len(rows) < 3:
        raise MeasureError(f"{path}: too few rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite value")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(columns)]


def low_frequency_gain(freq, magnitude):
    """Magnitude at the lowest frequency, which must lie below 100 MHz."""
    freq = np.asarray(freq)
    magnitude = np.asarray(magnitude)
    if freq[0] > 1e8:
        raise MeasureError("sweep starts above 100 MHz")
    if magnitude[0] <= 0:
        raise MeasureError("no low-frequency gain")
    return float(magnitude[0])


def bandwidth(freq, magnitude):
    """First frequency where the magnitude falls below the low-frequency gain by 3 dB.

    Peaking above the low-frequency gain is allowed. Log-frequency
    interpolation between the two samples around the crossing."""
    freq = np.asarray(freq)
    magnitude = np.asarray(magnitude)
    limit = low_frequency_gain(freq, magnitude) / math.sqrt(2)
    below = np.nonzero(magnitude < limit)[0]
    if below.size == 0:
        raise MeasureError("response never falls 3 dB inside the sweep")
    k = below[0]
    if k == 0:
        raise MeasureError("response starts below its own limit")
    f0, f1 = math.log(freq[k - 1]), math.log(freq[k])
    m0, m1 = magnitude[k - 1], magnitude[k]
    return float(math.exp(f0 + (f1 - f0) * (m0 - limit) / (m0 - m1)))


def step_cursors(time, value, t_step, ui=UI, count=8):
    """Cursors of the one-UI pulse built from a step response by superposition.

    Returns (cursors, dc, main_index). The pulse is s(t) - s(t - UI) with the
    level before the step taken off, the main cursor is at its peak, and dc
    is the settled step amplitude (mean of the last tenth of the record)."""
    time = np.asarray(time)
    value = np.asarray(value)
    if time[0] > t_step - ui or time[-1] < t_step + (count + 1) * ui:
        raise MeasureError("record too short around the step")
    before = value[(time > t_step - ui) & (time < t_step)]
    if before.size == 0:
        raise MeasureError("no samples before the step")
    base = float(np.mean(before))
    grid = np.arange(t_step - ui, time[-1], 0.1e-12)
    step = np.interp(grid, time, value) - base
    shift = int(round(ui / 0.1e-12))
    pulse = step.copy()
    pulse[shift:] -= step[:-shift]
    tail = step[int(0.9 * step.size):]
    dc = float(np.mean(tail))
    if abs(dc) < 1e-6:
        raise MeasureError("step response has no settled level")
    if abs(float(np.max(tail) - np.min(tail))) > 0.02 * abs(dc):
        raise MeasureError("step response has not settled")
    sign = 1.0 if dc > 0 else -1.0
    peak = int(np.argmax(sign * pulse))
    cursors = []
    for k in range(-2, count + 1):
        index = peak + k * shift
        cursors.append(float(pulse[index]) if 0 <= index < pulse.size else 0.0)
    return cursors, dc, 2


def isi_percent(time, value, t_step, ui=UI):
    """Sum of the magnitudes of every cursor but the main one, over the DC level."""
    cursors, dc, main = step_cursors(time, value, t_step, ui)
    others = sum(abs(c) for k, c in enumerate(cursors) if k != main)
    return 100.0 * others / abs(dc)


def step_gain(time, output, source, t_step):
    """Settled step of output over settled step of source, with its sign."""
    _, out_dc, _ = step_cursors(time, output, t_step)
    _, in_dc, _ = step_cursors(time, source, t_step)
    return out_dc / in_dc


def cmrr_db(differential_gain, common_to_differential_gain):
    """Differential gain over common-mode-to-differential gain, in dB."""
    if differential_gain <= 0:
        raise MeasureError("no differential gain")
    if common_to_differential_gain <= 0:
        raise MeasureError("common-mode-to-differential gain must be positive")
    return 20.0 * math.log10(differential_gain / common_to_differential_gain)


def offset_outputs(log, marker="offset"):
    """Output difference after each marked op in an ngspice log, by step name.

    The deck echoes "MARKER NAME" and then prints one expression, so the log
    holds pairs of lines like "offset n1" and "v(rxp)-v(rxn) = 1.5e-03". A
    marker without a printed value or a name given twice raises MeasureError."""
    values = {}
    lines = log.splitlines()
    for number, line in enumerate(lines):
        words = line.split()
        if len(words) != 2 or words[0] != marker:
            continue
        name = words[1]
        if name in values:
            raise MeasureError(f"offset step {name} twice in the log")
        following = lines[number + 1] if number + 1 < len(lines) else ""
        match = re.fullmatch(r"\s*\S+\s*=\s*(\S+)\s*", following)
        if not match:
            raise MeasureError(f"offset step {name} has no printed value")
        try:
            values[name] = float(match[1])
        except ValueError:
            raise MeasureError(f"offset step {name}: {match[1]!r} is not a number") from None
    if not values:
        raise MeasureError("no offset steps in the log")
    return values


def offset_sigma(outputs, devices, gain, step, sigma_one_fin):
    """Input-referred offset sigma from the output moved by a threshold step on each device.

    outputs maps "nominal" and every device name to the output difference,
    devices is a list of (name, nfin), and each device's threshold sigma is
    sigma_one_fin / sqrt(nfin). The shifts are independent, so their
    input-referred parts add in power."""
    if gain <= 0 or step <= 0:
        raise MeasureError("gain and step must be positive")
    if "nominal" not in outputs:
        raise MeasureError("no nominal output")
    if not devices:
        raise MeasureError("no devices")
    total = 0.0
    for name, nfin in devices:
        if name not in outputs:
            raise MeasureError(f"no offset step for {name}")
        sensitivity = (outputs[name] - outputs["nominal"]) / step / gain
        total += (sensitivity * sigma_one_fin / math.sqrt(nfin)) ** 2
    return math.sqrt(total)


def rejection_db(pad, rep):
    """Own signal at the pad over the residual pad - rep, both as rms about their mean, in dB.

    The static difference is taken off because the slicer offset trim removes it."""
    pad = np.asarray(pad, dtype=float)
    rep = np.asarray(rep, dtype=float)
    if pad.shape != rep.shape or pad.size < 10:
        raise MeasureError("pad and rep must be equal-length records")
    own = pad - np.mean(pad)
    residual = (pad - rep) - np.mean(pad - rep)
    own_rms = float(np.sqrt(np.mean(own ** 2)))
    residual_rms = float(np.sqrt(np.mean(residual ** 2)))
    if own_rms <= 0:
        raise MeasureError("no own signal at the pad")
    if residual_rms <= 0:
        raise MeasureError("residual is exactly zero")
    return 20.0 * np.log10(own_rms / residual_rms)


def best_code(rows, key="rejection_db"):
    """Row with the highest figure; ties keep the first row."""
    if not rows:
        raise MeasureError("no codes to choose from")
    best = rows[0]
    for row in rows[1:]:
        if row[key] > best[key]:
            best = row
    return best
