#!/usr/bin/env python3
"""Lane bench: the whole slice on transistors through pads and channel, far end and neighbours."""
import argparse
import math
import os
import pathlib
import sys

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))

import corner  # noqa: E402
import measure  # noqa: E402
import prbs  # noqa: E402
import tx_stimulus  # noqa: E402

UI = 1.0 / 12e9
BIT_RATE = 12e9
EDGE = 15e-12

# SPICE levels above the leaves, in include order
LEVELS = ["spice/serialiser.sp", "spice/driver.sp", "spice/tx.sp", "spice/replica.sp",
          "spice/hybrid.sp", "spice/rxclk.sp", "spice/rx.sp", "spice/niaplex_slice.sp",
          "spice/channel.sp", "spice/fwd_line.sp", "spice/bench_drivers.sp"]

# main transient, in far-end bits: settling, replica static, replica on, then far PRBS-7
SETTLE_BITS = 24
STATIC_BITS = 64
REPLICA_BITS = 192
FAR_BITS = 300
ALIGN_BITS = 48

# first far-end bit boundary at the far driver
T0 = 100e-12
# far driver to near pad, and slicer to first rxd capture, with margin
CHANNEL_DELAY = 16e-12
RX_PIPELINE = 1.5e-9

OWN_SEED = 0x1A5
FAR_SEED = 0x55
NEIGHBOUR_SEEDS = {"n1a": 0x2F31, "n1b": 0x0BE7, "n3a": 0x6D09, "n3b": 0x1357}


# a positive trim code raises the slicer's trip point, so it pushes decisions towards 0
TRIM_SIGN = -1

RX_DIVIDERS = ("xdiv3", "xdiv1g5", "xdiv750")


class LaneError(RuntimeError):
    pass


def rx_start_state(prefix="xslice.xrx"):
    """.ic for the receive dividers, which have no reset."""
    nodes = " ".join(f"v({prefix}.{divider}.st)=0" for divider in RX_DIVIDERS)
    return [f".ic {nodes}"]


# environment of the run

