#!/usr/bin/env python3
"""Lane bench: block decks, link model and training on the model, then the whole slice on transistors."""
import argparse
import math
import os
import pathlib
import re
import resource
import sys
import threading
import time

# numpy's BLAS would spin a thread on every core for the AMI model's small fit, where
# the bench's cores belong to its decks
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT))

import characterise  # noqa: E402
import alignment  # noqa: E402
import corner  # noqa: E402
import measure  # noqa: E402
import mismatch  # noqa: E402
import prbs  # noqa: E402
import tx_stimulus  # noqa: E402

UI = 1.0 / 12e9
EDGE = 15e-12

# SPICE levels above the leaves, in include order
LEVELS = ["spice/serialiser.sp", "spice/driver.sp", "spice/tx.sp", "spice/replica.sp",
          "spice/hybrid.sp", "spice/rxclk.sp", "spice/rx.sp", "spice/niaplex_slice.sp",
          "spice/channel.sp", "spice/fwd_line.sp", "spice/bench_drivers.sp"]

CODE_NAMES = ("trim0", "trim1", "rep_str", "rep_slew", "dsk")

# supply ramp, then far-end bit boundaries at the far driver from T0
RAMP = 50e-12
T0 = 100e-12

# main transient, in far-end bits from T0: own data reaches the pad at bit 16,
# the replica is static until REPLICA_ON_BIT and the far end silent until FAR_FROM_BIT
CLOCK_START_BIT = 1
REPLICA_ON_BIT = 80
FAR_FROM_BIT = 144
FAR_BITS = 296
STATIC_WINDOW = (24, 80)
ON_WINDOW = (96, 144)
ALIGN_BITS = 48

# ck_tx6 is low through the supply ramp and starts 100 ps after it
TX_CLOCK = tx_stimulus.ClockSource(start=150e-12)

# far driver to near pad, and slicer to first rxd capture, with margin
CHANNEL_DELAY = 16e-12
OWN_READ_LATE_BITS = 2
RX_PIPELINE = 1.5e-9

OWN_SEED = 0x1A5
FAR_SEED = 0x55
NEIGHBOUR_SEEDS = {"n1a": 0x2F31, "n1b": 0x0BE7, "n3a": 0x6D09, "n3b": 0x1357}

# the earlier lanes' stimulus: ck_tx6 at TX_CLOCK, the generators at these seeds and
# every neighbour on the far data's grid
NOMINAL = dict(tx_shift=0.0, own_seed=OWN_SEED, neighbour_seeds=NEIGHBOUR_SEEDS, neighbour_starts={})

# far bits, from the first active one, that the targets of the alignment may take: the
# run compares from past the receive pipeline and its alignment search to near the end
TARGET_SPAN = (64, FAR_BITS - 48)

# A second training runs when the worst echo phase at the first training's codes lies
# further than this from the phase it trained at.
PHASE_TOLERANCE_UI = 0.02

MISMATCH_SEED = "lane"

# The model bench trains on the lane's sample and on these, and a row must hold on
# the worst of them. With the wire loads scaled, or when one sample is asked for, it
# keeps the lane's sample alone.
MODEL_SAMPLES = (MISMATCH_SEED, "model_a", "model_b", "model_c", "model_d")

# ck_tx6 edge to ck_tx1g5 rising: 79 to 153 ps at the corners as drawn and up to 200 ps
# with doubled wires (ss_105c). Another start state rises at least one ck_tx6 period
# (167 ps) later, so from 245 ps at ff_m20c.
TX_INSERTION_WINDOW = (50e-12, 220e-12)


class LaneError(RuntimeError):
    pass


# environment of the run

def environment(args):
    """Corner header, leaf netlist and run folder, from signoff or from a local run."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    folder = os.environ.get("SIGNOFF_DIR")
    if header and netlist and folder:
        vdd = float(os.environ["SIGNOFF_VDD"])
        name = os.environ.get("SIGNOFF_CORNER", "signoff")
        wire_scale = float(os.environ.get("SIGNOFF_WIRE_SCALE", "1"))
        return dict(header=pathlib.Path(header).read_text(), netlist=f".include {netlist}\n",
                    netlist_files=[pathlib.Path(netlist)], folder=pathlib.Path(folder), vdd=vdd,
                    corner=name, wire_scale=wire_scale, model_samples=os.environ.get("SIGNOFF_MODEL_SAMPLES"),
                    signoff=True)
    name = args.corner
    cells = sorted((ROOT / "build" / "xschem").glob("*.spice"))
    if not cells:
        raise LaneError("no leaf netlists in build/xschem: run make netlist")
    vdd = corner.condition(name)["vdd"]
    wire_scale = args.wire_scale
    tag = name if wire_scale is None else f"{name}_wire{wire_scale:g}"
    folder = pathlib.Path(args.out) if args.out else ROOT / "build" / "runs" / "lane" / tag
    return dict(header=corner.header(name, wire_scale), netlist="".join(f".include {cell}\n" for cell in cells),
                netlist_files=cells, folder=folder, vdd=vdd, corner=name,
                wire_scale=1.0 if wire_scale is None else wire_scale, model_samples=args.samples, signoff=False)


# progress of a run

PROGRESS_LOG = "progress.log"
PROGRESS_STEP_BITS = 20
REFERENCE_VALUE = re.compile(r"Reference value\s*:\s*(\S*)")


class Progress:
    """Stage lines with the minutes since the start, on stderr and in the run folder's log."""

    def __init__(self, log=None, stream=None, clock=time.monotonic):
        self.log = None if log is None else pathlib.Path(log)
        self.stream = stream
        self.clock = clock
        self.begin = clock()
        self.lock = threading.Lock()
        if self.log is not None:
            self.log.write_text("")

    def say(self, text):
        line = f"{(self.clock() - self.begin) / 60:6.1f} min  {text}"
        with self.lock:
            print(line, file=self.stream or sys.stderr, flush=True)
            if self.log is not None:
                with open(self.log, "a") as handle:
                    handle.write(line + "\n")


def say(env, text):
    progress = env.get("progress")
    if progress is not None:
        progress.say(text)


def transient_time(line):
    """Simulated time (s) that a line of ngspice's transient progress gives, None for other lines."""
    found = REFERENCE_VALUE.findall(line)
    if not found:
        return None
    try:
        value = float(found[-1])
    except ValueError:
        raise ValueError(f"transient progress {line.strip()!r} holds no time") from None
    if not math.isfinite(value) or value < 0:
        raise ValueError(f"transient progress {line.strip()!r} holds no time")
    return value


