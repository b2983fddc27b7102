#!/usr/bin/env python3
"""Transmitter block bench: PRBS words through serialiser and driver, bits read at the pad."""
import argparse
import json
import pathlib
import re
import sys

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))

import corner  # noqa: E402
import tx_stimulus  # noqa: E402

CELLS = ["clk_buf", "clk_div2", "ser_latch", "ser_mux2", "pre_drv", "sst_leg"]
LEVELS = ["spice/serialiser.sp", "spice/driver.sp", "spice/tx.sp"]
WORDS = 40
SEED = 0x5B

# driver limits: 50 ohm within 20 %, serialiser and driver power at tt_25c
RT_NOMINAL = 50.0
RT_TOLERANCE = 0.20
SERIALISER_BUDGET = 2.0e-3
DRIVER_BUDGET = 2.6e-3


class BenchError(RuntimeError):
    pass


def prbs7(count, seed=SEED):
    """x^7 + x^6 + 1, one bit per shift, seed must be non-zero."""
    state = seed & 0x7F
    if not state:
        raise ValueError("PRBS-7 seed must be non-zero")
    bits = []
    for _ in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits.append(new)
    return bits


def includes():
    lines = []
    for cell in CELLS:
        path = ROOT / "build" / "xschem" / f"{cell}.spice"
        if not path.exists():
            raise BenchError(f"missing {path.relative_to(ROOT)}: run make netlist")
        lines.append(f".include {path}")
    for level in LEVELS:
        lines.append(f".include {ROOT / level}")
    return "\n".join(lines) + "\n"


def measured(log, name):
    found = re.findall(rf"^{name} = (\S+)", log, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"no single value of {name} in the log")
    return float(found[0])


# output resistance

def resistance_deck(corner_name):
    return "\n".join([
        "tx driver output resistance",
        corner.header(corner_name) + includes(),
        "Vdd vdd 0 {vdd}",
        "Rdq_up vdd dq 500",
        "Rdq_down dq 0 1e12",
        "Ridle_up vdd idle 1e12",
        "Ridle_down idle 0 500",
        "Xdrv dq idle pad vdd 0 sst_driver",
        "Vpad pad 0 {vdd/2}",
        ".control",
        "op",
        "let rt_high = 0.5*v(vdd)/i(vpad)",
        'echo "rt_high = $&rt_high"',
        "alter rdq_up resistance = 1e12",
        "alter rdq_down resistance = 500",
        "op",
        "let rt_low = -0.5*v(vdd)/i(vpad)",
        'echo "rt_low = $&rt_low"',
        "alter ridle_up resistance = 500",
        "alter ridle_down resistance = 1e12",
        "op",
        "let idle_current = i(vpad)",
        'echo "idle_current = $&idle_current"',
        "alter vpad dc = 0",
        "op",
        "let rt_idle = 0.5*v(vdd)/i(vpad)",
        'echo "rt_idle = $&rt_idle"',
        ".endc",
        ".end",
    ]) + "\n"


# transient