def environment(args):
    """Corner header, leaf netlist and run folder, from signoff or from a local run."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    folder = os.environ.get("SIGNOFF_DIR")
    if header and netlist and folder:
        vdd = float(os.environ["SIGNOFF_VDD"])
        name = os.environ.get("SIGNOFF_CORNER", "signoff")
        return dict(header=pathlib.Path(header).read_text(), netlist=f".include {netlist}\n",
                    folder=pathlib.Path(folder), vdd=vdd, corner=name)
    name = args.corner
    cells = sorted((ROOT / "build" / "xschem").glob("*.spice"))
    if not cells:
        raise LaneError("no leaf netlists in build/xschem: run make netlist")
    vdd = corner.corners()[name]["vdd"]
    return dict(header=corner.header(name), netlist="".join(f".include {cell}\n" for cell in cells),
                folder=ROOT / "build" / "runs" / "lane" / name, vdd=vdd, corner=name)


def levels_text():
    lines = []
    for level in LEVELS:
        path = ROOT / level
        if not path.exists():
            raise LaneError(f"missing SPICE level {level}")
        lines.append(f".include {path}")
    return "\n".join(lines) + "\n"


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


def clock_points(vdd, t0, total_bits, edge=EDGE):
    """Forwarded 6 GHz clock, rising at even bit boundaries and falling at odd ones."""
    levels = [vdd * ((index + 1) % 2) for index in range(total_bits)]
    return nrz_points(levels, t0, edge=edge, start=0.0)


def code_bits(value, width):
    return [(value >> index) & 1 for index in range(width)]


def control_sources(vdd, codes, rep_en_at):
    lines = []
    for index, bit in enumerate(code_bits(codes["rep_str"], 5)):
        lines.append(f"Vrep_str{index} rep_str{index} 0 {vdd * bit}")
    for index, bit in enumerate(code_bits(codes["rep_slew"], 2)):
        lines.append(f"Vrep_slew{index} rep_slew{index} 0 {vdd * bit}")
    for slicer in (0, 1):
        for index, bit in enumerate(code_bits(codes[f"trim{slicer}"] & 0x3F, 6)):
            lines.append(f"Vtrim{slicer}_{index} trim{slicer}_{index} 0 {vdd * bit}")
    for index, bit in enumerate(code_bits(codes["dsk"], 7)):
        lines.append(f"Vdsk{index} dsk{index} 0 {vdd * bit}")
    if rep_en_at is None:
        lines.append("Vrep_en rep_en 0 0")
    elif rep_en_at <= 0:
        lines.append(f"Vrep_en rep_en 0 {vdd}")
    else:
        lines.append(f"Vrep_en rep_en 0 pwl(0 0 {rep_en_at:.5e} 0 {rep_en_at + 20e-12:.5e} {vdd})")
    return lines


def slice_instance():
    return ("Xslice pad ckf_pad ck_tx6 txd0 txd1 txd2 txd3 txd4 txd5 txd6 txd7 ck_tx1g5 ck_tx750\n"
            "+ rxd0 rxd1 rxd2 rxd3 rxd4 rxd5 rxd6 rxd7 ck_rx1g5 ck_rx750\n"
            "+ tx_idle rep_en rep_str0 rep_str1 rep_str2 rep_str3 rep_str4 rep_slew0 rep_slew1\n"
            "+ trim0_0 trim0_1 trim0_2 trim0_3 trim0_4 trim0_5 trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim1_5\n"
            "+ dsk0 dsk1 dsk2 dsk3 dsk4 dsk5 dsk6 vdd_slice 0 niaplex_slice\n")


SAVED = ["v(rxd0)", "v(rxd1)", "v(rxd2)", "v(rxd3)", "v(rxd4)", "v(rxd5)", "v(rxd6)", "v(rxd7)",
         "v(ck_rx1g5)", "v(xslice.rxp)", "v(xslice.rxn)", "v(xslice.ck0)", "v(xslice.ck180)",
         "v(far_pad)", "v(pad)", "i(vdd_slice)"]


def build_deck(env, plan, codes, tstop, saved=SAVED, title="niaplex lane"):
    vdd = env["vdd"]
    lines = [title, env["header"], env["netlist"], levels_text()]
    lines.append(f"Vdd_slice vdd_slice 0 {vdd}")
    lines.append(f"Vdd_bench vdd_bench 0 {vdd}")
    lines.append(slice_instance())

    # channel: victim 2, neighbours 1 and 3
    lines.append("Xchan n1_a pad n3_a n1_b far_pad n3_b channel3")
    lines.append(f"Vfar far_in 0 {pwl_points(nrz_points(plan['far']['levels'], plan['t0']))}")
    lines.append("Xfar far_in far_pad vdd_bench 0 far_end")
    for name, node_in, node_pad in (("n1a", "n1a_in", "n1_a"), ("n1b", "n1b_in", "n1_b"),
                                    ("n3a", "n3a_in", "n3_a"), ("n3b", "n3b_in", "n3_b")):
        levels = plan["neighbours"][name]["levels"]
        lines.append(f"V{name} {node_in} 0 {pwl_points(nrz_points(levels, plan['t0']))}")
        lines.append(f"X{name} {node_in} {node_pad} vdd_bench 0 far_end")

    # forwarded clock, edge-aligned with the far data
    lines.append(f"Vckf ckf_in 0 {pwl_points(clock_points(vdd, plan['t0'], plan['total_bits']))}")
    lines.append("Xckf_drv ckf_in ckf_far bench_driver")
    lines.append("Xckf_pad ckf_far vdd_bench 0 pad_esd")
    lines.append("Xckf_line ckf_far ckf_pad chan_line")

    # own transmit clock and txd as the logic drives them
    lines.extend(plan["tx"]["lines"])

    # control pins
    lines.append(f"Vtx_idle tx_idle 0 {vdd * plan.get('tx_idle', 0)}")
    lines.extend(control_sources(vdd, codes, plan.get("rep_en_at")))

    # start state of the dividers, which have no reset
    lines.extend(plan["tx"]["ic"])
    lines.extend(plan.get("rx_ic", []))

    save = " ".join(saved)
    lines.append(f".save {save}")
    lines.append(".options rshunt=1e9")
    lines.append(".control")
    lines.append("set wr_singlescale")
    lines.append("set wr_vecnames")
    # the operating point of the whole slice does not converge (the deskew line sits
    # at its trip point), so the run starts from the .ic state with the supply on
    lines.append(f"tran 1p {tstop:.4e} 0 2p uic")
    lines.append("wrdata lane.dat " + save)
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def make_plan(vdd, far_active_from, total_bits, rep_en_at, tx_idle=0, far_bits=None):
    """Bench stimulus: far end, neighbours, forwarded clock and own data for one transient."""
    t0 = T0
    far_count = total_bits - far_active_from
    if far_count <= 0:
        bits = []
    else:
        bits = prbs.prbs7(far_count, seed=FAR_SEED) if far_bits is None else far_bits[:far_count]
    far_levels = [vdd / 2] * far_active_from + [vdd * bit for bit in bits]
    neighbours = {}
    for name, seed in NEIGHBOUR_SEEDS.items():
        nb_bits = prbs.prbs15(far_count, seed=seed) if far_count > 0 else []
        neighbours[name] = dict(bits=nb_bits, levels=[vdd / 2] * far_active_from + [vdd * b for b in nb_bits])
    own_count = 8 * math.ceil((total_bits + 24) / 8)
    own_bits = prbs.prbs9(own_count, seed=OWN_SEED)
    tx = tx_stimulus.stimulus(own_bits, vdd, prefix="xslice.xtx")
    return dict(t0=t0, total_bits=total_bits, far=dict(bits=bits, levels=far_levels, active_from=far_active_from),
                neighbours=neighbours, own_bits=own_bits, tx=tx, rep_en_at=rep_en_at, tx_idle=tx_idle,
                rx_ic=rx_start_state())


def bit_time(plan, index):
    """Start of far-end bit index at the far driver."""
    return plan["t0"] + index * UI


def run(env, plan, codes, name, saved=SAVED):
    folder = env["folder"] / name
    tstop = bit_time(plan, plan["total_bits"])
    text = build_deck(env, plan, codes, tstop, saved=saved, title=f"niaplex lane {name}")
    corner.run(text, folder, timeout=7200)
    path = folder / "lane.dat"
    t, waves = measure.read_wrdata(path, saved, layout="single")
    return t, waves


# measurements of the main run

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


def sampling_edges(t, ck0, ck180, vdd, window):
    times = np.concatenate([measure.edges(t, ck0, vdd / 2), measure.edges(t, ck180, vdd / 2)])
    times.sort()
    inside = times[(times >= window[0]) & (times <= window[1])]
    if inside.size < 16:
        raise LaneError(f"only {inside.size} slicer clock edges in the eye window")
    gaps = np.diff(inside)
    if np.any(gaps < 0.5 * UI) or np.any(gaps > 1.5 * UI):
        raise LaneError("slicer clock edges are not one UI apart")
    return inside


def figures_of_main_run(env, plan, t, waves):
    vdd = env["vdd"]
    far = plan["far"]
    active_from = far["active_from"]
    end = t[-1]

    # far-end bits from rxd
    rxd = [waves[f"v(rxd{index})"] for index in range(8)]
    start = bit_time(plan, active_from) + RX_PIPELINE
    received = measure.recover_words(t, rxd, waves["v(ck_rx1g5)"], vdd, start=start)
    received = received[:len(received) - len(received) % 8]
    far_result = measure.align(received, far["bits"], search_bits=ALIGN_BITS)

    # own bits at the far bump while the far end is silent
    own_bits = plan["own_bits"]
    first_centre = plan["tx"]["first_bit_time"] + CHANNEL_DELAY
    silent_end = bit_time(plan, active_from) - UI
    own_count = int((silent_end - first_centre) / UI) // 8 * 8
    own_received, _, _ = tx_stimulus.recover_bits(t, waves["v(far_pad)"], first_centre, own_count, vdd / 2)
    own_result = measure.align(own_received, own_bits, search_bits=ALIGN_BITS,
                               orders={"identity": measure.ORDERS["identity"]})

    # time span of the compared far bits, at the near pad
    first_far = far_result.offset + 0
    compared = far_result.compared
    window = (bit_time(plan, active_from + max(first_far, 0)) + CHANNEL_DELAY,
              bit_time(plan, active_from + max(first_far, 0) + compared) + CHANNEL_DELAY)
    window = (window[0], min(window[1], end - UI))

    # transitions inside that span
    own_first = int((window[0] - (plan["tx"]["first_bit_time"] - UI / 2)) / UI)
    own_last = int((window[1] - (plan["tx"]["first_bit_time"] - UI / 2)) / UI)
    own_transitions = measure.transitions(own_bits[max(own_first, 0):own_last])
    k0 = max(first_far, 0)
    aggressor = measure.fewest(measure.transitions(plan["neighbours"][name]["bits"][k0:k0 + compared])
                               for name in NEIGHBOUR_SEEDS)

    # rejection from the prefix
    v_diff = waves["v(xslice.rxp)"] - waves["v(xslice.rxn)"]
    static = (bit_time(plan, SETTLE_BITS + 8), bit_time(plan, SETTLE_BITS + STATIC_BITS))
    on = (bit_time(plan, SETTLE_BITS + STATIC_BITS + 16), bit_time(plan, active_from))
    rejection = measure.rejection_db(t, v_diff, static, on)

    # eye at the slicer input over the compared span
    eye_window = (window[0] + 4 * UI, window[1] - 2 * UI)
    edges = sampling_edges(t, waves["v(xslice.ck0)"], waves["v(xslice.ck180)"], vdd, eye_window)
    guess = int(round((edges[0] - bit_time(plan, active_from)) / UI)) - 1
    offset, agreement = label_offset(t, v_diff, edges, far["bits"], guess, 6)
    labels = far["bits"][offset:offset + len(edges)]
    eye = measure.eye(t, v_diff, edges, labels, UI)

    energy = measure.energy_pj_per_bit(t, waves["i(vdd_slice)"], vdd, window)

    return dict(errors=far_result.errors + own_result.errors, bits=far_result.compared,
                far_errors=far_result.errors, own_errors=own_result.errors, own_bits=own_result.compared,
                own_transitions=own_transitions, aggressor_transitions=aggressor,
                rejection_db=rejection, eye_height_mv=1e3 * eye.height, eye_width_ui=eye.width_ui,
                energy_pj_per_bit=energy, rx_order=list(measure.ORDERS).index(far_result.order),
                eye_label_agreement=agreement)


# code searches on short decks at the same corner

TRIM_BITS = 6
TRIM_RUN_BITS = 36
# Codes 0 to 64 span more than one UI at every corner, which is all the eye
# centre needs. Higher codes lose a continuous clock at ss_105c.
DSK_CODES = (0, 64, 32, 16, 48, 8)
REPLICA_RUN_BITS = 64
REPLICA_WINDOW = (28, 60)
EYE_RUN_BITS = 56
EYE_WINDOW = (24, 52)
DEFAULT_SLEW = 1

TRIM_SAVED = ["v(xslice.xrx.s0)", "v(xslice.xrx.s1)", "v(xslice.ck0)", "v(xslice.ck180)"]
DIFF_SAVED = ["v(xslice.rxp)", "v(xslice.rxn)", "v(xslice.ck0)", "v(xslice.ck180)"]


def default_codes():
    return dict(trim0=0, trim1=0, rep_str=16, rep_slew=DEFAULT_SLEW, dsk=0)


def decisions(t, slicer_out, clock, vdd, after):
    """Slicer decisions held by the SR latch, read at each falling edge of the slicer clock."""
    times = measure.edges(t, clock, vdd / 2, rising=False)
    times = times[times > after]
    if times.size < 4:
        raise LaneError("fewer than four slicer decisions in a trim run")
    return measure.slice_bits(t, slicer_out, times, vdd / 2)


def clock_delay(t, clock, vdd, t0):
    """Steady phase of the slicer clock's rising edges, unwrapped by its first edge after t0."""
    rising = measure.edges(t, clock, vdd / 2)
    rising = rising[rising > t0]
    if rising.size < 6:
        raise LaneError("the slicer clock has fewer than six rising edges")
    steady = rising[len(rising) // 2:] - t0
    phase = circular_mean(steady, 2 * UI)
    first = rising[0] - t0
    return phase + 2 * UI * round((first - phase) / (2 * UI))


def circular_mean(times, period):
    angles = 2 * np.pi * np.asarray(times) / period
    mean = math.atan2(np.mean(np.sin(angles)), np.mean(np.cos(angles)))
    return (mean % (2 * np.pi)) * period / (2 * np.pi)


def crossing_phase(t, v_diff, window, t0):
    """Mean phase, within one UI after t0, at which the slicer input difference crosses zero."""
    inside = (t >= window[0]) & (t <= window[1])
    tt, vv = t[inside], v_diff[inside]
    sign = vv > 0
    flips = np.nonzero(sign[1:] != sign[:-1])[0]
    if flips.size < 8:
        raise LaneError("the far data makes fewer than eight crossings at the slicer input")
    times = tt[flips] - vv[flips] * (tt[flips + 1] - tt[flips]) / (vv[flips + 1] - vv[flips])
    return circular_mean(times - t0, UI)


def pick_dsk(delays, target):
    """Code whose interpolated clock delay lands nearest the target phase, modulo one UI,
    among the measured codes and away from the shortest delay."""
    codes = sorted(delays)
    known = np.array([delays[code] for code in codes])
    if np.any(np.diff(known) <= 0):
        raise LaneError(f"clock delay is not monotonic over codes {codes}")
    best = None
    for code in range(codes[0] + 4, codes[-1] + 1):
        delay = float(np.interp(code, codes, known))
        miss = (delay - target + UI / 2) % UI - UI / 2
        if best is None or abs(miss) < best[0]:
            best = (abs(miss), code)
    return best[1], best[0]


def rms(t, v, window):
    grid = np.arange(window[0], window[1], 1e-12)
    values = measure.sample(t, v, grid)
    return float(np.std(values))


def search_trim(env, codes, log, workers):
    vdd = env["vdd"]
    bounds = [[-32, 31], [-32, 31]]
    delays = {}
    for step in range(TRIM_BITS):
        trial = [(low + high) // 2 for low, high in bounds]
        dsk = DSK_CODES[step % len(DSK_CODES)]
        plan = make_plan(vdd, TRIM_RUN_BITS, TRIM_RUN_BITS, rep_en_at=None, tx_idle=1)
        run_codes = dict(codes, trim0=trial[0], trim1=trial[1], dsk=dsk)
        t, waves = run(env, plan, run_codes, f"trim{step}", saved=TRIM_SAVED)
        delays[dsk] = clock_delay(t, waves["v(xslice.ck0)"], vdd, plan["t0"])
        after = bit_time(plan, TRIM_RUN_BITS // 2)
        for slicer, (node, clock) in enumerate((("v(xslice.xrx.s0)", "v(xslice.ck0)"),
                                                ("v(xslice.xrx.s1)", "v(xslice.ck180)"))):
            ones = decisions(t, waves[node], waves[clock], vdd, after)
            high = sum(ones) * 2 > len(ones)
            if high == (TRIM_SIGN > 0):
                bounds[slicer][1] = trial[slicer]
            else:
                bounds[slicer][0] = trial[slicer]
        log.append(f"trim step {step}: codes {trial} dsk {dsk} -> bounds {bounds}")
    codes = dict(codes, trim0=bounds[0][1 if TRIM_SIGN > 0 else 0], trim1=bounds[1][1 if TRIM_SIGN > 0 else 0])
    return codes, delays


def search_replica(env, codes, log):
    vdd = env["vdd"]
    window = (bit_time({"t0": T0}, REPLICA_WINDOW[0]), bit_time({"t0": T0}, REPLICA_WINDOW[1]))

    def residual(strength, slew, tag):
        plan = make_plan(vdd, REPLICA_RUN_BITS, REPLICA_RUN_BITS, rep_en_at=0.0)
        t, waves = run(env, plan, dict(codes, rep_str=strength, rep_slew=slew), tag, saved=DIFF_SAVED)
        v_diff = waves["v(xslice.rxp)"] - waves["v(xslice.rxn)"]
        grid = np.arange(window[0], window[1], 1e-12)
        return measure.sample(t, v_diff, grid)

    # strength by superposition of two runs, the residual being linear in the code
    low, high = 8, 24
    wave_low = residual(low, DEFAULT_SLEW, "replica_str8")
    wave_high = residual(high, DEFAULT_SLEW, "replica_str24")
    spread = {}
    for strength in range(32):
        estimate = wave_low + (strength - low) / (high - low) * (wave_high - wave_low)
        spread[strength] = float(np.std(estimate))
    strength = min(spread, key=spread.get)
    log.append(f"replica strength {strength}: estimated rms {1e3 * spread[strength]:.2f} mV")

    # slew at that strength
    measured = {}
    for slew in range(4):
        measured[slew] = float(np.std(residual(strength, slew, f"replica_slew{slew}")))
        log.append(f"replica slew {slew} at strength {strength}: rms {1e3 * measured[slew]:.2f} mV")
    slew = min(measured, key=measured.get)
    return dict(codes, rep_str=strength, rep_slew=slew)


def search_eye_phase(env, codes, log):
    vdd = env["vdd"]
    plan = make_plan(vdd, 0, EYE_RUN_BITS, rep_en_at=None, tx_idle=1)
    t, waves = run(env, plan, dict(codes, dsk=0), "eye_phase", saved=DIFF_SAVED)
    v_diff = waves["v(xslice.rxp)"] - waves["v(xslice.rxn)"]
    window = (bit_time(plan, EYE_WINDOW[0]), bit_time(plan, EYE_WINDOW[1]))
    crossing = crossing_phase(t, v_diff, window, plan["t0"])
    delay0 = clock_delay(t, waves["v(xslice.ck0)"], vdd, plan["t0"])
    log.append(f"far data crosses zero at {1e12 * crossing:.1f} ps into the UI")
    return crossing, delay0


def search_codes(env, log, workers=1):
    """Codes for the main run, searched on short transistor decks at this corner.

    Stands in for the training logic, which is not built yet."""
    codes = default_codes()
    import concurrent.futures
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        trim_job = pool.submit(search_trim, env, codes, log, workers)
        replica_job = pool.submit(search_replica, env, codes, log)
        eye_job = pool.submit(search_eye_phase, env, codes, log)
        trimmed, delays = trim_job.result()
        replica = replica_job.result()
        crossing, delay0 = eye_job.result()
    delays.setdefault(0, delay0)
    target = crossing + UI / 2
    dsk, miss = pick_dsk(delays, target)
    log.append(f"clock delay by code (ps): " + ", ".join(f"{code}: {1e12 * delay:.1f}" for code, delay in sorted(delays.items())))
    log.append(f"deskew code {dsk}, {1e12 * miss:.1f} ps from the eye centre")
    return dict(trim0=trimmed["trim0"], trim1=trimmed["trim1"], rep_str=replica["rep_str"],
                rep_slew=replica["rep_slew"], dsk=dsk)


def main_run(env, codes):
    total = SETTLE_BITS + STATIC_BITS + REPLICA_BITS + FAR_BITS
    active_from = SETTLE_BITS + STATIC_BITS + REPLICA_BITS
    plan = make_plan(env["vdd"], active_from, total, rep_en_at=bit_time({"t0": T0}, SETTLE_BITS + STATIC_BITS))
    t, waves = run(env, plan, codes, "main")
    return figures_of_main_run(env, plan, t, waves), plan, t, waves


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt_25c", help="corner for a run outside signoff")
    parser.add_argument("--codes", help="skip the search: trim0,trim1,rep_str,rep_slew,dsk")
    parser.add_argument("--workers", type=int, default=max(1, (os.cpu_count() or 2) // 4))
    args = parser.parse_args(argv)
    try:
        env = environment(args)
        env["folder"].mkdir(parents=True, exist_ok=True)
        log = []
        if args.codes:
            values = [int(value) for value in args.codes.split(",")]
            codes = dict(zip(("trim0", "trim1", "rep_str", "rep_slew", "dsk"), values))
        else:
            codes = search_codes(env, log, args.workers)
        figures, plan, t, waves = main_run(env, codes)
    except (LaneError, RuntimeError, ValueError, FileNotFoundError, KeyError) as error:
        print(f"lane failed: {error}", file=sys.stderr)
        return 1
    (env["folder"] / "search.log").write_text("\n".join(log) + "\n")
    for line in log:
        print(line, file=sys.stderr)
    for name in ("trim0", "trim1", "rep_str", "rep_slew", "dsk"):
        print(f"code_{name} = {codes[name]}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
