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
