#!/usr/bin/env python3
"""Own signal left by the replica: worst-case residual at the slicer input, rms rejection and edge timing."""
import argparse
import csv
import pathlib
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import corner  # noqa: E402
import hybrid_measure as measure  # noqa: E402
import prbs  # noqa: E402

ROOT = corner.ROOT
CELLS = ["hyb_div", "hyb_amp", "hyb_bias", "pad_esd", "pre_drv", "sst_leg"]
REPLICA_CELLS = ["rep_leg", "rep_leg2", "rep_leg4", "rep_leg8", "rep_leg16", "rep_leg36",
                 "rep_slew", "rep_load", "mid_ref"]
LEVELS = ["hybrid.sp", "driver.sp", "channel.sp", "bench_drivers.sp"]
UI = measure.UI
EDGE = 15e-12
START = 200e-12
STEP = 0.5e-12
MAX_STEP = "1p"
RUN = 8
PRBS_BITS = 32
PRBS_SETTLE = 4
SIGNALS = ["v(dq)", "v(pad)", "v(rep)", "v(rxp)", "v(rxn)"]


class CheckError(measure.MeasureError):
    pass


def pattern():
    """Zeros, a long run of ones, a long run of zeros, then PRBS-7: one clean rising
    and one clean falling step for the edge terms, then random data for the rms."""
    return [0] * RUN + [1] * RUN + [0] * RUN + prbs.prbs7(PRBS_BITS)


def includes(netlists, replica):
    paths = [ROOT / "build" / "xschem" / f"{cell}.spice" for cell in CELLS]
    paths += [netlists / f"{cell}.spice" for cell in REPLICA_CELLS]
    paths += [ROOT / "spice" / name for name in LEVELS] + [replica]
    for path in paths:
        if not path.is_file():
            raise FileNotFoundError(f"missing netlist {path}, run make netlist")
    return "".join(f".include {path}\n" for path in paths)


def data_pwl(bits):
    points = ["0 0"]
    level = 0
    for index, bit in enumerate(bits):
        edge_time = START + index * UI
        if bit != level:
            points.append(f"{edge_time:.4e} {{{level}*vdd}}")
            points.append(f"{edge_time + EDGE:.4e} {{{bit}*vdd}}")
            level = bit
    return " ".join(points)


def code_sources(strength, slew, enable):
    lines = [f"ven en 0 {{{int(enable)}*vdd}}"]
    lines += [f"vstr{k} str{k} 0 {{{(strength >> k) & 1}*vdd}}" for k in range(5)]
    lines += [f"vslew{k} slew{k} 0 {{{(slew >> k) & 1}*vdd}}" for k in range(2)]
    return "\n".join(lines)


def deck(corner_name, strength, slew, netlists, replica, enable=True):
    bits = pattern()
    stop = START + (len(bits) + 1) * UI
    return f"""replica check {corner_name} str {strength} slew {slew}
{corner.header(corner_name)}{includes(netlists, replica)}
vsupply vdd 0 {{vdd}}
vreplica vdd_rep 0 {{vdd}}
vhybrid vdd_hyb 0 {{vdd}}
vmid mid 0 {{vdd/2}}

* dq from the serialiser stand-in: 15 ps edges behind 200 ohm
vdata src 0 pwl({data_pwl(bits)})
rdq src dq 200
cdq dq 0 {{1f*wire_scale*cap_scale}}

* main driver, pad, victim line, silent far end, quiet neighbours
xdrv dq 0 pad vdd 0 sst_driver
xpad pad vdd 0 pad_esd
xline n1 pad n3 f1 farpad f3 channel3
xfar mid farpad vdd 0 far_end
rn1 n1 mid {{50*res_scale}}
rn3 n3 mid {{50*res_scale}}
rf1 f1 mid {{50*res_scale}}
rf3 f3 mid {{50*res_scale}}

{code_sources(strength, slew, enable)}
xrep dq en str0 str1 str2 str3 str4 slew0 slew1 rep vdd_rep 0 replica
xhyb pad rep rxp rxn vdd_hyb 0 hybrid
cslp rxp 0 3f
csln rxn 0 3f
cwp rxp 0 {{1f*wire_scale*cap_scale}}
cwn rxn 0 {{1f*wire_scale*cap_scale}}

.control
tran {MAX_STEP} {stop:.4e}
wrdata wave.txt {' '.join(SIGNALS)}
meas tran prep avg i(vreplica) from={START:.4e} to={stop:.4e}
echo "replica_ua = $&prep"
.endc
.end
"""


# measurement

def read_waves(folder):
    """Signals of one run on a uniform STEP grid: dq, pad, rep and rxp - rxn."""
    time, (dq, pad, rep, rxp, rxn) = measure.read_wrdata(pathlib.Path(folder) / "wave.txt", len(SIGNALS))
    if np.any(np.diff(time) <= 0):
        raise CheckError(f"{folder}: time does not rise")
    grid = np.arange(0.0, time[-1], STEP)
    return {"t": grid, "dq": np.interp(grid, time, dq), "pad": np.interp(grid, time, pad),
            "rep": np.interp(grid, time, rep), "out": np.interp(grid, time, rxp - rxn)}


