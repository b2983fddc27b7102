"""Reading the pad's IBIS tables back, and the figures taken from them."""
import pathlib
import re

import numpy as np

IV_KEYWORDS = ("pulldown", "pullup", "gnd_clamp", "power_clamp")
WAVE_KEYWORDS = ("rising_waveform", "falling_waveform")
POWER_REFERENCED = ("pullup", "power_clamp")
COLUMNS = ("typ", "min", "max")


class IbisError(ValueError):
    pass


# reading

def keyword_name(line):
    match = re.match(r"\[([^\]]+)\]\s*(.*)$", line)
    if not match:
        raise IbisError(f"not a keyword line: {line!r}")
    return re.sub(r"[\s_]+", "_", match.group(1).strip()).lower(), match.group(2).strip()


SCALES = {"": 1.0, "T": 1e12, "G": 1e9, "M": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15}


def number(text):
    """A number as IBIS writes it, with an optional scale letter (250.9f) and no unit."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([TGMkmunpf]?)", text)
    if not match:
        raise IbisError(f"{text!r} is not a number")
    return float(match.group(1)) * SCALES[match.group(2)]


def table_rows(lines, keyword):
    """Rows of four numbers (abscissa, typ, min, max), strictly rising in the first."""
    rows = []
    for line in lines:
        words = line.split()
        if len(words) != 4:
            raise IbisError(f"[{keyword}] row {line!r} does not hold four numbers")
        rows.append([number(word) for word in words])
    if len(rows) < 2:
        raise IbisError(f"[{keyword}] holds {len(rows)} rows")
    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) <= 0):
        raise IbisError(f"[{keyword}] is not in rising order of its first column")
    return table


def waveform(lines, keyword):
    settings = {}
    rows = []
    for line in lines:
        match = re.match(r"([A-Za-z_]+)\s*=\s*(\S+)\s*$", line)
        if match:
            settings[match.group(1).lower()] = number(match.group(2))
        else:
            rows.append(line)
    for name in ("r_fixture", "v_fixture", "v_fixture_min", "v_fixture_max"):
        if name not in settings:
            raise IbisError(f"[{keyword}] gives no {name}")
    fixture = [settings["v_fixture"], settings["v_fixture_min"], settings["v_fixture_max"]]
    return dict(r_fixture=settings["r_fixture"], v_fixture=fixture, table=table_rows(rows, keyword))


def ramp(lines):
    found = {}
    for line in lines:
        words = line.split()
        if words[0] in ("dV/dt_r", "dV/dt_f"):
            if len(words) != 4:
                raise IbisError(f"[Ramp] row {line!r} does not hold three ratios")
            ratios = []
            for word in words[1:]:
                parts = word.split("/")
                if len(parts) != 2:
                    raise IbisError(f"[Ramp] entry {word!r} is not dV/dt")
                ratios.append((number(parts[0]), number(parts[1])))
            found["rising" if words[0].endswith("r") else "falling"] = ratios
        elif not re.match(r"R_load\s*=", line):
            raise IbisError(f"[Ramp] row {line!r} is not understood")
    if set(found) != {"rising", "falling"}:
        raise IbisError("[Ramp] needs dV/dt_r and dV/dt_f")
    return found


def blocks(text):
    """(keyword, argument, content lines) in file order, with comments and blank lines dropped."""
    found = []
    for raw in text.splitlines():
        line = raw.split("|", 1)[0].rstrip()
        if not line.strip():
            continue
        if line.startswith("["):
            name, argument = keyword_name(line)
            found.append([name, argument, []])
        elif not found:
            raise IbisError(f"text before the first keyword: {line!r}")
        else:
            found[-1][2].append(line.strip())
    return found


def parameters(lines):
    values = {}
    for line in lines:
        words = line.split()
        values[words[0].lower()] = words[1:]
    return values


def read(source):
    """Models of an IBIS file as written by the generator: per model its type, C_comp,
    I-V tables, ramp and V-t tables, and the file's voltage range."""
    text = pathlib.Path(source).read_text() if isinstance(source, pathlib.Path) else source
    models = {}
    current = None
    voltage_range = None
    ended = False
    for name, argument, lines in blocks(text):
        if name == "end":
            ended = True
            break
        if name == "model":
            if not argument or argument in models:
                raise IbisError(f"[Model] {argument!r} is unnamed or repeated")
            current = dict(name=argument, tables={}, waveforms=[], ramp=None)
            models[argument] = current
            values = parameters(lines)
            if "model_type" not in values or "c_comp" not in values:
                raise IbisError(f"[Model] {argument} gives no Model_type or C_comp")
            current["model_type"] = values["model_type"][0]
            if len(values["c_comp"]) != 3:
                raise IbisError(f"[Model] {argument}: C_comp needs typ, min and max")
            current["c_comp"] = [number(word) for word in values["c_comp"]]
            continue
        if name in ("model_selector", "component", "end_model_selector"):
            current = None
            continue
        if name == "voltage_range" and current is not None:
            words = argument.split()
            if len(words) != 3:
                raise IbisError("[Voltage Range] needs typ, min and max")
            current["voltage_range"] = [number(word) for word in words]
            voltage_range = voltage_range or current["voltage_range"]
            continue
        if name in IV_KEYWORDS + WAVE_KEYWORDS + ("ramp",):
            if current is None:
                raise IbisError(f"[{name}] outside a [Model]")
            if name in IV_KEYWORDS:
                if name in current["tables"]:
                    raise IbisError(f"[{name}] repeated in {current['name']}")
                current["tables"][name] = table_rows(lines, name)
            elif name == "ramp":
                current["ramp"] = ramp(lines)
            else:
                entry = waveform(lines, name)
                entry["edge"] = name.split("_")[0]
                current["waveforms"].append(entry)
    if not ended:
        raise IbisError("no [End]")
    if not models:
        raise IbisError("no [Model]")
    for model in models.values():
        if "voltage_range" not in model:
            raise IbisError(f"[Model] {model['name']} gives no [Voltage Range]")
    return models


