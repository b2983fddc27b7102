#!/usr/bin/env python3
"""Slicer mismatch bench: offset trim and residual offset of both slicers over named mismatch samples."""
import argparse
import concurrent.futures
import os
import pathlib
import resource
import sys

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))

import corner  # noqa: E402
import idle_offset  # noqa: E402
import mismatch  # noqa: E402

PERIOD = 1 / 6e9
SEEDS = tuple(f"s{number:02d}" for number in range(1, 21))
PATHS = {"amp": "xhyb.xamp", "slicer0": "xsa0", "slicer1": "xsa1", "latch0": "xsr0", "latch1": "xsr1"}
CELLS = ("strongarm", "sr_latch", "hyb_amp", "hyb_bias", "hyb_div", "pad_esd", "ck_split",
         "pre_drv", "sst_leg", "rep_leg", "rep_leg2", "rep_leg4", "rep_leg8", "rep_leg16", "rep_leg36",
         "rep_slew", "rep_load", "mid_ref")

# trim search as the training logic runs it, a majority of 64 decisions a step
DECISIONS = 64
BITS = 6
SETTLE_EDGES = 2
TRIM_OHMS = 1000.0

# The transient's devices are silent, so the 64 decisions of a step agree unless the
# input sits on the trip point, where either answer leaves the code within one step of
# it. We take one decision a step, then one more deck checks that the code decides 1
# and code + 1 decides 0, at whichever of the two the search left untried (code + 1
# if it tried both). A slicer that fails the check has its whole search run again
# with 64 decisions a step.
STEP_DECISIONS = 1

# residual sweeps at the hybrid inputs (pad - rep), up and back down. After a checked
# search the trip lies within one step of zero, at most 4.4 mV here at ff_m20c.
FINE_SPAN = 0.02
COARSE_SPAN = 0.24
SWEEP_DECISIONS = 16

# the method before the shortening, kept for the check against it (--full)
FULL = dict(step_decisions=DECISIONS, fine_span=0.03, sweep_decisions=32, confirm=False)
SHORT = dict(step_decisions=STEP_DECISIONS, fine_span=FINE_SPAN, sweep_decisions=SWEEP_DECISIONS, confirm=True)

# largest transient step, checked against 1 ps (doc/notes/slicer-bench-run-time.md)
MAX_STEP = "6p"


class BenchError(RuntimeError):
    pass


class OutOfSweep(ValueError):
    """The decisions do not cross from 0 to 1 inside the sweep."""


# measurement functions

def bits(values):
    values = np.asarray(values)
    if values.ndim != 1 or values.size == 0:
        raise ValueError("decisions must be a non-empty list")
    if not set(values.tolist()) <= {0, 1}:
        raise ValueError("decisions must be 0 or 1")
    return values.astype(int)


def majority(decisions, count=DECISIONS):
    """1 when more than half of exactly count decisions are 1; a tie gives 0."""
    decisions = bits(decisions)
    if decisions.size != count:
        raise ValueError(f"expected {count} decisions, got {decisions.size}")
    return int(2 * int(decisions.sum()) > count)


class SarTrim:
    """Successive approximation of a two's complement trim code, sign bit first.

    The search starts at code 0 and tries one bit a step. A majority of ones means
    the trip point is still below the input, so the bit stays set, because a
    positive code raises the trip point. A result at either end of the range
    counts as saturated, as in the training logic."""

    def __init__(self, width=BITS):
        self.width = width
        self.kept = 0
        self.bit = width - 1

    @property
    def done(self):
        return self.bit < 0

    @property
    def code(self):
        """Code under test, or the result once done."""
        trial = self.kept if self.done else self.kept | 1 << self.bit
        return trial - (1 << self.width - 1)

    def step(self, decision):
        if self.done:
            raise ValueError("trim search already finished")
        if decision not in (0, 1):
            raise ValueError(f"decision must be 0 or 1, not {decision!r}")
        if decision:
            self.kept |= 1 << self.bit
        self.bit -= 1

    @property
    def saturated(self):
        return self.done and self.kept in (0, (1 << self.width) - 1)


def code_bits(code, width=BITS):
    """Two's complement bits of a code, bit 0 first."""
    if not -(1 << width - 1) <= code < 1 << width - 1:
        raise ValueError(f"trim code {code} outside the {width}-bit range")
    return [(code >> bit) & 1 for bit in range(width)]