def crossing(t, y, level, after, rising):
    """First time after `after` where y crosses level in the given direction."""
    sign = 1.0 if rising else -1.0
    above = sign * (y - level) >= 0
    index = np.nonzero(~above[:-1] & above[1:] & (t[1:] > after))[0]
    if index.size == 0:
        raise CheckError(f"no {'rising' if rising else 'falling'} crossing of {level:.3g} after {after:.4g}")
    i = index[0]
    return float(t[i] + (level - y[i]) * (t[i + 1] - t[i]) / (y[i + 1] - y[i]))


def dq_edges(t, dq):
    """Times of dq's first rise and first fall through its mid level."""
    middle = (float(np.max(dq)) + float(np.min(dq))) / 2
    rise = crossing(t, dq, middle, 0.0, True)
    fall = crossing(t, dq, middle, rise, False)
    return rise, fall


def edge_timing(t, y, reference, window=RUN * UI):
    """Delay of y's 50 % crossing after the reference time and its 20-80 % edge time,
    between the level just before the reference and the level a run later."""
    before = float(np.interp(reference, t, y))
    after = float(np.interp(reference + window - UI, t, y))
    rising = after > before
    if abs(after - before) < 1e-3:
        raise CheckError("the signal does not move at this edge")
    levels = [before + fraction * (after - before) for fraction in (0.2, 0.5, 0.8)]
    times = [crossing(t, y, level, reference, rising) for level in levels]
    return times[1] - reference, times[2] - times[0]


def steps(t, out, rise, fall, window=RUN * UI):
    """Rising and falling steps of out after the two dq edges, each from the level just
    before its edge, on a common grid from the edge on."""
    count = int(round(window / STEP))
    def cut(start):
        index = int(round(start / STEP))
        if index + count > out.size:
            raise CheckError("record ends inside the step window")
        return out[index:index + count] - out[index]
    return cut(rise), cut(fall)


def own_terms(rise, fall):
    """Pulse per symbol and edge term per transition from a rising and a falling step
    (sampled every STEP from the edge): the odd half scales with the symbol, the even
    half is added by every transition whatever its direction."""
    lag = int(round(UI / STEP))
    odd = (rise - fall) / 2
    even = (rise + fall) / 2
    pulse = (odd - np.concatenate([np.zeros(lag), odd[:-lag]])) / 2
    even = even - even[-1]
    return pulse, even


def own_spread(pulse, edge):
    """Largest minus smallest own signal over every symbol sequence, at the worst phase.

    Symbol o_k at lag k adds o_k * pulse(phase + k UI), and a change between o_{k+1} and
    o_k adds edge(phase + k UI). A two-state search along the lags counts an edge term
    of one sign once per transition, never for two neighbouring transitions of the same
    direction."""
    lag = int(round(UI / STEP))
    size = int(np.ceil(pulse.size / lag)) * lag
    pulse = np.concatenate([pulse, np.zeros(size - pulse.size)]).reshape(-1, lag)
    edge = np.concatenate([edge, np.zeros(size - edge.size)]).reshape(-1, lag)
    extremes = []
    for pick in (np.maximum, np.minimum):
        best = np.zeros((2, lag))
        for main, step in zip(pulse[::-1], edge[::-1]):
            low = pick(best[0], best[1] + step) - main
            high = pick(best[1], best[0] + step) + main
            best = np.array([low, high])
        extremes.append(pick(best[0], best[1]))
    return float(np.max(extremes[0] - extremes[1]))


def residual_peaks(rise, fall):
    """Largest residual within one UI after the settled level, for the rising and the
    falling step, each about its own final level (volts, signed)."""
    figures = []
    for step in (rise, fall):
        deviation = step - step[-1]
        figures.append(float(deviation[np.argmax(np.abs(deviation))]))
    return figures


def prbs_window(waves, rise):
    """Samples of the PRBS part after its settling bits."""
    start = rise + (2 * RUN + PRBS_SETTLE) * UI
    stop = start + (PRBS_BITS - PRBS_SETTLE) * UI
    mask = (waves["t"] >= start) & (waves["t"] < stop)
    return mask


def code_figures(low, high, strength):
    """Figures at one strength code, interpolated between runs at str 0 and str 31."""
    weight = strength / 31
    out = low["out"] + (high["out"] - low["out"]) * weight
    rep = low["rep"] + (high["rep"] - low["rep"]) * weight
    return figures(low["t"], low["dq"], low["pad"], rep, out)


def figures(t, dq, pad, rep, out):
    rise_time, fall_time = dq_edges(t, dq)
    rise, fall = steps(t, out, rise_time, fall_time)
    pulse, edge = own_terms(rise, fall)
    peak_rise, peak_fall = residual_peaks(rise, fall)
    mask = prbs_window({"t": t}, rise_time)
    return {"half_eye_mv": 500 * own_spread(pulse, edge),
            "rise_peak_mv": 1e3 * peak_rise, "fall_peak_mv": 1e3 * peak_fall,
            "swing_error_mv": 1e3 * float(rise[-1]),
            "rejection_db": measure.rejection_db(pad[mask], rep[mask]),
            "static_mv": 1e3 * float(np.mean(pad[mask] - rep[mask]))}