class TransientWatch:
    """Says how many far-end bits the transient has simulated, every step_bits bits."""

    def __init__(self, progress, plan, step_bits=PROGRESS_STEP_BITS):
        self.progress = progress
        self.t0 = plan["t0"]
        self.total = plan["total_bits"]
        self.step = step_bits
        self.next = step_bits
        self.broken = False

    def __call__(self, line):
        if self.broken:
            return
        try:
            time_value = transient_time(line)
        except ValueError as error:
            self.broken = True
            self.progress.say(f"no more transient progress: {error}")
            return
        if time_value is None:
            return
        bits = int(math.floor((time_value - self.t0) / UI))
        if bits >= self.next:
            self.progress.say(f"transient at bit {min(bits, self.total)} of {self.total}")
            self.next = (bits // self.step + 1) * self.step


# stimulus

def pwl_points(points):
    body = " ".join(f"{time:.5e} {value:.5f}" for time, value in points)
    return f"pwl({body})"


def nrz_points(levels_by_bit, t0, ui=UI, edge=EDGE, start=None):
    """Breakpoints of an NRZ wave whose bit n holds levels_by_bit[n] from t0 + n*ui."""
    first = levels_by_bit[0] if start is None else start
    points = [(0.0, first)]
    previous = first
    for index, level in enumerate(levels_by_bit):
        if level != previous:
            begin = t0 + index * ui - edge / 2
            points.append((begin, previous))
            points.append((begin + edge, level))
            previous = level
    return points


def ramped(points, ramp=RAMP):
    """The same wave, rising from 0 V with the supply over the ramp."""
    if len(points) > 1 and points[1][0] <= ramp:
        raise LaneError(f"a stimulus edge at {points[1][0]:g} s falls inside the supply ramp")
    return [(0.0, 0.0), (ramp, points[0][1])] + list(points[1:])


def clock_points(vdd, t0, total_bits, start_bit=CLOCK_START_BIT, edge=EDGE):
    """Forwarded 6 GHz clock, high in even bits, idle at mid-rail before start_bit."""
    levels = [vdd / 2 if index < start_bit else vdd * ((index + 1) % 2) for index in range(total_bits)]
    return nrz_points(levels, t0, edge=edge)


def code_bits(value, width):
    return [(value >> index) & 1 for index in range(width)]


def level_source(name, node, level, ramp=RAMP):
    """A logic level that comes up with the supply."""
    if level == 0:
        return f"{name} {node} 0 0"
    return f"{name} {node} 0 pwl(0 0 {ramp:.5e} {level:.5f})"


def control_sources(vdd, codes, rep_en_at):
    lines = []
    for index, bit in enumerate(code_bits(codes["rep_str"], 5)):
        lines.append(level_source(f"Vrep_str{index}", f"rep_str{index}", vdd * bit))
    for index, bit in enumerate(code_bits(codes["rep_slew"], 2)):
        lines.append(level_source(f"Vrep_slew{index}", f"rep_slew{index}", vdd * bit))
    for slicer in (0, 1):
        for index, bit in enumerate(code_bits(codes[f"trim{slicer}"] & 0x3F, 6)):
            lines.append(level_source(f"Vtrim{slicer}_{index}", f"trim{slicer}_{index}", vdd * bit))
    for index, bit in enumerate(code_bits(codes["dsk"], 7)):
        lines.append(level_source(f"Vdsk{index}", f"dsk{index}", vdd * bit))
    if rep_en_at is None:
        lines.append("Vrep_en rep_en 0 0")
    else:
        if rep_en_at <= RAMP:
            raise LaneError("the replica must come on after the supply ramp")
        lines.append(f"Vrep_en rep_en 0 pwl(0 0 {rep_en_at:.5e} 0 {rep_en_at + 20e-12:.5e} {vdd})")
    return lines


def transmit_lines(bits, vdd, clock=TX_CLOCK):
    """ck_tx6 and txd as the logic drives them, txd coming up with the supply."""
    lines = tx_stimulus.clock_lines(clock, vdd)
    words = tx_stimulus.words_of(bits)
    for bit in range(tx_stimulus.WORD_BITS):
        points = ramped(tx_stimulus.txd_points(words, bit, vdd, clock))
        lines.append(f"Vsrc_txd{bit} txd{bit}_src 0 {pwl_points(points)}")
        lines.append(f"Rsrc_txd{bit} txd{bit}_src txd{bit} {tx_stimulus.DATA_IMPEDANCE}")
    return lines


def slice_instance():
    return ("Xslice pad ckf_pad ckf_out ck_tx6 txd0 txd1 txd2 txd3 txd4 txd5 txd6 txd7 ck_tx1g5 ck_tx750\n"
            "+ rxd0 rxd1 rxd2 rxd3 rxd4 rxd5 rxd6 rxd7 ck_rx1g5 ck_rx750\n"
            "+ tx_idle rep_en rep_str0 rep_str1 rep_str2 rep_str3 rep_str4 rep_slew0 rep_slew1\n"
            "+ trim0_0 trim0_1 trim0_2 trim0_3 trim0_4 trim0_5 trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim1_5\n"
            "+ dsk0 dsk1 dsk2 dsk3 dsk4 dsk5 dsk6 vdd_slice 0 niaplex_slice\n")


SAVED = ["v(rxd0)", "v(rxd1)", "v(rxd2)", "v(rxd3)", "v(rxd4)", "v(rxd5)", "v(rxd6)", "v(rxd7)",
         "v(ck_rx1g5)", "v(xslice.rxp)", "v(xslice.rxn)", "v(xslice.ck0)", "v(xslice.ck180)",
         "v(far_pad)", "v(pad)", "v(xslice.dq)", "v(ck_tx1g5)", "i(vdd_slice)", "v(ckf_out_far)"]


def build_deck(env, plan, codes, tstop, saved=SAVED, title="niaplex lane", shifts=(), levels=None):
    vdd = env["vdd"]
    levels = characterise.levels_text(LEVELS) if levels is None else levels
    lines = [title, env["header"], env["netlist"], levels]

    # supplies
    lines.append(f"Vdd_slice vdd_slice 0 pwl(0 0 {RAMP:.5e} {vdd})")
    lines.append(f"Vdd_bench vdd_bench 0 pwl(0 0 {RAMP:.5e} {vdd})")
    lines.append(slice_instance())

    # channel: victim 2, neighbours 1 and 3
    lines.append("Xchan n1_a pad n3_a n1_b far_pad n3_b channel3")
    lines.append(f"Vfar far_in 0 {pwl_points(ramped(nrz_points(plan['far']['levels'], plan['t0'])))}")
    lines.append("Xfar far_in far_pad vdd_bench 0 far_end")
    for name, node_in, node_pad in (("n1a", "n1a_in", "n1_a"), ("n1b", "n1b_in", "n1_b"),
                                    ("n3a", "n3a_in", "n3_a"), ("n3b", "n3b_in", "n3_b")):
        levels = plan["neighbours"][name]["levels"]
        start = plan["t0"] + plan["neighbours"][name].get("start", 0.0)
        lines.append(f"V{name} {node_in} 0 {pwl_points(ramped(nrz_points(levels, start)))}")
        lines.append(f"X{name} {node_in} {node_pad} vdd_bench 0 far_end")

    # forwarded clock, edge-aligned with the far data
    clock = ramped(clock_points(vdd, plan["t0"], plan["total_bits"]))
    lines.append(f"Vckf ckf_in 0 {pwl_points(clock)}")
    lines.append("Xckf_drv ckf_in ckf_far bench_driver")
    lines.append("Xckf_pad ckf_far vdd_bench 0 pad_esd")
    lines.append("Xckf_line ckf_far ckf_pad chan_line")

    # own forwarded clock into a partner's clock receiver
    lines.append("Xckf_out_line ckf_out ckf_out_far chan_line")
    lines.append("Xckf_out_pad ckf_out_far vdd_bench 0 pad_esd")
    lines.append("Xckf_out_rx ckf_out_far ckf_out_rx vdd_bench 0 ckf_rx")
    lines.append("Cw_ckf_out_rx ckf_out_rx 0 {1f*wire_scale*cap_scale}")

    # own transmit clock and txd as the logic drives them
    lines.extend(plan["tx_lines"])

    # control pins
    lines.append("Vtx_idle tx_idle 0 0")
    lines.extend(control_sources(vdd, codes, plan.get("rep_en_at")))

    save = " ".join(saved)
    lines.append(f".save {save}")
    lines.append(".options rshunt=1e9")
    lines.append(".control")
    lines.append("set wr_singlescale")
    lines.append("set wr_vecnames")
    lines.extend(mismatch.alter_lines(shifts))
    # Every node starts at 0 V and the supplies ramp in 50 ps with the clocks
    # still, as the slice powers up on the die. An operating point has no
    # answer here: a divider's state node floats while its clock is low, and
    # the deskew line sits at its trip point. After the ramp each transmit
    # divider's state node floats near 0.27 V, but its precharged node x sits
    # above 0.96 vdd at every corner, so the first ck_tx6 edge reads the state
    # as low and ck_tx1g5 rises on that edge, as the transmit stimulus assumes.
    # Keep the 2 ps step ceiling. At 3 ps ck0 comes out 1.4 ps later and the
    # sampling figures move with it.
    lines.append(f"tran 1p {tstop:.4e} 0 2p uic")
    lines.append("rusage traniter tranpoints accept rejected")
    lines.append("wrdata lane.dat " + save)
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def make_plan(vdd, far_from=FAR_FROM_BIT, far_bits=FAR_BITS, rep_on=REPLICA_ON_BIT, case=None):
    """Bench stimulus of one transient: far end, neighbours, forwarded clock and own data.

    case gives ck_tx6's delay after TX_CLOCK, the own and neighbour seeds and each
    neighbour's bit grid after the far data's; NOMINAL by default."""
    case = NOMINAL if case is None else case
    if not 0 <= case["tx_shift"] < 2 * UI:
        raise LaneError(f"ck_tx6 may move by 0 to one period, not {case['tx_shift']:g} s")
    total_bits = far_from + far_bits
    bits = prbs.prbs7(far_bits, seed=FAR_SEED)
    far_levels = [vdd / 2] * far_from + [vdd * bit for bit in bits]
    neighbours = {}
    for name in NEIGHBOUR_SEEDS:
        nb_bits = prbs.prbs15(far_bits, seed=case["neighbour_seeds"][name])
        neighbours[name] = dict(bits=nb_bits, levels=[vdd / 2] * far_from + [vdd * b for b in nb_bits],
                                start=float(case["neighbour_starts"].get(name, 0.0)))
    own_count = 8 * math.ceil((total_bits + 24) / 8)
    own_bits = prbs.prbs9(own_count, seed=case["own_seed"])
    clock = tx_stimulus.ClockSource(start=TX_CLOCK.start + case["tx_shift"])
    return dict(t0=T0, total_bits=total_bits, far=dict(bits=bits, levels=far_levels, active_from=far_from),
                neighbours=neighbours, own_bits=own_bits, tx_lines=transmit_lines(own_bits, vdd, clock),
                first_own_centre=tx_stimulus.first_bit_time(clock), clock=clock, case=case,
                rep_en_at=None if rep_on is None else T0 + rep_on * UI)


def bit_time(plan, index):
    """Start of far-end bit index at the far driver."""
    return plan["t0"] + index * UI


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(env, plan, codes, name, saved=SAVED, shifts=(), bits=None):
    folder = env["folder"] / name
    tstop = bit_time(plan, plan["total_bits"] if bits is None else bits)
    text = build_deck(env, plan, codes, tstop, saved=saved, title=f"niaplex lane {name}", shifts=shifts)
    progress = env.get("progress")
    say(env, f"transistor transient ({name}), {plan['total_bits']} far-end bits, in {folder}")
    cpu, wall = child_cpu(), time.monotonic()
    log = corner.run(text, folder, timeout=7200, watch=None if progress is None else TransientWatch(progress, plan))
    mismatch.check_log(log)
    timing = dict(cpu_s=child_cpu() - cpu, wall_s=time.monotonic() - wall,
                  bits=plan["total_bits"] if bits is None else bits)
    say(env, f"transient ({name}) done in {timing['wall_s'] / 60:.1f} min")
    t, waves = measure.read_wrdata(folder / "lane.dat", saved, layout="single")
    if t[-1] < tstop * 0.999:
        raise LaneError(f"the transient stopped at {t[-1]:g} s of {tstop:g} s")
    return t, waves, timing


# measurements of the main run

def transmit_clock_delay(t, ck_tx1g5, vdd, clock=TX_CLOCK):
    """ck_tx6 edge 0 to the first rising edge of ck_tx1g5 once ck_tx6 runs."""
    rising = measure.edges(t, ck_tx1g5, vdd / 2)
    rising = rising[rising > clock.start]
    if rising.size == 0:
        raise LaneError("ck_tx1g5 never rises once ck_tx6 runs")
    delay = float(rising[0] - clock.edge_time(0))
    low, high = TX_INSERTION_WINDOW
    if not low <= delay <= high:
        raise LaneError(f"ck_tx1g5 first rises {1e12 * delay:.0f} ps from ck_tx6 edge 0, outside "
                        f"{1e12 * low:.0f} to {1e12 * high:.0f} ps: the transmit dividers came up in another state")
    return delay


def label_offset(t, v_diff, sample_times, bits, first_guess, span):
    """Far bit index of the first sampling edge: the offset, within span of first_guess,
    whose labels agree best with the sign of the slicer input at the sampling edges."""
    samples = measure.sample(t, v_diff, sample_times)
    signs = samples > 0
    best = None
    for offset in range(first_guess - span, first_guess + span + 1):
        if offset < 0 or offset + len(sample_times) > len(bits):
            continue
        labels = np.asarray(bits[offset:offset + len(sample_times)], dtype=bool)
        agree = int(np.count_nonzero(labels == signs))
        if best is None or agree > best[0]:
            best = (agree, offset)
    if best is None:
        raise LaneError("no labelling offset fits inside the sent far bits")
    return best[1], best[0] / len(sample_times)


def slicer_edges(t, ck0, ck180, vdd, window):
    """Rising edges of each slicer clock inside window, and both merged in time order
    with the slicer (0 or 1) that each merged edge belongs to."""
    own = []
    for clock in (ck0, ck180):
        times = measure.edges(t, clock, vdd / 2)
        own.append(times[(times >= window[0]) & (times <= window[1])])
    merged = np.concatenate(own)
    slicer = np.concatenate([np.zeros(own[0].size, dtype=int), np.ones(own[1].size, dtype=int)])
    order = np.argsort(merged, kind="stable")
    merged, slicer = merged[order], slicer[order]
    if merged.size < 16:
        raise LaneError(f"only {merged.size} slicer clock edges in the eye window")
    gaps = np.diff(merged)
    if np.any(gaps < 0.5 * UI) or np.any(gaps > 1.5 * UI) or np.any(slicer[1:] == slicer[:-1]):
        raise LaneError("the slicer clock edges do not alternate one UI apart")
    return merged, slicer


def trace(t, v):
    """The slicer input of a simulated run as a function of time."""
    t, v = measure._trace(t, v)
    return lambda times: measure.sample(t, v, times)


def eye_edges(voltage, sample_times, labels, ui=UI, step_ui=0.05, reach_ui=0.75, tolerance_ui=0.002):
    """Left and right edges of the eye around the sampling instants, in UI from them.

    voltage(times) gives the slicer input at a flat array of times. At a phase the
    opening is the lowest one minus the highest zero. Each edge is the first phase,
    going out from 0, where the eye closes: found in steps of step_ui, then halved
    down to tolerance_ui and cut at reach_ui. An eye closed at phase 0 gives (0, 0),
    as measure.eye gives a closed eye no width."""
    times = np.asarray(sample_times, dtype=float)
    marks = measure._bits(labels)
    if times.ndim != 1 or times.size != marks.size:
        raise ValueError(f"{times.size} sample times against {marks.size} labels")
    if not np.all(np.isfinite(times)):
        raise ValueError("sample times hold NaN or infinite values")
    if not (np.any(marks == 1) and np.any(marks == 0)):
        raise ValueError("labels must hold both ones and zeros")
    if not ui > 0 or not 0 < tolerance_ui < step_ui < reach_ui <= 1:
        raise ValueError("need 0 < tolerance_ui < step_ui < reach_ui <= 1 and a positive ui")
    ones = marks == 1

    def opening(phase):
        values = np.asarray(voltage(times + phase * ui), dtype=float)
        if values.shape != times.shape or not np.all(np.isfinite(values)):
            raise ValueError("the voltage function gave no finite value for every time")
        return float(values[ones].min() - values[~ones].max())

    if opening(0.0) <= 0:
        return 0.0, 0.0

    def edge(direction):
        inside, value = 0.0, opening(0.0)
        while True:
            outside = min(inside + step_ui, reach_ui)
            closed = opening(direction * outside)
            if closed <= 0:
                break
            if outside >= reach_ui:
                return direction * reach_ui
            inside, value = outside, closed
        while outside - inside > tolerance_ui:
            middle = (inside + outside) / 2
            now = opening(direction * middle)
            if now > 0:
                inside, value = middle, now
            else:
                outside, closed = middle, now
        return direction * (inside + (outside - inside) * value / (value - closed))

    return edge(-1), edge(1)


def sampling_margin_ui(left, right):
    """Distance from the sampling instant to the nearer edge of its eye, in UI."""
    left, right = float(left), float(right)
    if not (math.isfinite(left) and math.isfinite(right)):
        raise ValueError("eye edges must be finite")
    if not left <= 0 <= right:
        raise ValueError(f"eye edges {left:g} and {right:g} UI do not hold the sampling instant")
    return min(-left, right)


def model_error_pct(model, transistors):
    """|model - transistors| / transistors, in %."""
    model, transistors = float(model), float(transistors)
    if not (math.isfinite(model) and math.isfinite(transistors)):
        raise ValueError("figures must be finite")
    if transistors <= 0:
        raise ValueError(f"the transistor figure {transistors:g} is not a positive reference")
    return 100 * abs(model - transistors) / transistors


def pad_phase(t, v_pad, threshold, window, reference):
    """Mean phase in UI, within [0, 1), of the crossings of threshold in window, against reference."""
    inside = (t >= window[0]) & (t <= window[1])
    tt, vv = t[inside], v_pad[inside] - threshold
    flips = np.nonzero(np.sign(vv[1:]) * np.sign(vv[:-1]) < 0)[0]
    if flips.size < 8:
        raise LaneError("fewer than eight crossings to take a phase from")
    times = tt[flips] - vv[flips] * (tt[flips + 1] - tt[flips]) / (vv[flips + 1] - vv[flips])
    angles = 2 * np.pi * (times - reference) / UI
    mean = math.atan2(np.mean(np.sin(angles)), np.mean(np.cos(angles)))
    return (mean / (2 * np.pi)) % 1.0


def figures_of_main_run(env, plan, t, waves):
    vdd = env["vdd"]
    far = plan["far"]
    active_from = far["active_from"]
    end = t[-1]
    tx_delay = transmit_clock_delay(t, waves["v(ck_tx1g5)"], vdd, plan["clock"])

    # far-end bits from rxd
    rxd = [waves[f"v(rxd{index})"] for index in range(8)]
    start = bit_time(plan, active_from) + RX_PIPELINE
    received = measure.recover_words(t, rxd, waves["v(ck_rx1g5)"], vdd, start=start)
    received = received[:len(received) - len(received) % 8]
    far_result = measure.align(received, far["bits"], search_bits=ALIGN_BITS)

    # own bits at the far bump while the far end is silent, read from OWN_READ_LATE_BITS in,
    # because at ss_105c with doubled wires own bit 0 reaches the pad more than half a UI
    # after the stimulus's nominal time, and align finds the offset only forward
    own_bits = plan["own_bits"]
    first_centre = plan["first_own_centre"] + CHANNEL_DELAY + OWN_READ_LATE_BITS * UI
    silent_end = bit_time(plan, active_from) - UI
    own_count = int((silent_end - first_centre) / UI) // 8 * 8
    own_received, _, _ = tx_stimulus.recover_bits(t, waves["v(far_pad)"], first_centre, own_count, vdd / 2)
    own_result = measure.align(own_received, own_bits, search_bits=ALIGN_BITS)

    # time span of the compared far bits, at the near pad
    first_far = max(far_result.offset, 0)
    compared = far_result.compared
    window = (bit_time(plan, active_from + first_far) + CHANNEL_DELAY,
              min(bit_time(plan, active_from + first_far + compared) + CHANNEL_DELAY, end - UI))

    # transitions inside that span
    own_first = int((window[0] - (plan["first_own_centre"] - UI / 2)) / UI)
    own_last = int((window[1] - (plan["first_own_centre"] - UI / 2)) / UI)
    own_transitions = measure.transitions(own_bits[max(own_first, 0):own_last])
    aggressor = measure.fewest(measure.transitions(plan["neighbours"][name]["bits"][first_far:first_far + compared])
                               for name in NEIGHBOUR_SEEDS)

    # rejection from the far-silent prefix
    v_diff = waves["v(xslice.rxp)"] - waves["v(xslice.rxn)"]
    static = (bit_time(plan, STATIC_WINDOW[0]), bit_time(plan, STATIC_WINDOW[1]))
    on = (bit_time(plan, ON_WINDOW[0]), bit_time(plan, ON_WINDOW[1]))
    rejection = measure.rejection_db(t, v_diff, static, on)

    # own edges at the near pad, as a phase of the far UI grid there
    own_pad_phase = pad_phase(t, waves["v(pad)"], vdd / 2, static, plan["t0"] + CHANNEL_DELAY)

    # eye at the slicer input over the compared span, labelled by the far bits
    eye_window = (window[0] + 4 * UI, window[1] - 2 * UI)
    edges, slicer = slicer_edges(t, waves["v(xslice.ck0)"], waves["v(xslice.ck180)"], vdd, eye_window)
    guess = int(round((edges[0] - bit_time(plan, active_from)) / UI)) - 1
    offset, agreement = label_offset(t, v_diff, edges, far["bits"], guess, 6)
    labels = np.asarray(far["bits"][offset:offset + len(edges)])
    eye = measure.eye(t, v_diff, edges, labels, UI)
    margins = {}
    for index, name in enumerate(("ck0", "ck180")):
        mine = slicer == index
        margins[name] = sampling_margin_ui(*eye_edges(trace(t, v_diff), edges[mine], labels[mine]))

    energy = measure.energy_pj_per_bit(t, waves["i(vdd_slice)"], vdd, window)

    figures = dict(errors=far_result.errors + own_result.errors, bits=far_result.compared,
                   far_errors=far_result.errors, own_errors=own_result.errors, own_bits=own_result.compared,
                   own_transitions=own_transitions, aggressor_transitions=aggressor,
                   rejection_db=rejection, eye_height_mv=1e3 * eye.height, eye_width_ui=eye.width_ui,
                   sampling_margin_ck0_ui=margins["ck0"], sampling_margin_ck180_ui=margins["ck180"],
                   energy_pj_per_bit=energy, eye_label_agreement=agreement, tx_clock_delay_ps=1e12 * tx_delay,
                   own_pad_phase_ui=own_pad_phase)
    sampling = dict(edges=edges, slicer=slicer, offset=offset, window=eye_window)
    return figures, sampling


# own bit timing at dq, for the model's echo

def own_timing(t, v_dq, vdd, own_bits, window, ui=UI):
    """Start of own bit 0 at dq (s) and dq's polarity (+1 when dq is high for a one).

    The bit grid is the mean phase of dq's crossings in window. dq is read at the
    centres of that grid and matched, without error, against own_bits."""
    t, v = measure._trace(t, v_dq)
    bits = measure._bits(own_bits)
    if not window[1] - window[0] >= 16 * ui:
        raise ValueError("the window must hold 16 bits or more")
    phase = pad_phase(t, v, vdd / 2, window, 0.0) * ui
    first = math.ceil((window[0] - phase) / ui)
    last = math.floor((window[1] - phase) / ui) - 1
    read = measure.slice_bits(t, v, phase + (np.arange(first, last + 1) + 0.5) * ui, vdd / 2)
    read = np.asarray(read, dtype=np.int8)
    if bits.size < read.size:
        raise ValueError("fewer own bits than bits read")
    windows = np.lib.stride_tricks.sliding_window_view(bits, read.size)
    for polarity, seen in ((1, read), (-1, 1 - read)):
        exact = np.nonzero(np.all(windows == seen, axis=1))[0]
        if exact.size:
            offset = int(exact[0])
            return phase + (first - offset) * ui, polarity
    raise LaneError(f"dq does not carry the own bits in the window: {own_bits_miss(read, windows)}")


def own_bits_miss(read, windows):
    """Fewest bits read from dq that differ from the own bits at any offset, either polarity."""
    fewest = min(int(np.min(np.count_nonzero(windows != seen, axis=1))) for seen in (read, 1 - read))
    return f"at best {fewest} of {read.size} bits differ"


def echo_phase_ui(own_start, t0, echo_start, ui=UI):
    """Echo phase for the model's stream: own bit 0 at dq against the far grid at t0,
    moved by the echo's own start on the model's pulse grid, in [0, 1)."""
    phase = ((own_start - t0 + echo_start) / ui) % 1.0
    return 0.0 if phase >= 1.0 else phase


def echo_phase_error_ui(run_phase, model_phase):
    """Circular distance between two echo phases given in [0, 1), in UI within [0, 0.5]."""
    values = []
    for value in (run_phase, model_phase):
        try:
            value = float(value)
        except (TypeError, ValueError):
            raise ValueError(f"echo phase {value!r} is not a number") from None
        if not (math.isfinite(value) and 0 <= value < 1):
            raise ValueError(f"echo phase {value!r} lies outside [0, 1)")
        values.append(value)
    gap = abs(values[0] - values[1])
    return min(gap, 1.0 - gap)


# words of the emulated echo-lag search, and the lags it scores
ECHO_LAG_WORDS = 64
ECHO_LAG_SPAN = 24


def echo_lags(link, codes, position_ui, words=ECHO_LAG_WORDS, span=ECHO_LAG_SPAN):
    """What the logic's echo-lag search finds with own bit 0 starting position_ui on the far
    grid (the stream's echo phase plus whole UI): the model's slicer decisions with the
    replica off and the far end silent, against the own PRBS-7 at each lag. Lags are counted
    on the far grid, so a whole UI more of position gives one lag more. Returns (lag, share
    of agreeing decisions) for every lag, the best first and ties to the lower lag."""
    from model.stream import WORD

    position_ui = float(position_ui)
    if not math.isfinite(position_ui):
        raise ValueError(f"echo position {position_ui!r} is not a number")
    whole = math.floor(position_ui)
    phase = min(position_ui - whole, math.nextafter(1.0, 0.0))
    stream = link.stream(phase, SKEW_PS)
    bits = np.asarray(prbs.prbs7(words * WORD, seed=1))
    own = 2 * bits - 1
    decisions = []
    for word in range(words):
        decisions += stream.step(codes, False, own[word * WORD:(word + 1) * WORD], np.zeros(WORD))
    decisions = np.asarray(decisions)
    settled = stream.taps + span
    if decisions.size <= settled + WORD:
        raise ValueError(f"{words} words are too few to score {span} lags")
    scores = [(whole + lag, float(np.mean(decisions[settled:] == bits[settled - lag:decisions.size - lag])))
              for lag in range(span)]
    return sorted(scores, key=lambda item: (-item[1], item[0]))


# sequencer steps T_ECHO, T_ECHO_DWELL and T_ECHO_WAIT, whose results are the echo-lag
# windows, and the lags that each window scores
ECHO_STEPS = (3, 4, 5)
ECHO_WINDOWS = 4
LAGS_PER_WINDOW = 8


def training_echo_lag(folder):
    """Echo lag that the trained logic holds and the share of decisions that agreed at it,
    read from the window that scored that lag in the training's last echo-lag search.

    Result rows of the trace are [step, a, b, c]. A search requests four windows, lags
    8g to 8g + 7 in window g, and their results arrive in that order while the sequencer
    is in an echo step, with a the best agreeing count of the window and c the decisions
    it compared."""
    import json

    folder = pathlib.Path(folder)
    try:
        figures = json.loads((folder / "result.json").read_text())["figures"]
        rows = json.loads((folder / "trace.json").read_text())["near"]
        lag = figures["near_echo_lag"]
        if isinstance(lag, bool) or not isinstance(lag, int):
            raise ValueError(f"echo lag {lag!r} is not a whole number")
        results = [row["result"] for row in rows if "result" in row]
        if not all(isinstance(result, list) and len(result) == 4 and
                   all(isinstance(value, int) and not isinstance(value, bool) for value in result)
                   for result in results):
            raise ValueError("a result row is not [step, a, b, c]")
    except (OSError, KeyError, ValueError, TypeError) as error:
        raise LaneError(f"no echo lag in the training in {folder}: {error}") from None

    # the last run of echo results, which must hold whole searches
    searches, current = [], []
    for result in results:
        if result[0] in ECHO_STEPS:
            current.append(result)
        elif current:
            searches.append(current)
            current = []
    if current:
        searches.append(current)
    if not searches:
        raise LaneError(f"the training in {folder} holds no echo-lag window")
    last = searches[-1]
    if len(last) % ECHO_WINDOWS:
        raise LaneError(f"the training's last echo-lag search in {folder} holds {len(last)} windows, "
                        f"not a multiple of {ECHO_WINDOWS}")
    windows = last[-ECHO_WINDOWS:]
    if not 0 <= lag < ECHO_WINDOWS * LAGS_PER_WINDOW:
        raise LaneError(f"echo lag {lag} in {folder} lies in none of the {ECHO_WINDOWS} windows")
    # the logic keeps the first window with the highest count, so that must be the lag's
    best = max(range(ECHO_WINDOWS), key=lambda index: (windows[index][1], -index))
    if best != lag // LAGS_PER_WINDOW:
        raise LaneError(f"echo lag {lag} in {folder} lies in window {lag // LAGS_PER_WINDOW}, "
                        f"but window {best} scored best in the last search")
    _, agreeing, _, compared = windows[lag // LAGS_PER_WINDOW]
    if not 0 < compared or not 0 <= agreeing <= compared:
        raise LaneError(f"the echo-lag window of lag {lag} in {folder} reads {agreeing} of {compared}")
    return lag, agreeing / compared


def echo_agreement(stage, codes, run_position_ui):
    """The run's echo against the training's: the echo-lag search that the model emulates at
    the trained position and at the run's, and the error that the gate takes, the phases'
    distance on the UI circle plus one UI for every lag between the two searches' picks."""
    link = stage["link"]
    trained = echo_lags(link, codes, stage["echo_position_ui"])
    run = echo_lags(link, codes, run_position_ui)
    circle = echo_phase_error_ui(run_position_ui % 1.0, stage["echo_phase_ui"])
    figures = dict(model_echo_lag=trained[0][0], model_echo_lag_share=trained[0][1],
                   model_echo_lag_runner_up=trained[1][0], model_echo_lag_runner_up_share=trained[1][1],
                   run_echo_lag=run[0][0], run_echo_lag_share=run[0][1],
                   echo_phase_error_ui=circle + abs(run[0][0] - trained[0][0]))
    if run[0][0] != trained[0][0]:
        print(f"# echo lag: the search at the run's echo picks lag {run[0][0]}, at the training's {trained[0][0]}; "
              "the codes were trained on another lag than the run shows", file=sys.stderr)
    if stage.get("training_folder") is not None:
        lag, share = training_echo_lag(stage["training_folder"])
        figures.update(training_echo_lag=lag, training_echo_lag_share=share)
    return figures


def transmit_timing_deck(env, plan, stop):
    """Transmitter and replica alone, started as in the lane, to time own bits at dq."""
    vdd = env["vdd"]
    lines = ["niaplex lane transmit timing", env["header"], env["netlist"], characterise.levels_text(LEVELS)]
    lines.append(f"Vdd vdd 0 pwl(0 0 {RAMP:.5e} {vdd})")
    lines.append(f"Vmid mid 0 pwl(0 0 {RAMP:.5e} {vdd / 2})")
    lines.append("Xtx txd0 txd1 txd2 txd3 txd4 txd5 txd6 txd7 ck_tx6 tx_idle pad dq ck_tx1g5 ck_tx750 vdd 0 tx")
    lines.append("Xpad pad vdd 0 pad_esd")
    lines.append("Rterm pad mid {50*res_scale}")
    lines.append("Xrep dq rep_en rep_str0 rep_str1 rep_str2 rep_str3 rep_str4 rep_slew0 rep_slew1 rep vdd 0 replica")
    for net in ("pad", "rep"):
        lines.append(f"Cw_{net} {net} 0 {{1f*wire_scale*cap_scale}}")
    lines.extend(plan["tx_lines"])
    lines.append("Vtx_idle tx_idle 0 0")
    lines.extend(control_sources(vdd, dict(trim0=0, trim1=0, rep_str=0, rep_slew=0, dsk=0), None))
    lines += [".save v(dq) v(ck_tx1g5)", ".options rshunt=1e9", ".control", "set wr_singlescale",
              "set wr_vecnames", f"tran 1p {stop:.4e} 0 2p uic", "wrdata tx.dat v(dq) v(ck_tx1g5)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def transmit_timing(env, plan, bits=24):
    """Start of own bit 0 at dq and its polarity, from the transmitter alone at this corner."""
    first = plan["first_own_centre"] - UI / 2
    stop = first + (bits + 4) * UI
    folder = env["folder"] / "transmit"
    say(env, "transmitter deck")
    corner.run(transmit_timing_deck(env, plan, stop), folder, timeout=3600)
    say(env, "transmitter deck done")
    t, waves = measure.read_wrdata(folder / "tx.dat", ["v(dq)", "v(ck_tx1g5)"], layout="single")
    transmit_clock_delay(t, waves["v(ck_tx1g5)"], env["vdd"], plan.get("clock", TX_CLOCK))
    return own_timing(t, waves["v(dq)"], env["vdd"], plan["own_bits"], (first + 2 * UI, stop - UI))


# model against transistors

def symbols_of(bits, silent=0, polarity=1):
    """Model symbols: silent mid-rail bits, then +-1 for each bit."""
    values = measure._bits(bits).astype(float)
    return np.concatenate([np.zeros(silent), polarity * (2 * values - 1)])


def model_figures(link, codes, plan, sampling, own_start, polarity):
    """The model's eye for the run's own, far and neighbour bits at the run's sample times,
    and each slicer's sampling margin on the model's waveform."""
    active_from = plan["far"]["active_from"]
    far = symbols_of(plan["far"]["bits"], active_from)
    own = symbols_of(plan["own_bits"], polarity=polarity)
    neighbours = {name: symbols_of(plan["neighbours"][name]["bits"], active_from) for name in NEIGHBOUR_SEEDS}
    starts = {name: plan["neighbours"][name].get("start", 0.0) for name in NEIGHBOUR_SEEDS}
    times = sampling["edges"] - plan["t0"]
    start = own_start - plan["t0"]
    result = link.eye_for_bits(codes, far, times, own=own, own_start=start, neighbours=neighbours,
                               neighbour_starts=starts)

    # the model must label every sample with the far bit that the run's labels give it
    labels = (np.asarray(result["labels"]) > 0).astype(int)
    offset = active_from + sampling["offset"]
    expected = (far[offset:offset + times.size] > 0).astype(int)
    if labels.shape != expected.shape or np.any(labels != expected):
        wrong = int(np.count_nonzero(labels != expected)) if labels.shape == expected.shape else labels.size
        raise LaneError(f"the model labels {wrong} of {times.size} samples with other far bits than the run")

    def voltage(at):
        return link.eye_for_bits(codes, far, at, own=own, own_start=start, neighbours=neighbours,
                                 neighbour_starts=starts)["values"]

    figures = dict(model_run_eye_height_mv=float(result["eye_height_mv"]),
                   model_run_eye_width_ui=float(result["eye_width_ui"]))
    figures.update(pd_gap_figures(link, codes, figures["model_run_eye_height_mv"], times, sampling["slicer"],
                                  start, starts))
    for index, name in enumerate(("ck0", "ck180")):
        mine = sampling["slicer"] == index
        edges = eye_edges(voltage, times[mine], labels[mine], link.ui)
        figures[f"model_sampling_margin_{name}_ui"] = sampling_margin_ui(*edges)
    return figures


def slicer_phases(times, slicers, ui=UI):
    """Circular mean of each slicer's sampling instants on the UI grid, slicer 0 first."""
    times, slicers = np.asarray(times, dtype=float), np.asarray(slicers)
    phases = []
    for slicer in (0, 1):
        mine = times[slicers == slicer]
        if mine.size == 0:
            raise LaneError(f"slicer {slicer} has no sampling instant")
        angle = np.angle(np.mean(np.exp(2j * np.pi * mine / ui)))
        phases.append(float((angle / (2 * np.pi)) % 1.0 * ui))
    return phases


def gap_pct(run_mv, bound_mv):
    """How far the run's bits fall short of a worst-case eye, as a share of it, in %."""
    run_mv, bound_mv = float(run_mv), float(bound_mv)
    if not (math.isfinite(run_mv) and math.isfinite(bound_mv)):
        raise ValueError("eye heights must be finite")
    if bound_mv <= 0:
        raise ValueError(f"the worst-case eye of {bound_mv:g} mV is shut, so no gap can be taken against it")
    return 100 * (run_mv - bound_mv) / bound_mv


def pd_gap_figures(link, codes, run_mv, times, slicers, own_start, starts):
    """The run's bits against three peak-distortion eyes of the same codes: the bench's; the
    one at the run's sampling instants with every source at the phase that its die's clock
    gives it and the echo at its worst phase there; and the same at the run's own echo
    phase, which shows how well the patterns are aligned whatever the phase."""
    phases = slicer_phases(times, slicers, link.ui)
    worst, move = alignment.worst_reach_eye(link, codes, own_start, phases)
    clocked, _, _ = alignment.reach_eye(link, codes, own_start, phases, starts)
    bench = link.margins(codes)["eye_height_mv"]
    move_ui = move / link.ui
    figures = dict(model_pd_eye_height_mv=bench, model_pd_worst_eye_height_mv=1e3 * worst,
                   model_pd_worst_echo_move_ui=min(move_ui, 1.0 - move_ui),
                   model_pd_clocked_eye_height_mv=1e3 * clocked, model_pd_gap_mv=run_mv - 1e3 * worst)
    # a shut worst-case eye leaves the share out, and its row fails on the missing figure
    for name, bound in (("model_pd_gap_pct", 1e3 * worst), ("model_pd_pattern_gap_pct", 1e3 * clocked),
                        ("model_pd_bench_gap_pct", bench)):
        if bound > 0:
            figures[name] = gap_pct(run_mv, bound)
        else:
            print(f"# {name} not printed: the worst-case eye of {bound:.4g} mV is shut", file=sys.stderr)
    return figures


# the chain: block decks, model, training on the model

# The far data and the forwarded clock leave their bench drivers on one grid, as
# in the model's decks, so the lane has no lane-to-lane skew.
SKEW_PS = 0.0


def parse_codes(text):
    try:
        values = [int(value) for value in text.split(",")]
    except ValueError:
        raise ValueError(f"codes {text!r} are not five integers") from None
    if len(values) != len(CODE_NAMES):
        raise ValueError(f"codes {text!r} are not five integers: {', '.join(CODE_NAMES)}")
    codes = dict(zip(CODE_NAMES, values))
    ranges = {"trim0": (-32, 31), "trim1": (-32, 31), "rep_str": (0, 31), "rep_slew": (0, 3), "dsk": (0, 127)}
    for name, (low, high) in ranges.items():
        if not low <= codes[name] <= high:
            raise ValueError(f"code {name} = {codes[name]} lies outside {low}..{high}")
    return codes


def sample_blocks(env, plan, workers, seed=MISMATCH_SEED, timing=None, shared=None):
    """Block decks of one mismatch sample at this corner, and the transmitter's timing.

    The transmitter deck carries no sample, and timing, its (own_start, polarity) from
    an earlier sample, saves running it again. With shared, the lane sample's pulse
    file, the decks of characterise.SHARED_DECKS come from it."""
    import concurrent.futures

    folder = env["folder"] / ("model" if seed == MISMATCH_SEED else seed)
    wall = time.monotonic()
    # the transmitter deck runs beside the block decks unless one deck at a time is asked for
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        if timing is None:
            future = pool.submit(transmit_timing, env, plan)
            if workers < 2:
                future.result()
        try:
            which = "block decks" if shared is None else f"block decks but {' and '.join(characterise.SHARED_DECKS)}"
            say(env, f"{which} of sample {seed}, {workers} side by side")
            pulses = characterise.run(env, folder / "blocks", workers, seed, shared)
            say(env, f"block decks of sample {seed} done")
        except characterise.CharacteriseError as error:
            raise LaneError(f"characterisation of sample {seed} failed: {error}") from None
        timing = future.result() if timing is None else timing
    return dict(seed=seed, folder=folder, pulses=pulses, timing=timing, wall_s=time.monotonic() - wall)


def sample_stage(blocks, plan, codes=None):
    """The link model of one sample's blocks, and the logic trained on it at the lane's
    own arrival phases (skipped for given codes)."""
    import chain
    import model

    wall = time.monotonic()
    own_start, polarity = blocks["timing"]
    link = model.Link.load(blocks["pulses"])
    phase = echo_phase_ui(own_start, plan["t0"], link.own_start)
    try:
        result = chain.evaluate(link, blocks["pulses"], blocks["folder"], codes, phase, SKEW_PS)
    except chain.ChainError as error:
        raise LaneError(f"sample {blocks['seed']}: {error}") from None
    result.update(link=link, own_start=own_start, polarity=polarity, echo_phase_ui=phase, skew_ps=SKEW_PS,
                  seed=blocks["seed"], wall_s=blocks["wall_s"] + time.monotonic() - wall)
    return result


# trainings at most before the lane takes the phase of the last one
MAX_TRAININGS = 2


def worst_stage(env, plan, workers, codes=None):
    """Block decks and transmitter timing at the nominal plan, then from the lane sample's
    model the worst echo phase, the logic trained there, and the start states that put
    every source at its worst at the target far bits. Returns the stage with the plan of
    the run.

    The worst phase follows the replica codes, which the training sets, so the first
    training runs at the phase of the model's reference codes and a second one where the
    trained codes move the worst phase by more than PHASE_TOLERANCE_UI."""
    import chain
    import model

    cpu = child_cpu()
    blocks = sample_blocks(env, plan, workers)
    wall = time.monotonic()
    link = model.Link.load(blocks["pulses"])
    own_start, polarity = blocks["timing"]
    active_from = plan["far"]["active_from"]
    far = symbols_of(plan["far"]["bits"], active_from)
    span = (active_from + TARGET_SPAN[0], active_from + TARGET_SPAN[1])
    base = own_start - plan["t0"]
    probe = chain.reference_codes(link) if codes is None else codes
    result, trained, rounds = None, None, 0
    try:
        while True:
            choice = alignment.choose_phase(link, probe, far, span, base)
            phase = echo_phase_ui(own_start + choice["shift"], plan["t0"], link.own_start)
            if trained is not None and (echo_phase_error_ui(phase, trained["phase"]) <= PHASE_TOLERANCE_UI
                                        or rounds == MAX_TRAININGS or codes is not None):
                break
            folder = blocks["folder"] / f"round{rounds}"
            say(env, f"{'training' if codes is None else 'model at the given codes'} at echo phase {phase:.3f} UI")
            result = chain.evaluate(link, blocks["pulses"], folder, codes, phase, SKEW_PS)
            if "training_passed" in result:
                say(env, f"training ended in {'LOCK' if result['training_passed'] else 'FAIL'}")
            trained = dict(phase=phase, shift=choice["shift"], folder=folder)
            probe = result["codes"]
            rounds += 1
        states = alignment.choose_states(link, probe, far, choice["targets"], base + trained["shift"], polarity,
                                         active_from, FAR_BITS)
        reach, _, _ = alignment.reach_eye(link, probe, base + trained["shift"], link.clock_delays(probe["dsk"]),
                                          alignment.all_starts(link, base + trained["shift"]))
    except chain.ChainError as error:
        raise LaneError(f"sample {blocks['seed']}: {error}") from None
    except alignment.AlignmentError as error:
        raise LaneError(f"worst case of sample {blocks['seed']}: {error}") from None
    case = dict(tx_shift=trained["shift"], own_seed=states["own"]["seed"],
                neighbour_seeds={name: states["neighbours"][name]["seed"] for name in NEIGHBOUR_SEEDS},
                neighbour_starts={name: states["neighbours"][name]["start"] for name in NEIGHBOUR_SEEDS})
    start = own_start + trained["shift"]
    result.update(link=link, own_start=start, polarity=polarity, echo_phase_ui=trained["phase"],
                  echo_position_ui=(start - plan["t0"] + link.own_start) / UI, skew_ps=SKEW_PS,
                  seed=blocks["seed"], plan=make_plan(env["vdd"], case=case), trainings=rounds,
                  training_folder=trained["folder"] / "train" / "train" if codes is None else None,
                  phase_residual_ui=echo_phase_error_ui(phase, trained["phase"]),
                  alignment=dict(choice, shift=trained["shift"], states=states, reach=reach),
                  wall_s=blocks["wall_s"] + time.monotonic() - wall, cpu_s=child_cpu() - cpu)
    return result


def model_stage(env, plan, workers, codes=None):
    """Block decks, transmitter timing, link model and training on the lane's sample: at
    the worst case, or with env["nominal"] at the earlier lanes' stimulus."""
    if not env.get("nominal"):
        return worst_stage(env, plan, workers, codes)
    cpu = child_cpu()
    blocks = sample_blocks(env, plan, workers)
    say(env, "training on the model" if codes is None else "model at the given codes")
    result = sample_stage(blocks, plan, codes)
    if "training_passed" in result:
        say(env, f"training ended in {'LOCK' if result['training_passed'] else 'FAIL'}")
    result["cpu_s"] = child_cpu() - cpu
    result["echo_position_ui"] = (result["own_start"] - plan["t0"] + result["link"].own_start) / UI
    result["training_folder"] = blocks["folder"] / "train" / "train" if codes is None else None
    return result


def sample_count(text):
    """The model bench's sample count: all of them when not given, else 1 or all."""
    if text is None:
        return len(MODEL_SAMPLES)
    try:
        value = float(text)
    except (TypeError, ValueError):
        value = math.nan
    if value not in (1, len(MODEL_SAMPLES)):
        raise LaneError(f"model_samples must be 1 or {len(MODEL_SAMPLES)}, not {text!r}")
    return int(value)


def bench_samples(env):
    """Mismatch samples of the model bench: all of them as drawn, the lane's alone with
    scaled wires or with a count of 1."""
    count = sample_count(env.get("model_samples"))
    if env["wire_scale"] != 1.0 or count == 1:
        return (MISMATCH_SEED,)
    return MODEL_SAMPLES


def model_bench(env, plan, workers, codes=None, samples=MODEL_SAMPLES):
    """The lane sample's block decks first, then the other samples side by side, each
    sharing the deskew decks with the lane sample, which it hardly changes.
    Each sample trains as soon as its decks are done. The transmitter's timing of the
    first serves the rest. Returns the stages by sample."""
    import concurrent.futures

    import chain

    if samples[0] != MISMATCH_SEED:
        raise LaneError(f"the model bench starts from the lane's sample {MISMATCH_SEED!r}")
    stages = {}
    side = max(1, workers // 2)
    with concurrent.futures.ThreadPoolExecutor(max_workers=side) as trainer, \
            concurrent.futures.ThreadPoolExecutor(max_workers=side) as decks:
        first = sample_blocks(env, plan, workers, samples[0])
        futures = {samples[0]: trainer.submit(sample_stage, first, plan, codes)}

        def one(seed):
            blocks = sample_blocks(env, plan, 2, seed, first["timing"], first["pulses"])
            return trainer.submit(sample_stage, blocks, plan, codes)

        for seed, future in [(seed, decks.submit(one, seed)) for seed in samples[1:]]:
            futures[seed] = future.result()
        for seed, future in futures.items():
            stages[seed] = future.result()
            if "training_passed" in stages[seed]:
                say(env, f"training of sample {seed} ended in {'LOCK' if stages[seed]['training_passed'] else 'FAIL'}")
            print(f"# sample {seed}: " + ", ".join(f"{name} {value:.4g}" for name, value in
                                                  chain.sample_figures(stages[seed]).items()), file=sys.stderr)
    return stages


def ami_stage(env, stage):
    """The AMI receive model on the lane sample's own pulse file and trained codes, against
    the link model. Its parameter set and library go into the run folder."""
    import ami_check

    say(env, "AMI receive model")
    try:
        figures = ami_check.compare(stage["pulses"], stage["codes"], env["folder"] / "ami", env["folder"])
    except ami_check.AmiError as error:
        raise LaneError(f"AMI receive model: {error}") from None
    say(env, "AMI receive model done")
    return figures


def main_run(env, plan, codes, bits=None):
    shifts = mismatch.draw(MISMATCH_SEED, mismatch.LANE_PATHS, env["netlist_files"])
    t, waves, timing = run(env, plan, codes, "main", shifts=shifts, bits=bits)
    return t, waves, timing


# own signal in the far-silent prefix

PREFIX_BITS = FAR_FROM_BIT + 2


def rms_about_mean(t, v, window):
    return measure._rms_about_mean(*measure._window(*measure._trace(t, v), window))


def prefix_windows(plan):
    return ((bit_time(plan, STATIC_WINDOW[0]), bit_time(plan, STATIC_WINDOW[1])),
            (bit_time(plan, ON_WINDOW[0]), bit_time(plan, ON_WINDOW[1])))


def prefix_figures(plan, t, waves):
    """rms of the own signal at the slicer input with the replica static and on, and their ratio."""
    static, on = prefix_windows(plan)
    v_diff = waves["v(xslice.rxp)"] - waves["v(xslice.rxn)"]
    echo, residual = rms_about_mean(t, v_diff, static), rms_about_mean(t, v_diff, on)
    return dict(echo_rms_mv=1e3 * echo, residual_rms_mv=1e3 * residual,
                rejection_db=measure.rejection_db(t, v_diff, static, on))


def model_prefix_figures(link, codes, plan, own_start, polarity, step=1e-12):
    """The model's own signal for the run's own bits over the same windows, far end and
    neighbours silent: the echo with the replica off, the residual with it on."""
    from model.link import superpose

    own = symbols_of(plan["own_bits"], polarity=polarity)
    changes = np.abs(np.diff(np.concatenate([own[:1], own]))) / 2
    start = own_start - plan["t0"]
    figures = {}
    for name, window, rep_en in zip(("echo", "residual"), prefix_windows(plan), (False, True)):
        times = np.linspace(window[0], window[1], int(round((window[1] - window[0]) / step)) + 1)
        at = times - plan["t0"]
        pulse, edge, level = link.own_pulse(codes, rep_en)
        values = level + superpose(pulse, own, at - start, link.ui) + superpose(edge, changes, at - start, link.ui)
        figures[f"model_{name}_rms_mv"] = 1e3 * rms_about_mean(times, values, window)
    figures["model_rejection_db"] = 20 * math.log10(figures["model_echo_rms_mv"] / figures["model_residual_rms_mv"])
    return figures


def print_figures(figures, prefix=""):
    for name, value in figures.items():
        if isinstance(value, (float, np.floating)):
            print(f"{prefix}{name} = {float(value):.6g}")
        else:
            print(f"{prefix}{name} = {value}")


def print_model_stage(stage, prefix=""):
    import chain

    chain.print_stage(stage, prefix)
    print_figures(dict(echo_phase_ui=stage["echo_phase_ui"], skew_ps=stage["skew_ps"],
                       stage_cpu_s=stage["cpu_s"], stage_wall_s=stage["wall_s"]), prefix)


def print_model_bench(stages, cpu_s, wall_s):
    """The worst of each main figure over the samples under its own name, then each
    sample's main figures and codes with its name in front. Everything else, codes
    included, is the lane sample's, as the lane's transistors carry it."""
    import chain

    first = stages[MISMATCH_SEED]
    chain.print_stage(first, worst=chain.worst_of_samples(stages))
    print_figures(dict(echo_phase_ui=first["echo_phase_ui"], skew_ps=first["skew_ps"], samples=len(stages),
                       bench_cpu_s=cpu_s, bench_wall_s=wall_s))
    for seed, stage in stages.items():
        figures = dict(chain.sample_figures(stage))
        figures.update({f"code_{name}": stage["codes"][name] for name in CODE_NAMES})
        print_figures(figures, f"sample_{seed}_")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--stage", choices=("model", "lane"), default="lane",
                        help="model: block decks, model and training only; lane: then the transistor lane")
    parser.add_argument("--codes", help="hand-given trim0,trim1,rep_str,rep_slew,dsk in place of the training")
    parser.add_argument("--no-model", action="store_true", help="with --codes: no block decks and no comparison")
    parser.add_argument("--corner", default="tt_25c", help="corner for a run outside signoff")
    parser.add_argument("--wire-scale", type=float, help="wire_scale for a run outside signoff")
    parser.add_argument("--out", help="run folder outside signoff")
    parser.add_argument("--samples", help="model stage outside signoff: 1 for the lane's sample alone, "
                                          f"{len(MODEL_SAMPLES)} for all")
    parser.add_argument("--workers", type=int, default=2,
                        help="block decks side by side; above 1 the transmitter deck runs beside them")
    parser.add_argument("--prefix", action="store_true",
                        help="with --codes: stop after the far-silent prefix and compare the own signal there")
    parser.add_argument("--pulses", help="with --codes: the model from this pulse file, no block decks")
    parser.add_argument("--reuse", action="store_true",
                        help="with --prefix: read the transient already in the run folder instead of running it")
    parser.add_argument("--nominal", action="store_true",
                        help="the earlier lanes' stimulus: ck_tx6 at its first start, the fixed seeds, and the "
                             "training at the echo phase that gives, in place of the model's worst case")
    args = parser.parse_args(argv)
    if args.no_model and not args.codes:
        parser.error("--no-model needs --codes")
    if args.prefix and not args.codes:
        parser.error("--prefix needs --codes")
    if (args.pulses or args.reuse) and not args.prefix:
        parser.error("--pulses and --reuse need --prefix")
    if args.stage == "model" and args.no_model:
        parser.error("--no-model has no model stage to run")
    if args.no_model and not args.nominal:
        parser.error("--no-model has no model to take the worst case from: add --nominal")

    try:
        env = environment(args)
        env["folder"].mkdir(parents=True, exist_ok=True)
        env["progress"] = Progress(env["folder"] / PROGRESS_LOG)
        env["nominal"] = args.nominal
        say(env, f"{args.stage} stage at {env['corner']}, wire_scale {env['wire_scale']:g}, in {env['folder']}")
        plan = make_plan(env["vdd"])
        given = parse_codes(args.codes) if args.codes else None
        codes = given

        stage = None
        if args.stage == "model":
            corner.yield_to_lanes()
            cpu, wall = child_cpu(), time.monotonic()
            stages = model_bench(env, plan, args.workers, given, bench_samples(env))
            print_model_bench(stages, child_cpu() - cpu, time.monotonic() - wall)
            # the parameter sets are for the slice as drawn
            if env["wire_scale"] == 1.0:
                print_figures(ami_stage(env, stages[MISMATCH_SEED]))
            return 0
        if args.prefix:
            if args.reuse:
                t, waves = measure.read_wrdata(env["folder"] / "main" / "lane.dat", SAVED, layout="single")
                if t[-1] < bit_time(plan, PREFIX_BITS) * 0.999:
                    raise LaneError(f"the transient in {env['folder']} stops before the end of the prefix")
                figures = prefix_figures(plan, t, waves)
            else:
                t, waves, timing = main_run(env, plan, codes, PREFIX_BITS)
                figures = prefix_figures(plan, t, waves)
                figures.update(transient_bits=timing["bits"], transient_cpu_s=timing["cpu_s"])
            if not args.no_model:
                import model
                link = model.Link.load(args.pulses) if args.pulses else model_stage(env, plan, args.workers,
                                                                                    codes)["link"]
                own_start, polarity = own_timing(t, waves["v(xslice.dq)"], env["vdd"], plan["own_bits"],
                                                 (bit_time(plan, STATIC_WINDOW[0]), bit_time(plan, ON_WINDOW[1])))
                figures.update(model_prefix_figures(link, codes, plan, own_start, polarity))
                figures["model_residual_error_pct"] = model_error_pct(figures["model_residual_rms_mv"],
                                                                      figures["residual_rms_mv"])
            print_figures(dict({f"code_{name}": codes[name] for name in CODE_NAMES}, **figures))
            return 0
        if not args.no_model:
            stage = model_stage(env, plan, args.workers, codes)
            codes = stage["codes"]
            plan = stage.get("plan", plan)

        print_figures({f"code_{name}": codes[name] for name in CODE_NAMES})
        print(f"codes_from_logic = {stage['from_logic'] if stage else 0}")
        if stage:
            print_model_stage(stage, "model_")
        if stage and "alignment" in stage:
            print_figures(dict(alignment.describe(stage["alignment"])))
            print_figures(dict(model_trainings=stage["trainings"], model_phase_residual_ui=stage["phase_residual_ui"]))

        t, waves, timing = main_run(env, plan, codes)
        say(env, "comparison of the run with the sent bits and the model")
        figures, sampling = figures_of_main_run(env, plan, t, waves)
        figures.update(transient_bits=timing["bits"], transient_cpu_s=timing["cpu_s"],
                       transient_wall_s=timing["wall_s"], transient_cpu_s_per_bit=timing["cpu_s"] / timing["bits"])
        if stage:
            own_start, polarity = own_timing(t, waves["v(xslice.dq)"], env["vdd"], plan["own_bits"],
                                             (bit_time(plan, STATIC_WINDOW[0]), bit_time(plan, ON_WINDOW[1])))
            figures["run_echo_phase_ui"] = echo_phase_ui(own_start, plan["t0"], stage["link"].own_start)
            position = (own_start - plan["t0"] + stage["link"].own_start) / UI
            figures.update(echo_agreement(stage, codes, position))
            compared = model_figures(stage["link"], codes, plan, sampling, own_start, polarity)
            compared["model_eye_error_pct"] = model_error_pct(compared["model_run_eye_height_mv"],
                                                              figures["eye_height_mv"])
            figures.update(compared)
    except (LaneError, RuntimeError, ValueError, FileNotFoundError, KeyError, ImportError) as error:
        print(f"lane failed: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    say(env, "done")
    return 0


if __name__ == "__main__":
    sys.exit(main())
