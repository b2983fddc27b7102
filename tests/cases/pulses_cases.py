#!/usr/bin/env python3
"""Writes the synthetic pulse files of the model tests (python3 tests/cases/pulses_cases.py)."""
import copy
import json
import pathlib

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
UI = 1.0 / 12e9
STEP = UI / 20
PRE_UI = 2
POST_UI = 8
TIMES = np.arange(-PRE_UI * 20, POST_UI * 20 + 1) * STEP


def knots(points):
    """Piecewise-linear pulse through (time in UI, value in mV) knots, zero outside."""
    times = [UI * time for time, _ in points]
    values = [1e-3 * value for _, value in points]
    return np.interp(TIMES, times, values, left=0.0, right=0.0).round(12).tolist()


def synthetic():
    zero = [0.0] * TIMES.size
    far = knots([(0.5, 0), (1.5, 100), (2.5, 20), (3.5, -10), (4.5, 0)])
    residual = knots([(0.5, 0), (1.5, 10), (2.5, -4), (3.5, 0)])
    # the strength slope is zero here: both strengths give the same residual
    delays = [1.5 * UI + (code - 64) * 1e-12 for code in range(128)]
    dead = [None if code >= 120 else value for code, value in enumerate(delays)]
    return {
        "format": 3,
        "corner": "synthetic",
        "vdd": 0.7,
        "wire_scale": 1.0,
        "ui": UI,
        "step": STEP,
        "pre_ui": PRE_UI,
        "made_by": "tests/cases/pulses_cases.py",
        "mismatch": "none",
        "pulses": {
            "far": far,
            "neighbours": {"n1a": knots([(0.5, 0), (1.5, 3), (2.5, 0)]),
                           "n1b": knots([(0.75, 0), (1.75, -5), (2.75, 0)]),
                           "n3a": zero, "n3b": zero},
            "echo": knots([(0.5, 0), (1.5, 80), (2.5, 30), (3.5, 0)]),
            "echo_edge": zero,
            "residual": {"rep_str8_slew1": residual, "rep_str24_slew1": residual,
                         "rep_str8_slew0": residual, "rep_str8_slew2": residual, "rep_str8_slew3": residual},
            "residual_edge": {name: zero for name in ("rep_str8_slew1", "rep_str24_slew1", "rep_str8_slew0",
                                                      "rep_str8_slew2", "rep_str8_slew3")},
            # the far level leaves the own response alone here
            "residual_far": {"far_high": residual, "far_low": residual},
            "residual_far_edge": {"far_high": zero, "far_low": zero},
        },
        "own_reference": "dq rising through vdd/2",
        "replica_codes": {"rep_str8_slew1": {"rep_str": 8, "rep_slew": 1},
                          "rep_str24_slew1": {"rep_str": 24, "rep_slew": 1},
                          "rep_str8_slew0": {"rep_str": 8, "rep_slew": 0},
                          "rep_str8_slew2": {"rep_str": 8, "rep_slew": 2},
                          "rep_str8_slew3": {"rep_str": 8, "rep_slew": 3},
                          "far_high": {"rep_str": 8, "rep_slew": 1},
                          "far_low": {"rep_str": 8, "rep_slew": 1}},
        "far_levels": {"far_high": {"level": 1, "reference": "rep_str8_slew1", "far_driver_v": 0.7},
                       "far_low": {"level": -1, "reference": "rep_str8_slew1", "far_driver_v": 0.0}},
        "levels": {"silent": 0.0, "echo": 0.0,
                   "residual": {name: 0.0 for name in ("rep_str8_slew1", "rep_str24_slew1", "rep_str8_slew0",
                                                       "rep_str8_slew2", "rep_str8_slew3")}},
        "noise": {"rms": 1e-3, "band": [1e7, 1e11], "node": "v(rxp) - v(rxn)"},
        "timing": {"pad_delay": {name: 0.0 for name in ("own", "far", "n1a", "n1b", "n3a", "n3b")}},
        "clock": {"delay_ck0": dead, "delay_ck180": list(dead), "measured_codes": [0, 64, 119]},
        "slicers": {"trim_codes": [-32, 0, 31], "trip": [[-0.064, 0.0, 0.062], [-0.064, 0.0, 0.062]],
                    "hysteresis": [[0.0, 0.0, 0.0], [0.0, 0.0, 0.0]], "trip_span": 0.04},
    }