def transient_deck(corner_name, bits, vdd, split):
    plan = tx_stimulus.stimulus(bits, vdd)
    begin = plan["first_bit_time"] - tx_stimulus.UI / 2
    end = begin + 256 * tx_stimulus.UI
    txd = " ".join(f"txd{index}" for index in range(8))
    lines = ["tx block transient", corner.header(corner_name) + includes()]
    if split:
        # same netlist as the tx level, with the driver on its own supply
        lines += ["Vdd_ser vdd_ser 0 {vdd}", "Vdd_drv vdd_drv 0 {vdd}",
                  f"Xser {txd} ck_tx6 dq ck_tx1g5 ck_tx750 vdd_ser 0 serialiser",
                  "Xdrv dq tx_idle pad vdd_drv 0 sst_driver",
                  "Cw_dq dq 0 {1f*wire_scale*cap_scale}"]
        supplies = ["vdd_ser", "vdd_drv"]
        plan["ic"] = [line.replace("xtx.xser.", "xser.") for line in plan["ic"]]
    else:
        lines += ["Vdd_tx vdd_tx 0 {vdd}",
                  f"Xtx {txd} ck_tx6 tx_idle pad dq ck_tx1g5 ck_tx750 vdd_tx 0 tx"]
        supplies = ["vdd_tx"]
    lines += [
        "* replica pre-driver and its wire on dq, logic clock inputs",
        "Cload_dq dq 0 {3f*cap_scale}",
        "Cload_1g5 ck_tx1g5 0 {2f*cap_scale}",
        "Cload_750 ck_tx750 0 {2f*cap_scale}",
        "* pad, ESD and a 50 ohm far end at mid-rail",
        "Cpad pad 0 {150f*cap_scale}",
        "Rterm pad mid {50*res_scale}",
        "Vmid mid 0 {vdd/2}",
        "Vidle idle_src 0 0",
        "Ridle idle_src tx_idle 500",
    ]
    lines += plan["lines"] + plan["ic"]

    # The DC point fails at ss_m20c without a shunt, because the off stacks of the latches
    # float at -20 C. A 1 Gohm shunt on every node draws under 1 nA.
    lines += [".options rshunt=1e9"]
    saved = " ".join(f"i({supply})" for supply in supplies)
    lines += [f".save v(pad) v(dq) {saved}", ".control", f"tran 1p {plan['stop']:.5e}",
              "set wr_singlescale", "set wr_vecnames", "wrdata pad.dat v(pad)"]
    for supply in supplies:
        lines += [f"meas tran i_{supply} avg i({supply}) from={begin:.5e} to={end:.5e}",
                  f'echo "i_{supply} = $&i_{supply}"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", plan, supplies


def read_wave(path):
    if not path.exists():
        raise BenchError(f"no waveform file {path}")
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] < 2 or data.shape[0] < 100:
        raise BenchError(f"garbled waveform file {path}")
    return data[:, 0], data[:, 1]


def run_corner(corner_name, folder, split=False):
    vdd = corner.condition(corner_name)["vdd"]
    bits = prbs7(WORDS * tx_stimulus.WORD_BITS)
    result = dict(corner=corner_name, bits=len(bits))

    log = corner.run(resistance_deck(corner_name), folder / "resistance")
    for name in ("rt_high", "rt_low", "rt_idle", "idle_current"):
        result[name] = measured(log, name)

    deck, plan, supplies = transient_deck(corner_name, bits, vdd, split)
    log = corner.run(deck, folder / ("split" if split else "transient"))
    times, pad = read_wave(folder / ("split" if split else "transient") / "pad.dat")
    received, phase, margin = tx_stimulus.recover_bits(times, pad, plan["first_bit_time"], len(bits), vdd / 2)
    result.update(errors=tx_stimulus.compare_bits(bits, received), phase=phase, margin=margin)
    for supply in supplies:
        result[f"power_{supply}"] = -measured(log, f"i_{supply}") * vdd
    return result


def verdict(result):
    failures = []
    if result["errors"]:
        failures.append(f"{result['errors']} bit errors")
    for name in ("rt_high", "rt_low", "rt_idle"):
        if abs(result[name] / RT_NOMINAL - 1) > RT_TOLERANCE:
            failures.append(f"{name} {result[name]:.1f} ohm")
    if "power_vdd_ser" in result and result["corner"] == "tt_25c":
        if result["power_vdd_ser"] > SERIALISER_BUDGET:
            failures.append(f"serialiser power {result['power_vdd_ser'] * 1e3:.2f} mW")
        if result["power_vdd_drv"] > DRIVER_BUDGET:
            failures.append(f"driver power {result['power_vdd_drv'] * 1e3:.2f} mW")
    return failures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", help="corner name, repeatable; all four by default")
    parser.add_argument("--split", action="store_true", help="serialiser and driver on separate supplies")
    args = parser.parse_args()
    names = args.corner or list(corner.corners())
    status = 0
    for name in names:
        folder = ROOT / "build" / "runs" / "tx" / name
        try:
            result = run_corner(name, folder, args.split)
        except (RuntimeError, ValueError) as error:
            print(f"{name}: FAIL {error}")
            status = 1
            continue
        failures = verdict(result)
        (folder / "result.json").write_text(json.dumps(result, indent=1) + "\n")
        print(f"{name}: {'FAIL ' + '; '.join(failures) if failures else 'pass'} {json.dumps(result)}")
        status |= bool(failures)
    return status


if __name__ == "__main__":
    sys.exit(main())