def crossing(inputs, decisions):
    """Trip point of one ramp, after as many inputs as there are decisions of the ramp's
    first value. A rising ramp must go from 0 to 1 and a falling one from 1 to 0.

    Next to its trip a decision can pull the one after it the other way by less than
    a ramp step (0 1 0 1 going up at ss_105c), so the two decisions either side of the
    trip may be swapped. Any other decision against the trip fails the ramp."""
    inputs = np.asarray(inputs, dtype=float)
    decisions = bits(decisions)
    if inputs.shape != decisions.shape or inputs.size < 4:
        raise ValueError("a ramp needs at least 4 inputs with a decision each")
    steps = np.diff(inputs)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise ValueError("the ramp's inputs do not move one way")
    rising = steps[0] > 0
    first = 0 if rising else 1
    changes = int(np.count_nonzero(np.diff(decisions)))
    if changes == 0:
        raise OutOfSweep("the ramp does not cross the trip point")
    if decisions[0] != first and decisions[-1] == first:
        raise ValueError("the decisions fall as the input rises")
    count = int(np.count_nonzero(decisions == first))
    expected = np.where(np.arange(decisions.size) < count, first, 1 - first)
    stray = np.nonzero(decisions != expected)[0]
    if decisions[0] != first or decisions[-1] == first or not set(stray.tolist()) <= {count - 1, count}:
        raise ValueError(f"{changes} changes of decision on the {'rising' if rising else 'falling'} ramp")
    return float((inputs[count - 1] + inputs[count]) / 2)


def trips_each_way(inputs, decisions):
    """Trip point going up and going down, from a sweep in time order made of one
    rising and one falling ramp, either first.

    The SR latch keeps its last bit over a band about the trip at slow corners, so
    each direction is fitted on its own. Returns the trip going up and the trip going
    down, whose difference is the band. The turning point belongs to both ramps."""
    inputs = np.asarray(inputs, dtype=float)
    decisions = bits(decisions)
    if inputs.shape != decisions.shape or inputs.size < 8:
        raise ValueError("inputs and decisions must match and hold at least 8 samples")
    if not np.all(np.isfinite(inputs)):
        raise ValueError("inputs must be finite")
    turn = int(np.argmax(inputs) if inputs[1] > inputs[0] else np.argmin(inputs))
    if turn in (0, inputs.size - 1):
        raise ValueError("the sweep does not turn")
    first = crossing(inputs[:turn + 1], decisions[:turn + 1])
    second = crossing(inputs[turn:], decisions[turn:])
    return (first, second) if inputs[1] > inputs[0] else (second, first)


