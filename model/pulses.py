"""Pulse file of one corner: reading, checking and sampling its responses."""
import json
import math
import pathlib

import numpy as np

FORMAT = 3
NEIGHBOURS = ("n1a", "n1b", "n3a", "n3b")
FAR_LEVELS = {"far_high": 1, "far_low": -1}
DSK_CODES = 128


class PulseFileError(ValueError):
    pass


class Pulse:
    """A response sampled every step seconds, values[i] at origin + i * step, zero outside."""

    def __init__(self, values, step, origin=0.0):
        self.values = np.asarray(values, dtype=float)
        self.step = float(step)
        self.origin = float(origin)
        self.times = self.origin + self.step * np.arange(self.values.size)

    @property
    def end(self):
        return self.times[-1]

    def __call__(self, t):
        return np.interp(t, self.times, self.values, left=0.0, right=0.0)

    def __add__(self, other):
        return self.combine(other, 1.0, 1.0)

    def __sub__(self, other):
        return self.combine(other, 1.0, -1.0)

    def scaled(self, factor):
        return Pulse(self.values * factor, self.step, self.origin)

    def combine(self, other, a, b):
        if other.step != self.step or other.origin != self.origin or other.values.size != self.values.size:
            raise ValueError("pulses on different grids")
        return Pulse(a * self.values + b * other.values, self.step, self.origin)

    def shifted(self, delay):
        """The same response delay seconds later."""
        return Pulse(self.values, self.step, self.origin + delay)

    def causal(self):
        """The response from t = 0 on, with anything earlier dropped."""
        keep = self.times >= -1e-15
        return Pulse(self.values[keep], self.step, float(self.times[keep][0]))

    def start(self, fraction=0.02):
        """First time the response exceeds fraction of its peak, infinity for a flat one."""
        peak = np.max(np.abs(self.values))
        if not peak > 0:
            return math.inf
        return float(self.times[np.argmax(np.abs(self.values) > fraction * peak)])


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise PulseFileError(f"{where} is not a number")
    if not math.isfinite(value):
        raise PulseFileError(f"{where} is not finite")
    return float(value)


def _array(value, where, length=None):
    if not isinstance(value, list) or len(value) < 2:
        raise PulseFileError(f"{where} is not a list of samples")
    values = np.array([_number(item, f"{where}[{index}]") for index, item in enumerate(value)])
    if length is not None and values.size != length:
        raise PulseFileError(f"{where} holds {values.size} samples, expected {length}")
    return values


def _get(table, key, where):
    if not isinstance(table, dict) or key not in table:
        raise PulseFileError(f"{where} has no '{key}'")
    return table[key]


def _code(value, where, low, high):
    if isinstance(value, bool) or not isinstance(value, int) or not low <= value <= high:
        raise PulseFileError(f"{where} must be an integer in {low}..{high}")
    return value


