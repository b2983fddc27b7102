#!/usr/bin/env python3
"""Slice clock latencies and rxd timing seen by the logic, for the flow's SDC."""
import argparse
import concurrent.futures
import json
import pathlib
import sys

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))

import corner  # noqa: E402
import lane  # noqa: E402
import measure  # noqa: E402
import rx_function  # noqa: E402
import serialiser_timing  # noqa: E402

CORNERS = ("ss_105c", "ss_m20c", "ff_m20c")
WIRE_SCALES = (1.0, 2.0)
RX_WORDS = 8
SER_CK1G5 = f"{serialiser_timing.SER}.ck1g5"


def first_rise_after(t, wave, threshold, start):
    rising = measure.edges(t, wave, threshold, rising=True)
    rising = rising[rising > start]
    if rising.size == 0:
        raise ValueError("no rising edge after the clock starts")
    return float(rising[0])


def rxd_delays(t, rxd, rises, threshold):
    """Shortest and longest delay from a clock rise to the rxd changes that follow it, over
    every bit and both directions, counting only changes after the first rise given."""
    rxd = np.asarray(rxd, dtype=float)
    rises = np.sort(np.asarray(rises, dtype=float))
    if rxd.ndim != 2 or rxd.shape[0] != len(t):
        raise ValueError("rxd must hold one column a bit on the time base")
    if rises.size == 0:
        raise ValueError("no clock rise to measure rxd from")
    delays = []
    for bit in range(rxd.shape[1]):
        for rising in (True, False):
            try:
                changes = measure.edges(t, rxd[:, bit], threshold, rising=rising)
            except ValueError:
                continue
            for moment in changes[changes > rises[0]]:
                delays.append(moment - rises[rises < moment][-1])
    if not delays:
        raise ValueError("rxd never changes after the clock starts")
    return float(min(delays)), float(max(delays))


def transmit_case(name, wire_scale, folder, netlist):
    """ck_tx1g5, ck_tx750 and the serialiser's ck1g5 from ck_tx6 edge 0."""
    vdd = corner.corners()[name]["vdd"]
    saved = serialiser_timing.SAVED + ["v(ck_tx750)", f"v({SER_CK1G5})"]
    deck = serialiser_timing.build_deck(corner.header(name, wire_scale), netlist, vdd)
    deck = deck.replace(" ".join(serialiser_timing.SAVED), " ".join(saved))
    corner.run(deck, folder, timeout=3600)
    t, waves = measure.read_wrdata(pathlib.Path(folder) / "timing.dat", saved, layout="single")
    clock = lane.TX_CLOCK
    edge = clock.edge_time(0)
    result = {"ck_tx1g5": lane.transmit_clock_delay(t, waves["v(ck_tx1g5)"], vdd)}
    for key, vector in (("ck_tx750", "v(ck_tx750)"), ("ser_ck1g5", f"v({SER_CK1G5})")):
        result[key] = first_rise_after(t, waves[vector], vdd / 2, clock.start) - edge
    return result


def receive_case(name, wire_scale, folder):
    """ck_rx1g5 and ck_rx750 from the first ck0 edge, and rxd changes after each ck_rx1g5 rise."""
    folder = pathlib.Path(folder).resolve()
    count = 8 * (RX_WORDS + 6)
    bits = rx_function.prbs.prbs(7, count, seed=rx_function.SEED)
    stop = rx_function.START + count * rx_function.UI
    body = rx_function.deck(bits, stop, "waves.txt")
    title, _, rest = body.partition("\n")
    corner.run(title + "\n" + corner.header(name, wire_scale) + rest, folder)
    vdd = corner.corners()[name]["vdd"]
    t, columns = rx_function.read_columns(folder / "waves.txt", 12)
    ck1g5, ck750, rxd = columns[:, 1], columns[:, 2], columns[:, 3:11]
    ck0_edge = rx_function.START + 0.5 * rx_function.UI
    rises = measure.edges(t, ck1g5, vdd / 2, rising=True)
    rises = rises[rises > ck0_edge]
    result = {"ck_rx1g5": float(rises[0] - ck0_edge),
              "ck_rx750": first_rise_after(t, ck750, vdd / 2, ck0_edge) - ck0_edge}

    result["rxd_min"], result["rxd_max"] = rxd_delays(t, rxd, rises[2:], vdd / 2)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", help="corner name, repeatable; the slow and fast corners by default")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at a time")
    parser.add_argument("--out", default=str(ROOT / "build" / "runs" / "flow_clocks"))
    args = parser.parse_args(argv)

    cells = sorted((ROOT / "build" / "xschem").glob("*.spice"))
    if not cells:
        print("flow clock delays failed: no leaf netlists in build/xschem, run make netlist", file=sys.stderr)
        return 1
    netlist = "".join(f".include {cell}\n" for cell in cells)
    folder = pathlib.Path(args.out)
    cases = [(name, scale) for name in (args.corner or CORNERS) for scale in WIRE_SCALES]

    def one(case):
        name, scale = case
        row = dict(corner=name, wire_scale=scale)
        try:
            row.update(transmit_case(name, scale, folder / f"tx_{name}_wire{scale:g}", netlist))
            row.update(receive_case(name, scale, folder / f"rx_{name}_wire{scale:g}"))
        except (RuntimeError, ValueError, OSError, lane.LaneError) as error:
            row["error"] = str(error)
        return row

    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        rows = list(pool.map(one, cases))

    folder.mkdir(parents=True, exist_ok=True)
    (folder / "results.json").write_text(json.dumps(rows, indent=1) + "\n")
    keys = ("ck_tx1g5", "ck_tx750", "ser_ck1g5", "ck_rx1g5", "ck_rx750", "rxd_min", "rxd_max")
    print("| Corner | Wires | " + " | ".join(f"{key} (ps)" for key in keys) + " |")
    print("|---|---|" + "---|" * len(keys))
    for row in rows:
        if "error" in row:
            print(f"| {row['corner']} | {row['wire_scale']:g} | error: {row['error']} |")
            continue
        print(f"| {row['corner']} | {row['wire_scale']:g} | "
              + " | ".join(f"{1e12 * row[key]:.1f}" for key in keys) + " |")
    return 1 if any("error" in row for row in rows) else 0


if __name__ == "__main__":
    sys.exit(main())