def table(model, keyword):
    if keyword not in model["tables"]:
        raise IbisError(f"[Model] {model['name']} has no [{keyword}]")
    return model["tables"][keyword]


def wave(model, edge, v_fixture):
    """The V-t table of one edge into the fixture at the typ voltage v_fixture."""
    found = [entry for entry in model["waveforms"]
             if entry["edge"] == edge and abs(entry["v_fixture"][0] - v_fixture) < 1e-6]
    if len(found) != 1:
        raise IbisError(f"[Model] {model['name']} has {len(found)} {edge} waveforms into {v_fixture:g} V")
    return found[0]


# pad figures

def pin_curve(rows, keyword, vdd):
    """(pin voltage, current into the pin) of one column of an I-V table, in rising pin voltage."""
    rows = np.asarray(rows, dtype=float)
    if rows.ndim != 2 or rows.shape[1] != 2 or rows.shape[0] < 2:
        raise IbisError(f"[{keyword}] column must be rows of (voltage, current)")
    voltage, current = rows[:, 0], rows[:, 1]
    if keyword in POWER_REFERENCED:
        voltage = vdd - voltage
    elif keyword not in IV_KEYWORDS:
        raise IbisError(f"unknown I-V keyword {keyword!r}")
    order = np.argsort(voltage)
    return voltage[order], current[order]


def slope_resistance(voltage, current, at):
    """Small-signal resistance at pin voltage at, from the two rows either side of it."""
    voltage = np.asarray(voltage, dtype=float)
    current = np.asarray(current, dtype=float)
    if voltage.size < 2 or voltage.shape != current.shape or np.any(np.diff(voltage) <= 0):
        raise IbisError("an I-V curve needs two or more rows in rising voltage")
    if not voltage[0] < at < voltage[-1]:
        raise IbisError(f"{at:g} V lies outside the curve")
    upper = int(np.searchsorted(voltage, at, side="right"))
    lower = upper - 1
    if voltage[lower] == at and lower > 0:
        lower -= 1
    slope = (current[upper] - current[lower]) / (voltage[upper] - voltage[lower])
    if not slope > 0:
        raise IbisError(f"the curve does not conduct forward at {at:g} V")
    return 1.0 / slope