def parse(data):
    """Checked contents of a pulse file as plain Python and numpy values."""
    if not isinstance(data, dict):
        raise PulseFileError("pulse file does not hold a table")
    version = _get(data, "format", "pulse file")
    if version != FORMAT:
        raise PulseFileError(f"pulse file format {version!r}, this model reads {FORMAT}")
    ui = _number(_get(data, "ui", "pulse file"), "ui")
    step = _number(_get(data, "step", "pulse file"), "step")
    if not 0 < step <= ui / 8:
        raise PulseFileError(f"time step {step:g} s is not a fraction of the UI")
    pre = _number(_get(data, "pre_ui", "pulse file"), "pre_ui")
    corner = _get(data, "corner", "pulse file")
    if not isinstance(corner, str) or not corner:
        raise PulseFileError("corner is not a name")

    # every pulse on one grid
    pulses = _get(data, "pulses", "pulse file")
    far = _array(_get(pulses, "far", "pulses"), "pulses.far")
    length = far.size
    origin = -pre * ui
    neighbours = {name: _array(_get(_get(pulses, "neighbours", "pulses"), name, "pulses.neighbours"),
                               f"pulses.neighbours.{name}", length) for name in NEIGHBOURS}
    echo = _array(_get(pulses, "echo", "pulses"), "pulses.echo", length)
    echo_edge = _array(_get(pulses, "echo_edge", "pulses"), "pulses.echo_edge", length)
    residual_table = _get(pulses, "residual", "pulses")
    edge_table = _get(pulses, "residual_edge", "pulses")
    codes_table = _get(data, "replica_codes", "pulse file")
    levels = _get(data, "levels", "pulse file")
    residual_levels = _get(levels, "residual", "levels")
    if not isinstance(residual_table, dict) or not residual_table:
        raise PulseFileError("pulses.residual is empty")
    residuals = {}
    for name, values in residual_table.items():
        code = _get(codes_table, name, "replica_codes")
        key = (_code(_get(code, "rep_str", f"replica_codes.{name}"), f"replica_codes.{name}.rep_str", 0, 31),
               _code(_get(code, "rep_slew", f"replica_codes.{name}"), f"replica_codes.{name}.rep_slew", 0, 3))
        if key in residuals:
            raise PulseFileError(f"two residual pulses at rep_str {key[0]}, rep_slew {key[1]}")
        residuals[key] = (_array(values, f"pulses.residual.{name}", length),
                          _array(_get(edge_table, name, "pulses.residual_edge"), f"pulses.residual_edge.{name}", length),
                          _number(_get(residual_levels, name, "levels.residual"), f"levels.residual.{name}"))

    # replica: two strengths at one slew and every slew at one strength
    strengths = sorted({key[0] for key in residuals})
    slews = {key[1] for key in residuals}
    if len(strengths) < 2:
        raise PulseFileError("residual pulses at two strength codes are needed")
    base = strengths[0]
    for slew in range(4):
        if (base, slew) not in residuals:
            raise PulseFileError(f"no residual pulse at rep_str {base}, rep_slew {slew}")
    pairs = [slew for slew in slews if sum(1 for key in residuals if key[1] == slew) >= 2]
    if not pairs:
        raise PulseFileError("no slew code has residual pulses at two strengths")

    # the base code's own response with the far end held at each rail
    far_table = _get(pulses, "residual_far", "pulses")
    far_edge_table = _get(pulses, "residual_far_edge", "pulses")
    far_levels = _get(data, "far_levels", "pulse file")
    residual_far = {}
    for name, level in FAR_LEVELS.items():
        entry = _get(far_levels, name, "far_levels")
        if _get(entry, "level", f"far_levels.{name}") != level:
            raise PulseFileError(f"far_levels.{name}.level must be {level}")
        reference = _get(entry, "reference", f"far_levels.{name}")
        code = _get(codes_table, name, "replica_codes")
        key = (_code(_get(code, "rep_str", f"replica_codes.{name}"), f"replica_codes.{name}.rep_str", 0, 31),
               _code(_get(code, "rep_slew", f"replica_codes.{name}"), f"replica_codes.{name}.rep_slew", 0, 3))
        if reference not in residual_table or key not in residuals:
            raise PulseFileError(f"far_levels.{name} refers to {reference!r}, which has no residual pulse")
        if _get(codes_table, reference, "replica_codes") != code:
            raise PulseFileError(f"far_levels.{name} and its reference {reference!r} differ in replica codes")
        residual_far[level] = (key, _array(_get(far_table, name, "pulses.residual_far"),
                                           f"pulses.residual_far.{name}", length),
                               _array(_get(far_edge_table, name, "pulses.residual_far_edge"),
                                      f"pulses.residual_far_edge.{name}", length))

    # noise, clock tables and slicer trips
    noise = _get(data, "noise", "pulse file")
    noise_rms = _number(_get(noise, "rms", "noise"), "noise.rms")
    if not noise_rms > 0:
        raise PulseFileError("noise.rms must be positive")
    clock = _get(data, "clock", "pulse file")
    delays = []
    for name in ("delay_ck0", "delay_ck180"):
        table = _get(clock, name, "clock")
        if not isinstance(table, list) or len(table) != DSK_CODES:
            raise PulseFileError(f"clock.{name} must list {DSK_CODES} codes")
        delays.append([None if value is None else _number(value, f"clock.{name}[{code}]")
                       for code, value in enumerate(table)])
    for code in range(DSK_CODES):
        if (delays[0][code] is None) != (delays[1][code] is None):
            raise PulseFileError(f"clock tables disagree on whether code {code} runs")
    if all(value is None for value in delays[0]):
        raise PulseFileError("no deskew code carries a running clock")
    # codes whose delays were simulated; the rest of the table is interpolated
    measured = _get(clock, "measured_codes", "clock")
    if not isinstance(measured, list) or not measured:
        raise PulseFileError("clock.measured_codes must list the codes simulated")
    measured = [_code(code, "clock.measured_codes", 0, DSK_CODES - 1) for code in measured]
    if measured != sorted(set(measured)):
        raise PulseFileError("clock.measured_codes must rise")
    # pad crossings, which line the near-end aggressors up with the own driver
    timing = _get(data, "timing", "pulse file")
    pad_table = _get(timing, "pad_delay", "timing")
    pad_delay = {name: _number(_get(pad_table, name, "timing.pad_delay"), f"timing.pad_delay.{name}")
                 for name in ("own", "far") + NEIGHBOURS}
    if any(abs(value) > ui for value in pad_delay.values()):
        raise PulseFileError("a pad delay in timing.pad_delay exceeds one UI")

    slicers = _get(data, "slicers", "pulse file")
    trim_codes = _get(slicers, "trim_codes", "slicers")
    if not isinstance(trim_codes, list) or len(trim_codes) < 2:
        raise PulseFileError("slicers.trim_codes needs two codes or more")
    trim_codes = [_code(code, "slicers.trim_codes", -32, 31) for code in trim_codes]
    if trim_codes != sorted(set(trim_codes)):
        raise PulseFileError("slicers.trim_codes must rise")
    trips = _get(slicers, "trip", "slicers")
    if not isinstance(trips, list) or len(trips) != 2:
        raise PulseFileError("slicers.trip needs one row per slicer")
    trips = [[_number(value, f"slicers.trip[{row}]") for value in trips[row]] for row in range(2)]
    if any(len(row) != len(trim_codes) for row in trips):
        raise PulseFileError("slicers.trip rows must match trim_codes")
    # trip going up less trip going down; the model takes it, so a file without it fails
    bands = _get(slicers, "hysteresis", "slicers")
    if not isinstance(bands, list) or len(bands) != 2 or not all(isinstance(row, list) for row in bands):
        raise PulseFileError("slicers.hysteresis needs one row per slicer")
    bands = [[_number(value, f"slicers.hysteresis[{row}]") for value in bands[row]] for row in range(2)]
    if any(len(row) != len(trim_codes) for row in bands):
        raise PulseFileError("slicers.hysteresis rows must match trim_codes")

    return dict(
        corner=corner, vdd=_number(_get(data, "vdd", "pulse file"), "vdd"),
        wire_scale=_number(_get(data, "wire_scale", "pulse file"), "wire_scale"),
        ui=ui, step=step, origin=origin,
        far=Pulse(far, step, origin), echo=Pulse(echo, step, origin), echo_edge=Pulse(echo_edge, step, origin),
        neighbours={name: Pulse(values, step, origin) for name, values in neighbours.items()},
        residuals={key: (Pulse(values, step, origin), Pulse(edge, step, origin), level)
                   for key, (values, edge, level) in residuals.items()},
        residual_far={level: (key, Pulse(values, step, origin), Pulse(edge, step, origin))
                      for level, (key, values, edge) in residual_far.items()},
        silent=_number(_get(levels, "silent", "levels"), "levels.silent"),
        echo_level=_number(_get(levels, "echo", "levels"), "levels.echo"),
        noise_rms=noise_rms, pad_delay=pad_delay, delays=delays, measured_codes=measured,
        trim_codes=trim_codes, trips=trips,
        hysteresis=bands,
        mismatch=str(data.get("mismatch", "")),
    )


def load(path):
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise PulseFileError(f"cannot read pulse file {path}: {error}") from None
    try:
        # NaN and Infinity are not JSON; refuse them as the parser meets them
        data = json.loads(text, parse_constant=lambda name: (_ for _ in ()).throw(
            PulseFileError(f"{path} holds {name}")))
    except json.JSONDecodeError as error:
        raise PulseFileError(f"{path} is not valid JSON: {error}") from None
    return parse(data)
