"""Peak distortion and the Gaussian tail that turn pulses into margins."""
import math

import numpy as np

TARGET_RATE = 1e-12


def q_of_rate(rate=TARGET_RATE):
    """Q such that a Gaussian tail beyond Q sigma holds rate: 0.5 * erfc(Q / sqrt 2) = rate."""
    if not 0 < rate < 0.5:
        raise ValueError("error rate must lie in (0, 0.5)")
    from scipy.special import erfcinv
    return math.sqrt(2.0) * float(erfcinv(2.0 * rate))


# q_of_rate() written out, which a test holds to the last bit. Every logic bench case starts a
# simulator with the model in it, and scipy would add half a second to each start.
Q = 7.034483825301131


def cursors(pulse, phase, ui, span=None):
    """Samples pulse(phase + k*ui) for every k that reaches the pulse, and the index of k = 0."""
    first = math.floor((pulse.times[0] - phase) / ui) - 1
    last = math.ceil((pulse.end - phase) / ui) + 1
    lags = np.arange(first, last + 1)
    return pulse(phase + lags * ui), int(np.nonzero(lags == 0)[0][0]) if first <= 0 <= last else None


def peak_distortion(pulse, phases, ui):
    """Main cursor and the sum of the other cursors' magnitudes at each phase."""
    phases = np.atleast_1d(np.asarray(phases, dtype=float))
    lags = np.arange(math.floor((pulse.times[0] - phases.max()) / ui) - 1,
                     math.ceil((pulse.end - phases.min()) / ui) + 2)
    grid = pulse(phases[:, None] + lags[None, :] * ui)
    zero = int(np.nonzero(lags == 0)[0][0])
    main = grid[:, zero]
    isi = np.sum(np.abs(grid), axis=1) - np.abs(main)
    return main, isi


def cursor_sums(pulse, phases, ui):
    """Sum of |pulse(theta + k*ui)| over every k, at each phase theta in [0, ui)."""
    phases = np.atleast_1d(np.asarray(phases, dtype=float))
    lags = np.arange(math.floor((pulse.times[0] - ui) / ui) - 1, math.ceil(pulse.end / ui) + 2)
    sums = np.zeros(phases.size)
    for lag in lags:
        sums += np.abs(pulse(phases + lag * ui))
    return sums


def grid_phases(pulses, ui):
    """Phases in [0, ui) where some lag of some pulse meets one of its samples."""
    return np.unique(np.concatenate([np.mod(pulse.times, ui) for pulse in pulses]))


def worst_common_phase(pulses, ui):
    """Largest sum of |p(theta + k*ui)| over k and over the pulses, all at one phase theta,
    and that phase. Aggressors clocked together carry independent data but share theta.

    Between their samples the pulses are linear, so the sum is largest at a phase where
    some lag meets a sample of some pulse, and those phases are all that need trying."""
    phases = grid_phases(pulses, ui)
    sums = sum(cursor_sums(pulse, phases, ui) for pulse in pulses)
    best = int(np.argmax(sums))
    return float(sums[best]), float(phases[best])


def worst_phase(pulse, ui):
    """Largest sum of |pulse(theta + k*ui)| over k, and the phase theta in [0, ui) that gives
    it: the most an aggressor with a phase of its own can add to or take from a sample."""
    return worst_common_phase([pulse], ui)


def open_interval(values, index):
    """Ends (fractional indices) of the run of positive values that holds index, or None."""
    values = np.asarray(values, dtype=float)
    if not values[index] > 0:
        return None
    left = index
    while left > 0 and values[left - 1] > 0:
        left -= 1
    right = index
    while right < values.size - 1 and values[right + 1] > 0:
        right += 1
    # ends interpolated to the zero crossing
    low = left - (values[left] / (values[left] - values[left - 1]) if left > 0 else 0.0)
    high = right + (values[right] / (values[right] - values[right + 1]) if right < values.size - 1 else 0.0)
    return float(low), float(high)


def timing_margin(opening, phases, sample_phase):
    """Distance from sample_phase to the nearer end of the open run of opening around it.

    opening is sampled at phases (uniform). A sample outside every open run gives the
    negative distance to the nearest open phase, and an eye closed everywhere gives -inf."""
    opening = np.asarray(opening, dtype=float)
    phases = np.asarray(phases, dtype=float)
    step = phases[1] - phases[0]
    index = int(round((sample_phase - phases[0]) / step))
    if not 0 <= index < phases.size:
        raise ValueError("sample phase lies outside the phase grid")
    run = open_interval(opening, index)
    if run is None:
        open_phases = phases[opening > 0]
        if open_phases.size == 0:
            return -math.inf
        return -float(np.min(np.abs(open_phases - sample_phase)))
    low, high = (phases[0] + end * step for end in run)
    return float(min(sample_phase - low, high - sample_phase))