def main():
    good = synthetic()
    (HERE / "pulses_synthetic.json").write_text(json.dumps(good, indent=1) + "\n")

    text = json.dumps(good)
    (HERE / "pulses_truncated.json").write_text(text[:len(text) // 2])

    missing = copy.deepcopy(good)
    del missing["clock"]
    (HERE / "pulses_missing_clock.json").write_text(json.dumps(missing))

    # simulated deskew codes: none listed, and one that is not a code
    unmeasured = copy.deepcopy(good)
    del unmeasured["clock"]["measured_codes"]
    (HERE / "pulses_missing_measured.json").write_text(json.dumps(unmeasured))

    mismeasured = copy.deepcopy(good)
    mismeasured["clock"]["measured_codes"] = [0, "64", 119]
    (HERE / "pulses_garbled_measured.json").write_text(json.dumps(mismeasured))

    nan = copy.deepcopy(good)
    nan["pulses"]["far"][100] = float("nan")
    (HERE / "pulses_nan.json").write_text(json.dumps(nan))

    version = copy.deepcopy(good)
    version["format"] = 1
    (HERE / "pulses_wrong_version.json").write_text(json.dumps(version))

    untimed = copy.deepcopy(good)
    del untimed["timing"]["pad_delay"]["n3a"]
    (HERE / "pulses_missing_timing.json").write_text(json.dumps(untimed))

    short = copy.deepcopy(good)
    short["pulses"]["echo"] = short["pulses"]["echo"][:-3]
    (HERE / "pulses_short_echo.json").write_text(json.dumps(short))

    # slicer bands: a known one, none, a garbled entry and a short row
    banded = copy.deepcopy(good)
    banded["slicers"]["hysteresis"] = [[0.004, 0.010, 0.002], [0.001, -0.0008, 0.0]]
    (HERE / "pulses_band.json").write_text(json.dumps(banded))

    unbanded = copy.deepcopy(good)
    del unbanded["slicers"]["hysteresis"]
    (HERE / "pulses_missing_band.json").write_text(json.dumps(unbanded))

    garbled = copy.deepcopy(good)
    garbled["slicers"]["hysteresis"][1][2] = "4 mV"
    (HERE / "pulses_garbled_band.json").write_text(json.dumps(garbled))

    # own response against the far level: the far end high halves the residual's first
    # cursor and adds 4 mV to its edge term at 1.5 UI, the far end low leaves both alone
    far_held = copy.deepcopy(good)
    far_held["pulses"]["residual_far"]["far_high"] = knots([(0.5, 0), (1.5, 5), (2.5, -4), (3.5, 0)])
    far_held["pulses"]["residual_far_edge"]["far_high"] = knots([(0.5, 0), (1.5, 4), (2.5, 0)])
    (HERE / "pulses_far_level.json").write_text(json.dumps(far_held))

    unheld = copy.deepcopy(good)
    del unheld["pulses"]["residual_far"]
    (HERE / "pulses_missing_far_level.json").write_text(json.dumps(unheld))

    misheld = copy.deepcopy(good)
    misheld["replica_codes"]["far_low"] = {"rep_str": 24, "rep_slew": 1}
    (HERE / "pulses_far_level_code.json").write_text(json.dumps(misheld))

    short_band = copy.deepcopy(good)
    short_band["slicers"]["hysteresis"][0] = [0.0, 0.0]
    (HERE / "pulses_short_band.json").write_text(json.dumps(short_band))


if __name__ == "__main__":
    main()