def largest_band(bands):
    """Largest of a set of bands, trip up less trip down. A band below zero is left by
    the ramp's step and is kept as measured."""
    values = np.asarray(list(bands), dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("bands must be a non-empty set of finite values")
    return float(np.max(values))


def gain(inputs, outputs):
    """Least-squares slope of outputs against inputs, which must be positive."""
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if inputs.shape != outputs.shape or inputs.size < 3:
        raise ValueError("gain needs three matching points or more")
    if not (np.all(np.isfinite(inputs)) and np.all(np.isfinite(outputs))):
        raise ValueError("gain inputs must be finite")
    if np.ptp(inputs) <= 0:
        raise ValueError("inputs do not move")
    slope = float(np.polyfit(inputs, outputs, 1)[0])
    if slope <= 0:
        raise ValueError(f"gain {slope:.3g} is not positive")
    return slope


def worst(residuals):
    """Largest magnitude of a set of residual offsets."""
    values = np.asarray(list(residuals), dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("residuals must be a non-empty set of finite values")
    return float(np.max(np.abs(values)))


def largest_code(codes, width=BITS):
    """Largest magnitude of a set of trained trim codes."""
    codes = list(codes)
    if not codes:
        raise ValueError("no trim codes")
    for code in codes:
        if isinstance(code, bool) or not isinstance(code, (int, np.integer)):
            raise ValueError(f"trim code {code!r} is not an integer")
        if not -(1 << width - 1) <= code < 1 << width - 1:
            raise ValueError(f"trim code {code} outside the {width}-bit range")
    return int(max(abs(int(code)) for code in codes))


def confirmed(decision_at_code, decision_above):
    """A search result holds when its code decides 1 and the next code up 0.
    At the top code there is no next code, and a 1 there is a saturated result."""
    for decision in (decision_at_code, decision_above):
        if decision not in (0, 1, None):
            raise ValueError(f"decision must be 0, 1 or None, not {decision!r}")
    if decision_at_code is None:
        raise ValueError("no decision at the code itself")
    return decision_at_code == 1 and decision_above in (0, None)


def rising_edges(time, wave, level):
    """Times at which wave rises through level, interpolated."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    below = wave < level
    index = np.nonzero(below[:-1] & ~below[1:])[0]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def sample(time, wave, times, level):
    """Logic level of wave at each time."""
    times = np.asarray(times, dtype=float)
    if times.size and (times.min() < time[0] or times.max() > time[-1]):
        raise ValueError("sample time outside the record")
    return (np.interp(times, time, wave) > level).astype(int)


def read_waves(path, names):
    """Columns of a wrdata file written with wr_singlescale, by name."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ValueError(f"no waveform file {path}")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path}: unparsed waveform file") from error
    if table.shape[0] < 2 or table.shape[1] != len(names) + 1 or not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: expected {len(names) + 1} finite columns")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise ValueError(f"{path}: time does not rise")
    return table[:, 0], {name: table[:, index + 1] for index, name in enumerate(names)}


def decisions_of(time, waves, vdd, slicer, count):
    """Decisions of one slicer after the settling edges, and the differential source
    at the hybrid inputs (waves["source"], zero if absent) and the slicer input at
    each sampling edge."""
    clock = waves[f"ck{180 * slicer}"]
    edges = rising_edges(time, clock, vdd / 2)
    if edges.size < SETTLE_EDGES + count + 1:
        raise ValueError(f"slicer {slicer}: {edges.size} clock edges, {SETTLE_EDGES + count + 1} needed")
    edges = edges[SETTLE_EDGES:SETTLE_EDGES + count + 1]
    if np.any(np.abs(np.diff(edges) - PERIOD) > 0.05 * PERIOD):
        raise ValueError(f"slicer {slicer}: clock period off 6 GHz half rate")
    taken = edges[:-1]
    decided = sample(time, waves[f"s{slicer}"], edges[1:] - 0.05 * PERIOD, vdd / 2)
    hybrid = np.interp(taken, time, waves["source"]) if "source" in waves else np.zeros(taken.size)
    slicer_input = np.interp(taken, time, waves["rxp"] - waves["rxn"])
    return decided, hybrid, slicer_input


# decks

def environment(corner_name, wire_scale=None, out=None):
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    folder = os.environ.get("SIGNOFF_DIR")
    if header and netlist and folder:
        return dict(header=pathlib.Path(header).read_text(), netlist=[pathlib.Path(netlist)],
                    folder=pathlib.Path(folder), vdd=float(os.environ["SIGNOFF_VDD"]),
                    corner=os.environ.get("SIGNOFF_CORNER", "signoff"))
    cells = [ROOT / "build" / "xschem" / f"{cell}.spice" for cell in CELLS]
    missing = [str(cell) for cell in cells if not cell.is_file()]
    if missing:
        raise BenchError(f"missing leaf netlists {', '.join(missing)}: run make netlist")
    tag = corner_name if wire_scale is None else f"{corner_name}_wire{wire_scale:g}"
    return dict(header=corner.header(corner_name, wire_scale), netlist=cells,
                folder=pathlib.Path(out) if out else ROOT / "build" / "runs" / "slicer" / tag,
                vdd=corner.condition(corner_name)["vdd"], corner=corner_name)


WAVES = ("ck0", "ck180", "s0", "s1", "pad", "rep", "rxp", "rxn")


def stimulus(level, points, sign):
    """PWL source at level plus sign times half the differential input."""
    body = " ".join(f"{time:.6e} {level + sign * value / 2:.7f}" for time, value in points)
    return f"pwl({body})"


def idle_environment(env):
    """env as benches/idle_offset.py takes it: the leaf netlists as include lines."""
    return dict(env, netlist="".join(f".include {path}\n" for path in env["netlist"]))


def deck(env, seed_name, codes, points, stop, alters, shunt=False):
    vdd = env["vdd"]
    (pad_level, pad_ohms), (rep_level, rep_ohms) = env["sources"]["pad"], env["sources"]["rep"]
    wire = "{1f*wire_scale*cap_scale}"
    lines = [f"* slicer mismatch sample {seed_name}, codes {codes[0]} and {codes[1]}", env["header"]]
    lines += [f".include {path}" for path in env["netlist"]]
    lines += [
        f".include {ROOT / 'spice' / 'hybrid.sp'}",
        "Vdd vdd 0 {vdd}",
        "Vss vss 0 0",
        "Vhi hi 0 {vdd}",
        "Vlo lo 0 0",
        "",
        "* idle pad and replica sources of the slice at this corner, input split between them",
        f"Vpad pads 0 {stimulus(pad_level, points, 1)}",
        f"Rpad pads pad {pad_ohms:.3f}",
        "Xpad pad vdd vss pad_esd",
        f"Vrep reps 0 {stimulus(rep_level, points, -1)}",
        f"Rrep reps rep {rep_ohms:.3f}",
        f"Cw_pad pad vss {wire}",
        f"Cw_rep rep vss {wire}",
        "Xhyb pad rep rxp rxn vdd vss hybrid",
        f"Cw_rxp rxp vss {wire}",
        f"Cw_rxn rxn vss {wire}",
        "",
        "* 6 GHz clock through the slicer clock splitter",
        f"Vck cks 0 pulse(0 {{vdd}} {PERIOD / 4:.6e} 15p 15p {PERIOD / 2 - 15e-12:.6e} {PERIOD:.6e})",
        "Rck cks cka 100",
        f"Cw_cka cka vss {wire}",
        "Xsplit cka ck0 ck180 vdd vss ck_split",
        "Cw_ck0 ck0 vss {2f*wire_scale*cap_scale}",
        "Cw_ck180 ck180 vss {2f*wire_scale*cap_scale}",
    ]
    for slicer, code in enumerate(codes):
        clock = "ck0" if slicer == 0 else "ck180"
        trims = []
        lines += ["", f"* slicer {slicer} at code {code}"]
        for bit, level in enumerate(code_bits(code)):
            net = f"t{slicer}_{bit}"
            trims.append(net)
            lines.append(f"Rt{slicer}_{bit} {'hi' if level else 'lo'} {net} {{{TRIM_OHMS}*res_scale}}")
            lines.append(f"Cw_{net} {net} vss {wire}")
        lines += [
            f"Xsa{slicer} rxp rxn {clock} {' '.join(trims)} op{slicer} on{slicer} vdd vss strongarm",
            f"Xsr{slicer} on{slicer} op{slicer} s{slicer} s{slicer}b vdd vss sr_latch",
        ]
        lines += [f"Cw_{net}{slicer} {net}{slicer} vss {wire}" for net in ("op", "on", "s")]
        lines.append(f"Cw_sb{slicer} s{slicer}b vss {wire}")
    if shunt:
        lines += ["", ".options rshunt=1e12"]
    lines += ["", ".control", "set wr_singlescale", *alters,
              f"tran 1p {stop:.6e} 0 {MAX_STEP}",
              "wrdata waves.txt " + " ".join(f"v({name})" for name in WAVES),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(env, seed_name, codes, points, stop, alters, folder):
    """One transient; a failed operating point is tried once more with a shunt on every node.

    The varactor drains hang on the trim lines alone, and at some codes and samples
    the operating point search finds the matrix singular there. 1 Tohm from every
    node to ground gives it a path and moves no trip point by a measurable amount."""
    folder = pathlib.Path(folder)
    try:
        log = corner.run(deck(env, seed_name, codes, points, stop, alters), folder)
    except RuntimeError:
        log = (folder / "run.log").read_text() if (folder / "run.log").is_file() else ""
        if "operating point could not be simulated" not in log:
            raise
        (folder / "run.log").rename(folder / "run_no_shunt.log")
        log = corner.run(deck(env, seed_name, codes, points, stop, alters, shunt=True), folder)
    mismatch.check_log(log)
    return read_waves(folder / "waves.txt", WAVES)


def decide(env, seed_name, codes, count, alters, folder):
    """count decisions of both slicers at codes with the input at zero."""
    stop = (SETTLE_EDGES + count + 1.5) * PERIOD
    time, waves = simulate(env, seed_name, codes, [(0, 0.0)], stop, alters, folder)
    return [decisions_of(time, waves, env["vdd"], slicer, count)[0] for slicer in (0, 1)]


def trim(env, seed_name, alters, folder, count=DECISIONS):
    """Both slicers' trim searches, one transient a step, input at zero."""
    searches = [SarTrim(), SarTrim()]
    history = []
    tried = [{}, {}]
    while not searches[0].done:
        codes = [search.code for search in searches]
        decisions = decide(env, seed_name, codes, count, alters, folder / f"step{searches[0].bit}")
        steps = []
        for slicer, search in enumerate(searches):
            ones = int(decisions[slicer].sum())
            steps.append((codes[slicer], ones))
            tried[slicer][codes[slicer]] = majority(decisions[slicer], count)
            search.step(tried[slicer][codes[slicer]])
        history.append(steps)
    return searches, history, tried


def check_trim(env, seed_name, searches, tried, alters, folder):
    """One deck at the code or code + 1 that each search left untried; True per slicer that holds."""
    top = (1 << BITS - 1) - 1
    codes = []
    for slicer, search in enumerate(searches):
        code = search.code
        codes.append(code + 1 if code in tried[slicer] and code < top else code)
    decisions = decide(env, seed_name, codes, 1, alters, folder / "check")
    results = []
    for slicer, search in enumerate(searches):
        found = dict(tried[slicer])
        found[codes[slicer]] = int(decisions[slicer][0])
        code = search.code
        results.append(confirmed(found.get(code), found.get(code + 1) if code < top else None))
    return results


def sweep(env, seed_name, codes, span, alters, folder, centre=0.0, decisions=SWEEP_DECISIONS):
    """Trip point going up and going down of each slicer at the hybrid inputs, and the
    gain from there to the slicer input, from one up and down ramp of the differential
    source. A slicer whose decisions do not cross both ways inside the ramp gets None."""
    cycles = SETTLE_EDGES + decisions
    turn = (cycles + 0.5) * PERIOD
    stop = (2 * cycles + 1.5) * PERIOD
    start = SETTLE_EDGES * PERIOD
    low, high = centre - span / 2, centre + span / 2
    points = [(0, low), (start, low), (turn, high), (stop, low)]
    time, waves = simulate(env, seed_name, codes, points, stop, alters, folder)
    ramp = np.interp(time, *zip(*points))
    results = []
    for slicer in (0, 1):
        decided, hybrid, slicer_input = decisions_of(time, dict(waves, source=ramp), env["vdd"], slicer,
                                                     2 * decisions + 1)
        try:
            results.append((*trips_each_way(hybrid, decided), gain(hybrid, slicer_input)))
        except OutOfSweep:
            results.append(None)
    return results


def run_seed(env, seed_name, shifts, method=None):
    method = method or SHORT
    folder = env["folder"] / seed_name
    alters = mismatch.alter_lines(shifts)
    searches, history, tried = trim(env, seed_name, alters, folder, method["step_decisions"])
    checked = "not run"
    first = []
    if method["confirm"]:
        held = check_trim(env, seed_name, searches, tried, alters, folder)
        checked = "held"
        if not all(held):
            first = history
            searches, history, _ = trim(env, seed_name, alters, folder / "majority", DECISIONS)
            failed = " and ".join(str(slicer) for slicer, good in enumerate(held) if not good)
            checked = f"failed on slicer {failed}, searched again with {DECISIONS} decisions a step"
    codes = [search.code for search in searches]
    fine, count = method["fine_span"], method["sweep_decisions"]
    measured = sweep(env, seed_name, codes, fine, alters, folder / "fine", decisions=count)
    if None in measured:
        coarse = sweep(env, seed_name, codes, COARSE_SPAN, alters, folder / "coarse", decisions=count)
        for slicer, found in enumerate(measured):
            if found is None:
                if coarse[slicer] is None:
                    raise OutOfSweep(f"slicer {slicer} trips outside +-{COARSE_SPAN / 2 * 1e3:.0f} mV")
                centre = (coarse[slicer][0] + coarse[slicer][1]) / 2
                measured[slicer] = sweep(env, seed_name, codes, fine, alters, folder / f"fine{slicer}",
                                         centre, count)[slicer]
        if None in measured:
            raise OutOfSweep("a fine sweep about the coarse trip point does not cross")
    return dict(seed=seed_name, codes=codes, saturated=[search.saturated for search in searches],
                history=history, first=first, checked=checked,
                trips=[(up + down) / 2 for up, down, _ in measured], gains=[slope for _, _, slope in measured],
                residuals=[(up + down) / 2 * slope for up, down, slope in measured],
                bands=[(up - down) * slope for up, down, slope in measured])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt_25c", help="corner when not run under signoff")
    parser.add_argument("--seeds", nargs="+", default=list(SEEDS))
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--wire-scale", type=float, help="wire_scale when not run under signoff")
    parser.add_argument("--out", help="run folder when not run under signoff")
    parser.add_argument("--full", action="store_true",
                        help=f"{DECISIONS} decisions a trim step and the longer sweeps, as before the shortening")
    args = parser.parse_args()
    corner.yield_to_lanes()
    method = FULL if args.full else SHORT
    try:
        env = environment(args.corner, args.wire_scale, args.out)
        samples = {name: mismatch.draw(name, PATHS, env["netlist"]) for name in args.seeds}
        env["folder"].mkdir(parents=True, exist_ok=True)
        env["sources"] = idle_offset.sources(idle_environment(env), env["folder"] / "idle")
    except (BenchError, mismatch.MismatchError, idle_offset.IdleError, RuntimeError) as error:
        print(f"slicer: {error}", file=sys.stderr)
        return 1
    sources = env["sources"]
    print(f"slicer: idle sources pad {sources['pad'][0] * 1e3:.2f} mV behind {sources['pad'][1]:.1f} ohm, "
          f"replica {sources['rep'][0] * 1e3:.2f} mV behind {sources['rep'][1]:.1f} ohm", file=sys.stderr)

    results, failures = {}, []
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, args.workers)) as pool:
        jobs = {pool.submit(run_seed, env, name, shifts, method): name for name, shifts in samples.items()}
        for job in concurrent.futures.as_completed(jobs):
            name = jobs[job]
            try:
                results[name] = job.result()
            except (RuntimeError, ValueError) as error:
                failures.append(f"{name}: {error}")

    table = [f"idle sources: pad {sources['pad'][0] * 1e3:.2f} mV, {sources['pad'][1]:.1f} ohm; "
             f"replica {sources['rep'][0] * 1e3:.2f} mV, {sources['rep'][1]:.1f} ohm",
             f"method: {method['step_decisions']} decisions a trim step, sweeps of {method['sweep_decisions']} "
             f"decisions each way over {method['fine_span'] * 1e3:.0f} mV",
             "trips at the hybrid inputs, residuals and bands at the slicer input",
             "seed  code0  code1  trip0_mV  trip1_mV  gain0  gain1  residual0_mV  residual1_mV  "
             "band0_mV  band1_mV  saturated"]
    for name in args.seeds:
        if name not in results:
            continue
        result = results[name]
        if any(result["saturated"]):
            failures.append(f"{name}: trim saturated at codes {result['codes']}")
        table.append(f"{name:5s} {result['codes'][0]:5d}  {result['codes'][1]:5d}  "
                     f"{result['trips'][0] * 1e3:8.2f}  {result['trips'][1] * 1e3:8.2f}  "
                     f"{result['gains'][0]:5.3f}  {result['gains'][1]:5.3f}  "
                     f"{result['residuals'][0] * 1e3:12.2f}  {result['residuals'][1] * 1e3:12.2f}  "
                     f"{result['bands'][0] * 1e3:8.2f}  {result['bands'][1] * 1e3:8.2f}  "
                     f"{'yes' if any(result['saturated']) else 'no'}")
        for step, pair in enumerate(result.get("first", [])):
            table.append(f"      first search, step {step}: " + ", ".join(
                f"slicer {slicer} code {code} ones {ones}" for slicer, (code, ones) in enumerate(pair)))
        for step, pair in enumerate(result["history"]):
            table.append(f"      step {step}: " + ", ".join(f"slicer {slicer} code {code} ones {ones}"
                                                         for slicer, (code, ones) in enumerate(pair)))
        table.append(f"      check: {result['checked']}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    table.append(f"ngspice CPU time: {(usage.ru_utime + usage.ru_stime) / 60:.1f} minutes")
    (env["folder"] / "slicer_table.txt").write_text("\n".join(table + failures) + "\n")
    print("\n".join(table), file=sys.stderr)

    good = [name for name in args.seeds if name in results and not any(results[name]["saturated"])]
    measured = [value for name in results for value in results[name]["residuals"]]
    if measured:
        print(f"residual_offset_mv = {worst(measured) * 1e3:.3f}")
    bands = [value for name in results for value in results[name]["bands"]]
    if bands:
        print(f"band_mv = {largest_band(bands) * 1e3:.3f}")
    trained = [code for name in results for code in results[name]["codes"]]
    if trained:
        print(f"trim_code_max = {largest_code(trained)}")
    print(f"samples = {len(good)}")
    shifts = [shift for name in args.seeds for shift in samples[name]]
    print(f"sigma_vth_one_fin_mv = {mismatch.one_fin_sigma(shifts) * 1e3:.3f}")
    for failure in failures:
        print(f"slicer: {failure}", file=sys.stderr)
    return 1 if failures or not measured else 0


if __name__ == "__main__":
    sys.exit(main())
