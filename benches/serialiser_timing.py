#!/usr/bin/env python3
"""Setup and hold of the serialiser's 2:1 stage at every corner, as drawn and with doubled wires."""
import argparse
import concurrent.futures
import json
import pathlib
import sys

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))

import characterise  # noqa: E402
import corner  # noqa: E402
import lane  # noqa: E402
import measure  # noqa: E402
import prbs  # noqa: E402
import tx_stimulus  # noqa: E402

UI = lane.UI
PERIOD = 2 * UI
WIRE_SCALES = (1.0, 2.0)
OWN_BITS = 64
LEVELS = ["spice/serialiser.sp", "spice/driver.sp", "spice/tx.sp"]

# inner nets of the 2:1 stage: each latch, its data and its output
SER = "xtx.xser"
LATCHES = {"even": ("even", "fa"), "odd": ("odd", "fx")}
SAVED = ["v(ck_tx1g5)", "v(dq)", f"v({SER}.ck6)", f"v({SER}.even)", f"v({SER}.odd)",
         f"v({SER}.fa)", f"v({SER}.fx)"]

# the first word reaches the 2:1 stage two ck6 periods before its bit 0 leaves the pad
LEAD = 2 * PERIOD


class TimingError(RuntimeError):
    pass


# measurement

def latch_timing(t, clock, data, latched, threshold, window):
    """Setup and hold of a latch that closes on the rising clock edge, and the bits it took wrong.

    Every crossing of data in window lies between two closing edges. Its setup is the time
    to the next one and its hold the time from the one before. The latch output is read at
    the falling clock edge after each closing edge, when it opens again, against the data
    at the closing edge. Returns the worst setup and hold, their means, the closing edges
    compared and the wrong bits."""
    t, clock = measure._trace(t, clock)
    _, data = measure._trace(t, data)
    _, latched = measure._trace(t, latched)
    start, stop = (float(edge) for edge in window)
    if not stop > start or start < t[0] or stop > t[-1]:
        raise ValueError(f"window ({start:g}, {stop:g}) is empty or leaves the record ({t[0]:g}, {t[-1]:g})")

    closing = measure.edges(t, clock, threshold, rising=True)
    closing = closing[(closing >= start) & (closing <= stop)]
    opening = measure.edges(t, clock, threshold, rising=False)
    if closing.size < 4:
        raise ValueError(f"{closing.size} closing clock edges in the window, at least 4 needed")
    changes = [measure.edges(t, data, threshold, rising=rising) for rising in (True, False)
               if np.any(data > threshold) and np.any(data < threshold)]
    if not changes:
        raise ValueError("the data never crosses the threshold")
    changes = np.sort(np.concatenate(changes))
    changes = changes[(changes > closing[0]) & (changes < closing[-1])]
    if changes.size < 2:
        raise ValueError(f"{changes.size} data changes between the closing edges, at least 2 needed")

    # setup to the next closing edge, hold from the one before
    after = np.searchsorted(closing, changes)
    setup = closing[after] - changes
    hold = changes - closing[after - 1]

    # bits taken: data at each closing edge against the output when the latch opens again
    wrong = 0
    compared = 0
    for edge in closing[:-1]:
        later = opening[opening > edge]
        if not later.size or later[0] > edge + PERIOD:
            raise ValueError(f"the clock does not fall within a period of its rise at {edge:g} s")
        taken = np.interp(edge, t, data) > threshold
        held = np.interp(later[0], t, latched) > threshold
        wrong += int(taken != held)
        compared += 1
    return dict(setup=float(setup.min()), hold=float(hold.min()), setup_mean=float(setup.mean()),
                hold_mean=float(hold.mean()), compared=compared, wrong=wrong)