def timing(waves):
    t = waves["t"]
    rise, fall = dq_edges(t, waves["dq"])
    rows = {}
    for name in ("pad", "rep"):
        rows[name] = edge_timing(t, waves[name], rise) + edge_timing(t, waves[name], fall)
    return rows


def supply_figure(log, name):
    for line in log.splitlines():
        if line.startswith(f"{name} = "):
            return -float(line.split("=")[1])
    raise CheckError(f"no {name} in the log")


def best(rows, key="half_eye_mv"):
    """Row with the smallest figure; ties keep the first row."""
    if not rows:
        raise CheckError("no codes to choose from")
    return min(rows, key=lambda row: row[key])


def run_code(runs, corner_name, strength, slew, netlists, replica):
    folder = runs / f"{corner_name}_str{strength}_slew{slew}"
    log = corner.run(deck(corner_name, strength, slew, netlists, replica), folder)
    return folder, log


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt_25c", choices=list(corner.corners()))
    parser.add_argument("--slew", type=int, action="append", choices=range(4))
    parser.add_argument("--runs", default=str(ROOT / "build" / "runs" / "hybrid" / "replica"))
    parser.add_argument("--out", default=str(ROOT / "build" / "hybrid"))
    parser.add_argument("--netlists", default=str(ROOT / "build" / "xschem"), help="replica leaf netlists")
    parser.add_argument("--replica", default=str(ROOT / "spice" / "replica.sp"))
    parser.add_argument("--workers", type=int, default=2)
    args = parser.parse_args()
    runs = pathlib.Path(args.runs).resolve()
    netlists = pathlib.Path(args.netlists).resolve()
    replica = pathlib.Path(args.replica).resolve()
    slews = args.slew or [0, 1, 2, 3]

    # The replica node is linear in the number of legs that follow the data,
    # so the two end codes give every code by interpolation.
    jobs = {}
    with ThreadPoolExecutor(max_workers=args.workers) as pool:
        for slew in slews:
            for strength in (0, 31):
                jobs[slew, strength] = pool.submit(run_code, runs, args.corner, strength, slew, netlists, replica)
        results = {key: job.result() for key, job in jobs.items()}

    rows = []
    for slew in slews:
        low = read_waves(results[slew, 0][0])
        high = read_waves(results[slew, 31][0])
        for strength in range(32):
            rows.append({"slew": slew, "str": strength, **code_figures(low, high, strength)})
    top = best(rows)

    # check the interpolation at the best code with a direct run
    folder, log = run_code(runs, args.corner, top["str"], top["slew"], netlists, replica)
    waves = read_waves(folder)
    direct = figures(waves["t"], waves["dq"], waves["pad"], waves["rep"], waves["out"])
    edges = timing(waves)
    vdd = corner.corners()[args.corner]["vdd"]
    replica_uw = 1e6 * supply_figure(log, "replica_ua") * vdd

    out_dir = pathlib.Path(args.out)
    out_dir.mkdir(parents=True, exist_ok=True)
    with open(out_dir / f"replica_{args.corner}.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    lines = ["| Slew | Best str | Half-eye residual (mV) | Rising peak (mV) | Falling peak (mV) "
             "| Best str for rms | Rejection (dB) |", "|---|---|---|---|---|---|---|"]
    for slew in slews:
        mine = [row for row in rows if row["slew"] == slew]
        peak = best(mine)
        rms = measure.best_code(mine)
        lines.append(f"| {slew} | {peak['str']} | {peak['half_eye_mv']:.1f} | {peak['rise_peak_mv']:.1f} "
                     f"| {peak['fall_peak_mv']:.1f} | {rms['str']} | {rms['rejection_db']:.1f} |")
    lines += ["", "| Node | Rise delay (ps) | Rise 20-80 (ps) | Fall delay (ps) | Fall 20-80 (ps) |", "|---|---|---|---|---|"]
    for name, (rise_delay, rise_edge, fall_delay, fall_edge) in edges.items():
        lines.append(f"| {name} | {1e12 * rise_delay:.1f} | {1e12 * rise_edge:.1f} | {1e12 * fall_delay:.1f} "
                     f"| {1e12 * fall_edge:.1f} |")
    lines += ["", f"best_str = {top['str']}", f"best_slew = {top['slew']}",
              f"half_eye_mv = {top['half_eye_mv']:.1f}", f"half_eye_direct_mv = {direct['half_eye_mv']:.1f}",
              f"rejection_db = {top['rejection_db']:.1f}", f"rejection_direct_db = {direct['rejection_db']:.1f}",
              f"static_mv = {direct['static_mv']:.1f}", f"replica_uw = {replica_uw:.0f}"]
    text = "\n".join(lines) + "\n"
    (out_dir / f"replica_{args.corner}.md").write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