def zero_crossing(voltage, current):
    """Pin voltage at which the current into the pin is zero: the open-circuit level."""
    voltage = np.asarray(voltage, dtype=float)
    current = np.asarray(current, dtype=float)
    if voltage.size < 2 or voltage.shape != current.shape:
        raise IbisError("an I-V curve needs two or more rows")
    exact = [float(voltage[k]) for k in np.flatnonzero(current == 0)]
    between = np.flatnonzero(current[:-1] * current[1:] < 0)
    crossings = exact + [float(voltage[k] - current[k] * (voltage[k + 1] - voltage[k]) / (current[k + 1] - current[k]))
                         for k in between]
    if len(crossings) != 1 or not current[0] * current[-1] < 0:
        raise IbisError("the curve must cross zero current exactly once")
    return crossings[0]


def receive_curve(gnd_rows, power_rows, vdd):
    """Sum of the two clamps as the pin sees them, on the [GND Clamp] voltages."""
    voltage, gnd = pin_curve(gnd_rows, "gnd_clamp", vdd)
    power_voltage, power = pin_curve(power_rows, "power_clamp", vdd)
    if voltage[0] < power_voltage[0] or voltage[-1] > power_voltage[-1]:
        inside = (voltage >= power_voltage[0]) & (voltage <= power_voltage[-1])
        voltage, gnd = voltage[inside], gnd[inside]
    if voltage.size < 2:
        raise IbisError("the clamp tables do not overlap")
    return voltage, gnd + np.interp(voltage, power_voltage, power)


def edge_times(time, voltage, rising):
    """Times at which an edge passes 20 % and 80 % of the way from its first level to its last."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.size < 3 or time.shape != voltage.shape or np.any(np.diff(time) <= 0):
        raise IbisError("a waveform needs three or more points in rising time")
    start, end = voltage[0], voltage[-1]
    swing = end - start
    if (swing > 0) != rising or swing == 0:
        raise IbisError(f"the waveform does not {'rise' if rising else 'fall'}")
    times = []
    for share in (0.2, 0.8):
        # distance past the level, positive once crossed
        past = (voltage - (start + share * swing)) * np.sign(swing)
        after = np.flatnonzero(past >= 0)
        k = int(after[0])
        if k == 0:
            raise IbisError("the waveform starts past its 20 % level")
        times.append(time[k - 1] + (time[k] - time[k - 1]) * (-past[k - 1]) / (past[k] - past[k - 1]))
    return times[0], times[1]


def ramp_rate(time, voltage, rising):
    """(dV, dt) of [Ramp]: 60 % of the swing and the time from 20 % to 80 %."""
    t20, t80 = edge_times(time, voltage, rising)
    return 0.6 * abs(voltage[-1] - voltage[0]), t80 - t20


def pulse_errors(reference, other):
    """Peak of each pulse, the peak's error and the largest error anywhere, both as a
    share of the reference's peak. The pulses share one time grid."""
    reference = np.asarray(reference, dtype=float)
    other = np.asarray(other, dtype=float)
    if reference.ndim != 1 or reference.shape != other.shape or reference.size < 2:
        raise IbisError("the pulses must be sampled on one grid")
    if not (np.all(np.isfinite(reference)) and np.all(np.isfinite(other))):
        raise IbisError("a pulse holds NaN or infinite values")
    peak = float(np.max(np.abs(reference)))
    if not peak > 0:
        raise IbisError("the reference pulse is flat")
    other_peak = float(np.max(np.abs(other)))
    return dict(peak=peak, other_peak=other_peak, peak_error=(other_peak - peak) / peak,
                shape_error=float(np.max(np.abs(other - reference))) / peak)