def clock_delay(t, clock, threshold, source, window):
    """Mean delay of the clock's rising edges in window after the last rising source edge."""
    rising = measure.edges(t, clock, threshold, rising=True)
    rising = rising[(rising >= window[0]) & (rising <= window[1])]
    if rising.size < 2:
        raise ValueError(f"{rising.size} rising clock edges in the window")
    return float(np.mean((rising - source.edge_time(0)) % source.period))


def stage_timing(t, waves, vdd, window):
    """latch_timing of both 2:1 latches, named by their data."""
    clock = waves[f"v({SER}.ck6)"]
    result = {}
    for name, (data, latched) in LATCHES.items():
        figures = latch_timing(t, clock, waves[f"v({SER}.{data})"], waves[f"v({SER}.{latched})"], vdd / 2, window)
        result.update({f"{name}_{key}": value for key, value in figures.items()})
    return result


# deck

def own_bits():
    return prbs.prbs9(OWN_BITS + 24, seed=lane.OWN_SEED)


def stop_time():
    return tx_stimulus.first_bit_time(lane.TX_CLOCK) + (OWN_BITS + 2) * UI


def build_deck(header, netlist, vdd):
    """The transmitter started as in the lane: supply ramp, the dividers coming up by
    themselves, ck_tx6 and txd as the logic drives them, the pad into 50 ohm at mid-rail."""
    lines = ["niaplex serialiser 2:1 stage timing", header, netlist, characterise.levels_text(LEVELS)]
    lines.append(f"Vdd vdd 0 pwl(0 0 {lane.RAMP:.5e} {vdd})")
    lines.append(f"Vmid mid 0 pwl(0 0 {lane.RAMP:.5e} {vdd / 2})")
    lines.append("Xtx txd0 txd1 txd2 txd3 txd4 txd5 txd6 txd7 ck_tx6 tx_idle pad dq ck_tx1g5 ck_tx750 vdd 0 tx")
    lines.append("Vtx_idle tx_idle 0 0")
    lines.extend(lane.transmit_lines(own_bits(), vdd))

    # replica pre-driver on dq, logic clock inputs, pad and far end
    lines += ["Cload_dq dq 0 {3f*cap_scale}", "Cload_1g5 ck_tx1g5 0 {2f*cap_scale}",
              "Cload_750 ck_tx750 0 {2f*cap_scale}", "Xpad pad vdd 0 pad_esd",
              "Cw_pad pad 0 {1f*wire_scale*cap_scale}", "Rterm pad mid {50*res_scale}"]

    save = " ".join(SAVED)
    lines += [f".save {save}", ".options rshunt=1e9", ".control", "set wr_singlescale", "set wr_vecnames",
              f"tran 1p {stop_time():.4e} 0 1p uic", f"wrdata timing.dat {save}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_case(corner_name, wire_scale, folder, netlist):
    """One corner and wire scale: setup and hold of both latches, the start of ck_tx1g5 and of own bit 0 at dq."""
    vdd = corner.corners()[corner_name]["vdd"]
    deck = build_deck(corner.header(corner_name, wire_scale), netlist, vdd)
    corner.run(deck, folder, timeout=3600)
    return figures_of_run(folder, vdd)


def figures_of_run(folder, vdd):
    t, waves = measure.read_wrdata(pathlib.Path(folder) / "timing.dat", SAVED, layout="single")
    if t[-1] < stop_time() * 0.999:
        raise TimingError(f"the transient stopped at {t[-1]:g} s")
    clock = lane.TX_CLOCK
    first = tx_stimulus.first_bit_time(clock) - tx_stimulus.PAD_DELAY - UI / 2
    result = stage_timing(t, waves, vdd, (first - LEAD, t[-1] - UI))
    result["ck6_delay"] = clock_delay(t, waves[f"v({SER}.ck6)"], vdd / 2, clock, (first - LEAD, t[-1] - UI))

    # the lane's own checks of the start state and of the bits at dq
    result["failures"] = []
    try:
        result["ck_tx1g5_delay"] = lane.transmit_clock_delay(t, waves["v(ck_tx1g5)"], vdd)
    except lane.LaneError as error:
        result["failures"].append(str(error))
    try:
        own_start, polarity = lane.own_timing(t, waves["v(dq)"], vdd, own_bits(), (first + 2 * UI, t[-1] - UI))
        if polarity != 1:
            result["failures"].append("dq carries the own bits inverted")
        result["dq_bit0_delay"] = own_start - clock.edge_time(tx_stimulus.FIRST_BIT_EDGES)
    except lane.LaneError as error:
        result["failures"].append(str(error))
    return result


# table

def verdict(result):
    failures = [f"{result[f'{name}_wrong']} of {result[f'{name}_compared']} {name} bits taken wrong"
                for name in LATCHES if result[f"{name}_wrong"]]
    return failures + list(result.get("failures", []))


def picoseconds(row, name):
    return f"{1e12 * row[name]:.1f}" if name in row else "not measured"


def table(rows):
    lines = ["| Corner | Wires | Setup even (ps) | Hold even (ps) | Setup odd (ps) | Hold odd (ps) | "
             "Wrong bits | ck6 (ps) | ck_tx1g5 (ps) | dq bit 0 (ps) | Result |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        wires = "as drawn" if row["wire_scale"] == 1 else f"x{row['wire_scale']:g}"
        if "error" in row:
            lines.append(f"| {row['corner']} | {wires} |  |  |  |  |  |  |  |  | FAIL: {row['error']} |")
            continue
        status = "FAIL: " + "; ".join(row["failures"]) if row["failures"] else "pass"
        wrong = f"{row['even_wrong']}/{row['even_compared']}, {row['odd_wrong']}/{row['odd_compared']}"
        lines.append(f"| {row['corner']} | {wires} | {1e12 * row['even_setup']:.1f} | {1e12 * row['even_hold']:.1f} | "
                     f"{1e12 * row['odd_setup']:.1f} | {1e12 * row['odd_hold']:.1f} | {wrong} | {picoseconds(row, 'ck6_delay')} | "
                     f"{picoseconds(row, 'ck_tx1g5_delay')} | {picoseconds(row, 'dq_bit0_delay')} | {status} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", help="corner name, repeatable; all four by default")
    parser.add_argument("--wire-scale", type=float, action="append", help="repeatable; 1 and 2 by default")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at a time")
    parser.add_argument("--out", help="run folder")
    args = parser.parse_args(argv)

    cells = sorted((ROOT / "build" / "xschem").glob("*.spice"))
    if not cells:
        print("serialiser timing failed: no leaf netlists in build/xschem, run make netlist", file=sys.stderr)
        return 1
    netlist = "".join(f".include {cell}\n" for cell in cells)
    names = args.corner or list(corner.corners())
    scales = args.wire_scale or list(WIRE_SCALES)
    unknown = sorted(set(names) - set(corner.corners()))
    if unknown:
        print(f"serialiser timing failed: unknown corner {', '.join(unknown)}", file=sys.stderr)
        return 1
    folder = pathlib.Path(args.out) if args.out else ROOT / "build" / "runs" / "serialiser_timing"
    cases = [(name, scale) for name in names for scale in scales]

    def one(case):
        name, scale = case
        row = dict(corner=name, wire_scale=scale)
        try:
            row.update(run_case(name, scale, folder / f"{name}_wire{scale:g}", netlist))
            row["failures"] = verdict(row)
        except (RuntimeError, ValueError, OSError) as error:
            row["error"] = str(error).replace("|", "/")
        return row

    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        rows = list(pool.map(one, cases))

    text = table(rows)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "table.md").write_text(text)
    (folder / "results.json").write_text(json.dumps(rows, indent=1) + "\n")
    sys.stdout.write(text)
    print(f"table in {folder / 'table.md'}")
    failed = [row for row in rows if "error" in row or row["failures"]]
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