# The jitter kernel reaches 10 sigma each way. Cut at 6 sigma, it would drop about 2e-9 of
# its weight, which is more than the 1e-12 that the margin is read at.
JITTER_REACH = 10.0

# floor of the rate on a log scale, where erfc has underflowed to zero
RATE_FLOOR = 1e-300


def _finite_array(values, name):
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not an array of numbers") from None
    if values.ndim != 1 or values.size < 2:
        raise ValueError(f"{name} must be a list of two values or more")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} holds a value that is not finite")
    return values


def _checked_number(value, name, positive=False):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
        raise ValueError(f"{name} {value!r} is not a number")
    value = float(value)
    if not math.isfinite(value) or value < 0 or (positive and value == 0):
        raise ValueError(f"{name} {value!r} must be {'positive' if positive else 'zero or positive'}")
    return value


def error_rate(phases, opening, noise_rms, jitter_rms, time_shift=0.0):
    """Estimated error rate of a slicer at each phase of a uniform grid.

    opening is the worst-case distance (volts) from the slicer's threshold to the nearer
    rail at each phase, with every deterministic term in volts already taken off. The
    Gaussian noise gives a rate at each phase, which is convolved with the Gaussian
    jitter. time_shift (seconds) is a deterministic timing error of unknown sign: each
    phase takes the worse of the rates that far either side."""
    phases = _finite_array(phases, "phases")
    opening = _finite_array(opening, "opening")
    if opening.size != phases.size:
        raise ValueError(f"opening has {opening.size} values for {phases.size} phases")
    step = phases[1] - phases[0]
    if not step > 0 or not np.allclose(np.diff(phases), step, rtol=1e-6, atol=0.0):
        raise ValueError("phases must rise in equal steps")
    noise_rms = _checked_number(noise_rms, "noise rms", positive=True)
    jitter_rms = _checked_number(jitter_rms, "jitter rms")
    time_shift = _checked_number(time_shift, "time shift")

    tail = np.frompyfunc(math.erfc, 1, 1)
    rate = 0.5 * tail(opening / (math.sqrt(2.0) * noise_rms)).astype(float)

    # jitter, with the end values held beyond the grid
    if jitter_rms > 0:
        reach = max(1, math.ceil(JITTER_REACH * jitter_rms / step))
        offsets = np.arange(-reach, reach + 1) * step
        weights = np.exp(-0.5 * (offsets / jitter_rms) ** 2)
        rate = np.convolve(np.pad(rate, reach, mode="edge"), weights / weights.sum(), mode="valid")

    # timing error of either sign, interpolated on log rate
    if time_shift > 0:
        logs = np.log(np.maximum(rate, RATE_FLOOR))
        rate = np.exp(np.maximum(np.interp(phases - time_shift, phases, logs),
                                 np.interp(phases + time_shift, phases, logs)))
    return rate


def rate_margin(rate, phases, sample_phase, target=TARGET_RATE):
    """Distance from sample_phase to the nearer phase where rate rises to target, read on
    log rate. A sample whose rate already exceeds target gives the negative distance to
    the nearest phase that meets it, and a rate above target everywhere gives -inf."""
    rate = _finite_array(rate, "rate")
    if np.any(rate < 0):
        raise ValueError("a rate is negative")
    if not 0 < target < 0.5:
        raise ValueError("target rate must lie in (0, 0.5)")
    depth = math.log10(target) - np.log10(np.maximum(rate, RATE_FLOOR))
    return timing_margin(depth, phases, sample_phase)


def own_extremes(pulse, edge, ui, phases):
    """Largest and smallest own contribution at each phase over every symbol sequence.

    Symbol o_k (k lags back) adds o_k * pulse(phase + k*ui), and a change from o_{k+1}
    to o_k adds edge(phase + k*ui) whichever its direction. The extremes follow from a
    two-state search along the lags, so an edge term of one sign is not counted twice."""
    phases = np.atleast_1d(np.asarray(phases, dtype=float))
    start = min(pulse.times[0], edge.times[0])
    end = max(pulse.end, edge.end)
    lags = np.arange(math.floor((start - phases.max()) / ui) - 1, math.ceil((end - phases.min()) / ui) + 2)
    extremes = []
    for pick in (np.maximum, np.minimum):
        # best[state] over the older lags, state 0 for -1 and 1 for +1
        best = np.zeros((2, phases.size))
        for lag in lags[::-1]:
            main = pulse(phases + lag * ui)
            step = edge(phases + lag * ui)
            low = pick(best[0], best[1] + step) - main
            high = pick(best[1], best[0] + step) + main
            best = np.array([low, high])
        extremes.append(pick(best[0], best[1]))
    return extremes[0], extremes[1]
