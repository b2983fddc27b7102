"""Worst echo phase and worst alignment of the lane's own and neighbour patterns, from the link model."""
import math

import numpy as np

import prbs

OWN_ORDER = 9
NEIGHBOUR_ORDER = 15

# The own echo's phase is free, because the two dies are mesochronous, and so are the
# start states of the own and neighbour generators. The near-end neighbours (n1a, n3a)
# run on the near die's transmit clock, so their bit grid follows the own bits to the
# pad; the far-end ones (n1b, n3b) run on the far die's clock with the far data. Neither
# neighbour phase is free once the echo phase is chosen.
NEAR_ENDS = ("n1a", "n3a")
FAR_ENDS = ("n1b", "n3b")


class AlignmentError(ValueError):
    pass


def worst_echo_phase(link, codes):
    """Phase of the own response at the sampling instant, within [0, UI), that the model's
    peak-distortion eye takes as its worst (seconds on the own pulse's time axis)."""
    phase = link.margins(codes)["echo_phase_ps"] * 1e-12
    if not (math.isfinite(phase) and 0 <= phase < link.ui * (1 + 1e-9)):
        raise AlignmentError(f"worst echo phase {phase!r} s lies outside one UI")
    return phase % link.ui


def sample_times(link, codes, count):
    """Sampling instants of both slicers over count far bits, from the far driver's first
    bit: ck0 a rising forwarded-clock boundary on, ck180 a falling one. Returns times
    and the slicer of each."""
    delays = link.clock_delays(codes["dsk"])
    if delays is None:
        raise AlignmentError(f"dsk {codes['dsk']} carries no running clock")
    times, slicers = [], []
    for slicer, delay in enumerate(delays):
        first = slicer * link.ui + delay
        times.append(first + 2 * link.ui * np.arange(count // 2 + 1))
        slicers.append(np.full(times[-1].size, slicer))
    times, slicers = np.concatenate(times), np.concatenate(slicers)
    order = np.argsort(times, kind="stable")
    return times[order], slicers[order]


def target_bits(link, codes, far, first, last, slicers=(0, 0)):
    """The far bits between first and last (indices into far, symbols of -1, 0 or +1)
    on the far pattern's worst ISI runs, a one sampled by slicers[0] and a zero by
    slicers[1]: the ones whose far signal at the sampling instant lies nearest the
    centre. Samples are labelled with the far bit whose main cursor they take, as the
    model's eye for a run does. Returns the one first."""
    far = np.asarray(far, dtype=float)
    if not 0 <= first <= last < far.size:
        raise AlignmentError(f"target span {first}..{last} lies outside {far.size} far bits")
    times, slicer_of = sample_times(link, codes, far.size)
    centre = link.margins(codes)["eye_centre_ps"] * 1e-12
    labels = np.round((times - centre) / link.ui).astype(int)
    inside = (labels >= first) & (labels <= last)
    if not np.any(inside):
        raise AlignmentError("no sampling instant in the target span")
    times, slicer_of, labels = times[inside], slicer_of[inside], labels[inside]
    symbols = far[labels]
    if np.any(symbols == 0):
        raise AlignmentError("the target span reaches silent far bits")
    from model.link import superpose
    values = superpose(link.far, far, times, link.ui)
    targets = []
    for symbol, slicer in zip((1, -1), slicers):
        mine = np.flatnonzero((slicer_of == slicer) & (symbols == symbol))
        if mine.size == 0:
            raise AlignmentError(f"slicer {slicer} samples no far bit of level {symbol:+d} in the span")
        pick = int(mine[np.argmin(symbol * values[mine])])
        targets.append(dict(bit=int(labels[pick]), slicer=int(slicer_of[pick]), time=float(times[pick]),
                            symbol=symbol, far=float(values[pick])))
    return targets


def transmit_shift(own_start, time, phase, ui):
    """Delay, within [0, ui), to add to the transmit clock so that the own response, whose
    bit 0 starts at own_start, sits at phase at time."""
    values = [own_start, time, phase, ui]
    if not all(math.isfinite(value) for value in values) or not ui > 0:
        raise AlignmentError("transmit shift needs finite times and a positive UI")
    shift = (time - phase - own_start) % ui
    return 0.0 if shift >= ui else float(shift)


def windows(order, offsets):
    """Bits offsets[j] on of the PRBS period for every start index of the period: row s
    holds the bits that a generator started at period index s sends at those offsets."""
    bits = np.asarray(prbs.period(order), dtype=np.int8)
    starts = np.arange(bits.size)
    return bits, bits[(starts[:, None] + np.asarray(offsets)[None, :]) % bits.size]


def worst_row(values, symbols):
    """Index of the row whose values pull hardest against the target symbols (a column
    each): the lowest sum of symbol times value. Ties take the first row."""
    values = np.asarray(values, dtype=float)
    symbols = np.asarray(symbols, dtype=float)
    if values.ndim != 2 or values.shape[0] == 0 or values.shape[1] != symbols.size:
        raise AlignmentError("contributions and target symbols do not match")
    if not np.all(np.isfinite(values)):
        raise AlignmentError("no finite contribution to pick the worst of")
    if not np.all(np.isin(symbols, (-1, 1))):
        raise AlignmentError(f"target symbols {symbols.tolist()} are not all -1 or +1")
    return int(np.argmin(values @ symbols))


def span_of(begin, end, time, start, ui, first=0, last=None):
    """Bits k, starting at start + k*ui, whose response (from begin to end after the bit's
    start) reaches time, clipped to first..last."""
    low = math.floor((time - start - end) / ui) - 1
    high = math.ceil((time - start - begin) / ui) + 1
    low, high = max(low, first), high if last is None else min(high, last)
    if high < low:
        raise AlignmentError("no bit of the generator reaches the target time")
    return np.arange(low, high + 1)


def own_choice(link, codes, own_start, polarity, targets, far_levels, order=OWN_ORDER):
    """Start state of the own generator whose bits, the first starting at own_start at dq,
    pull hardest against the targets, with the replica on and the far signal at each
    target's far level. Returns the seed, its contribution at each target and the most
    that any bits could give there."""
    from model.budget import own_extremes

    columns, bounds, spans = [], [], []
    parts = [link.own_pulse(codes, True, float(level))[:2] for level in far_levels]
    for target, (pulse, edge) in zip(targets, parts):
        index = span_of(min(pulse.times[0], edge.times[0]), max(pulse.end, edge.end), target["time"],
                        own_start, link.ui, first=1)
        spans.append(np.concatenate([[index[0] - 1], index]))
    bits = None
    for target, (pulse, edge), index in zip(targets, parts, spans):
        lags = target["time"] - own_start - index[1:] * link.ui
        bits, rows = windows(order, index)
        symbols = polarity * (2.0 * rows - 1.0)
        columns.append(symbols[:, 1:] @ pulse(lags) + (np.abs(np.diff(symbols, axis=1)) / 2) @ edge(lags))
        high, low = own_extremes(pulse, edge, link.ui, [(target["time"] - own_start) % link.ui])
        bounds.append(float(low[0]) if target["symbol"] > 0 else float(high[0]))
    values = np.stack(columns, axis=1)
    pick = worst_row(values, [target["symbol"] for target in targets])
    return dict(seed=prbs.seed_at(order, bits.tolist(), pick), values=values[pick].tolist(), bounds=bounds)


def neighbour_choice(pulse, start, targets, first_bit, count, ui, order=NEIGHBOUR_ORDER):
    """Start state of a neighbour generator whose bit j starts at start + (first_bit + j)*ui,
    for j below count, that pulls hardest against the targets. Returns the seed, its
    contribution at each target and the cursor sums, the most any bits could give."""
    columns, bounds = [], []
    bits = None
    for target in targets:
        index = span_of(pulse.times[0], pulse.end, target["time"], start + first_bit * ui, ui, first=0,
                        last=count - 1)
        response = pulse(target["time"] - start - (first_bit + index) * ui)
        bits, rows = windows(order, index)
        columns.append((2.0 * rows - 1.0) @ response)
        bounds.append(-target["symbol"] * float(np.sum(np.abs(response))))
    values = np.stack(columns, axis=1)
    pick = worst_row(values, [target["symbol"] for target in targets])
    return dict(seed=prbs.seed_at(order, bits.tolist(), pick), values=values[pick].tolist(), bounds=bounds)


def near_starts(link, own_start):
    """Bit grid of each near-end neighbour's source, within [0, UI): its pads switch with
    the own pad, the own bit 0 starting at own_start at dq."""
    return {name: float((own_start + link.near_shift[name]) % link.ui) for name in NEAR_ENDS}


def choose_phase(link, codes, far, span, own_start):
    """The worst echo phase, the transmit shift that puts the echo there, and the target
    far bits.

    The two slicers sample a few picoseconds apart on the UI grid, so the echo can sit at
    its worst phase for one of them only. We take the one for which the peak-distortion
    eye at the slicers' instants comes out lower, then a one and a zero on the far
    pattern's worst ISI runs, each on the slicer whose bound for its level is the worse."""
    phase = worst_echo_phase(link, codes)
    delays = link.clock_delays(codes["dsk"])
    if delays is None:
        raise AlignmentError(f"dsk {codes['dsk']} carries no running clock")
    options = []
    for slicer, delay in enumerate(delays):
        shift = transmit_shift(own_start, delay, phase, link.ui)
        height, lows, highs = reach_eye(link, codes, own_start + shift, delays, all_starts(link, own_start + shift))
        options.append((height, slicer, shift, lows, highs))
    height, slicer, shift, lows, highs = min(options, key=lambda option: (option[0], option[1]))
    targets = target_bits(link, codes, far, *span, slicers=(int(np.argmin(lows)), int(np.argmax(highs))))
    return dict(echo_phase=phase, phase_slicer=slicer, shift=shift, targets=targets, reach=height)


def all_starts(link, own_start):
    """Bit grid of every neighbour: the near-end ones with the own pads, the far-end ones
    on the far data's grid."""
    return dict(near_starts(link, own_start), **{name: 0.0 for name in FAR_ENDS})


def choose_states(link, codes, far, targets, own_start, polarity, first_bit, count):
    """Start states of the own generator and of each neighbour that pull hardest against
    the targets, source by source, with the near-end grids at the own pads' phase and
    the far-end ones on the far data's grid."""
    from model.link import superpose

    far = np.asarray(far, dtype=float)
    times = np.array([target["time"] for target in targets])
    levels = [float(level) for level in link.far_level(superpose(link.far, far, times, link.ui))]
    own = own_choice(link, codes, own_start, polarity, targets, levels)
    starts = all_starts(link, own_start)
    neighbours = {}
    for name in NEAR_ENDS + FAR_ENDS:
        choice = neighbour_choice(link.neighbours[name], starts[name], targets, first_bit, count, link.ui)
        neighbours[name] = dict(choice, start=starts[name])
    return dict(own=own, neighbours=neighbours, far_levels=levels)


def describe(case, prefix="alignment_"):
    """name = value pairs of a chosen case, voltages at each target in mV."""
    lines = [("echo_phase_ps", 1e12 * case["echo_phase"]), ("phase_slicer", case["phase_slicer"]),
             ("tx_shift_ps", 1e12 * case["shift"]), ("reach_eye_height_mv", 1e3 * case["reach"])]
    states = case["states"]
    for number, target in enumerate(case["targets"]):
        tag = f"target{number}_"
        lines += [(tag + "bit", target["bit"]), (tag + "slicer", target["slicer"]),
                  (tag + "symbol", target["symbol"]), (tag + "time_ps", 1e12 * target["time"]),
                  (tag + "far_mv", 1e3 * target["far"]), (tag + "far_level", states["far_levels"][number]),
                  (tag + "own_mv", 1e3 * states["own"]["values"][number]),
                  (tag + "own_bound_mv", 1e3 * states["own"]["bounds"][number])]
        for name, choice in states["neighbours"].items():
            lines += [(tag + f"{name}_mv", 1e3 * choice["values"][number]),
                      (tag + f"{name}_bound_mv", 1e3 * choice["bounds"][number])]
    lines.append(("own_seed", states["own"]["seed"]))
    for name, choice in states["neighbours"].items():
        lines += [(f"{name}_seed", choice["seed"]), (f"{name}_start_ps", 1e12 * choice["start"])]
    return [(prefix + name, value) for name, value in lines]


def reach_eye(link, codes, own_start, sample_phases, starts, centre=None):
    """Peak-distortion eye at given sampling instants, the one a run can reach at best.

    sample_phases are the slicers' instants on the far grid, starts the neighbours' bit
    grids (the far-end ones on the far data's). At each instant the far signal takes its
    worst bits, and the own signal and each neighbour theirs, at the phases that the
    clocks fix. Returns the lowest one less the highest zero (volts), and the extremes."""
    from model import budget

    far = link.far.causal()
    if centre is None:
        centre = link.margins(codes)["eye_centre_ps"] * 1e-12
    lows, highs = [], []
    for time in sample_phases:
        # the main cursor is the one that labels the sample, as in the model's eye for a run
        main_phase = centre + (time - centre + link.ui / 2) % link.ui - link.ui / 2
        main, isi = budget.peak_distortion(far, [main_phase], link.ui)
        worst_far = float(main[0] - isi[0])
        level = float(link.far_level(worst_far))
        crosstalk = sum(float(budget.cursor_sums(link.neighbours[name], [(time - start) % link.ui], link.ui)[0])
                        for name, start in starts.items())
        theta = [(time - own_start) % link.ui]
        level_active = link.own_pulse(codes, True)[2]
        own_low = budget.own_extremes(*link.own_pulse(codes, True, level)[:2], link.ui, theta)[1][0]
        own_high = budget.own_extremes(*link.own_pulse(codes, True, -level)[:2], link.ui, theta)[0][0]
        lows.append(level_active + worst_far + own_low - crosstalk)
        highs.append(level_active - worst_far + own_high + crosstalk)
    return float(min(lows) - max(highs)), lows, highs


# echo phases tried for the worst clocked eye, per UI
WORST_STEPS = 200


def worst_reach_eye(link, codes, own_start, sample_phases, steps=WORST_STEPS):
    """reach_eye at its worst over the free echo phase: the own start moved through one UI
    in steps, the near-end neighbours with it and the far-end ones on the far data's grid.
    Returns the height and the move (seconds, within [0, UI)) that gives it."""
    if steps < 1:
        raise AlignmentError("at least one echo phase must be tried")
    centre = link.margins(codes)["eye_centre_ps"] * 1e-12
    best = None
    for step in range(steps):
        move = step * link.ui / steps
        start = own_start + move
        height = reach_eye(link, codes, start, sample_phases, all_starts(link, start), centre)[0]
        if best is None or height < best[0]:
            best = (height, move)
    return best
