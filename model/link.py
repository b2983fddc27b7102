"""Link model of the slice at one corner, built from the pulses of its block decks."""
import math

import numpy as np

from . import budget, pulses
from .pulses import PulseFileError
from .stream import Stream

# uncorrelated clock jitter at each slicer, rms
JITTER_RMS = 0.4e-12

# phase grid of the far eye
PHASE_STEP = 0.1e-12

# aggressor ends by the die that clocks them: the near die's lanes share the own
# transmit clock, the far die's lanes the far data's
NEAR_ENDS = ("n1a", "n3a")
FAR_ENDS = ("n1b", "n3b")
CROSSTALK_PHASES = ("bundle", "independent")

CODE_RANGES = {"trim0": (-32, 31), "trim1": (-32, 31), "rep_str": (0, 31), "rep_slew": (0, 3), "dsk": (0, 127)}


def check_codes(codes):
    if not isinstance(codes, dict):
        raise ValueError("codes must be a dict")
    for name, (low, high) in CODE_RANGES.items():
        if name not in codes:
            raise ValueError(f"codes has no {name}")
        value = codes[name]
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not low <= value <= high:
            raise ValueError(f"code {name} = {value!r} lies outside {low}..{high}")
    return {name: int(codes[name]) for name in CODE_RANGES}


class Link:
    def __init__(self, data, source=""):
        self.source = str(source)
        self.data = data
        self.corner = data["corner"]
        self.vdd = data["vdd"]
        self.wire_scale = data["wire_scale"]
        self.ui = data["ui"]
        self.noise_rms = data["noise_rms"]
        self.jitter_rms = JITTER_RMS
        self.q = budget.Q
        self.far = data["far"]
        self.echo = data["echo"]
        self.echo_edge = data["echo_edge"]
        self.neighbours = data["neighbours"]
        self.silent = data["silent"]
        self.echo_level = data["echo_level"]

        # near-end aggressors on the own pulses' time axis: their pads switch with the own pad
        self.pad_delay = data["pad_delay"]
        self.near_shift = {name: self.pad_delay["own"] - self.pad_delay[name] for name in NEAR_ENDS}
        self.near_aggressors = {name: self.neighbours[name].shifted(self.near_shift[name]) for name in NEAR_ENDS}

        # replica: every slew at the base strength, and the strength slope at one slew
        residuals = data["residuals"]
        self.base_strength = min(key[0] for key in residuals)
        slope_slews = sorted(slew for slew in range(4)
                             if sum(1 for key in residuals if key[1] == slew) >= 2)
        slew = slope_slews[0]
        other = max(key[0] for key in residuals if key[1] == slew)
        low, high = residuals[(self.base_strength, slew)], residuals[(other, slew)]
        span = other - self.base_strength
        self.strength_slope = ((high[0] - low[0]).scaled(1.0 / span), (high[1] - low[1]).scaled(1.0 / span),
                               (high[2] - low[2]) / span)
        self.base = {slew: residuals[(self.base_strength, slew)] for slew in range(4)}

        # own response against the far level f (-1, 0 or +1) as r0 + f*r1 + f*f*r2, from the
        # base code's decks with the far end at mid-rail and held at each rail
        far_held = data["residual_far"]
        deltas = {}
        for level in (1, -1):
            key, pulse, edge = far_held[level]
            reference = residuals[key]
            deltas[level] = (pulse - reference[0], edge - reference[1])
        self.far_product = tuple((high - low).scaled(0.5) for high, low in zip(deltas[1], deltas[-1]))
        self.far_square = tuple((high + low).scaled(0.5) for high, low in zip(deltas[1], deltas[-1]))
        # far signal at the slicer input for a long run of ones, which f is taken against;
        # the median over phases keeps the knees of a sampled pulse out of it
        phases = np.arange(20) * self.ui / 20
        lags = np.arange(math.floor(self.far.times[0] / self.ui) - 1, math.ceil(self.far.end / self.ui) + 2)
        self.far_dc = float(np.median(self.far(phases[:, None] + lags[None, :] * self.ui).sum(axis=1)))

        # own responses start at this time on the stored grid; the stream puts it at 0
        start = min(self.echo.start(), self.echo_edge.start())
        self.own_start = start - 5e-12 if math.isfinite(start) else 0.0

        self.delays = data["delays"]
        self.measured_codes = frozenset(data["measured_codes"])
        self.trim_codes = data["trim_codes"]
        self.trips = data["trips"]
        self.hysteresis = data["hysteresis"]
        self._cache = {}

    @classmethod
    def load(cls, path):
        return cls(pulses.load(path), path)

    # blocks at given codes

    def clock_runs(self, dsk):
        if not 0 <= int(dsk) < pulses.DSK_CODES:
            raise ValueError(f"dsk {dsk} lies outside 0..127")
        return self.delays[0][int(dsk)] is not None

    def clock_delays(self, dsk):
        """Delay of ck0 from a rising forwarded-clock boundary and of ck180 from a falling
        one, both at the far driver (seconds), or None without a running clock."""
        if not self.clock_runs(dsk):
            return None
        return self.delays[0][dsk], self.delays[1][dsk]

    def deskew_step(self, dsk, slicer):
        """Larger of the delay steps to the running neighbour codes."""
        here = self.delays[slicer][dsk]
        steps = [abs(self.delays[slicer][code] - here) for code in (dsk - 1, dsk + 1)
                 if 0 <= code < pulses.DSK_CODES and self.delays[slicer][code] is not None]
        if here is None or not steps:
            raise ValueError(f"no deskew step at code {dsk}")
        return max(steps)

    def interpolation_error(self, dsk, slicer):
        """Largest error of the delay table at a code (seconds): none at a simulated code, and
        half the step to its neighbours at a code interpolated between them."""
        if int(dsk) in self.measured_codes:
            return 0.0
        return self.deskew_step(dsk, slicer) / 2

    def residual(self, rep_str, rep_slew):
        """Own pulse, edge term and centre at the slicer input with the replica on, each
        linear in the strength code."""
        pulse, edge, level = self.base[rep_slew]
        offset = rep_str - self.base_strength
        slope_pulse, slope_edge, slope_level = self.strength_slope
        return pulse + slope_pulse.scaled(offset), edge + slope_edge.scaled(offset), level + slope_level * offset

    def own_pulse(self, codes, rep_en, far_level=0.0):
        """Own pulse, edge term and centre; with the replica on, far_level between -1 and +1
        gives the response while the far signal sits at that share of its level for a run of
        ones (+1 and -1 are the decks with the far end held at a rail). The echo, with the
        replica off, is only ever taken with the far end silent."""
        if not rep_en:
            return self.echo, self.echo_edge, self.echo_level
        pulse, edge, level = self.residual(codes["rep_str"], codes["rep_slew"])
        if isinstance(far_level, bool) or not isinstance(far_level, (int, float)) or not -1 <= far_level <= 1:
            raise ValueError(f"far level {far_level!r} lies outside -1..+1")
        if far_level:
            square = far_level * far_level
            pulse = pulse + self.far_product[0].scaled(far_level) + self.far_square[0].scaled(square)
            edge = edge + self.far_product[1].scaled(far_level) + self.far_square[1].scaled(square)
        return pulse, edge, level

    def far_level(self, far_part):
        """Far signal at the slicer input as a level between -1 and +1; a link without a far
        signal has none."""
        if not self.far_dc > 0:
            return np.zeros(np.shape(far_part))
        return np.clip(np.asarray(far_part) / self.far_dc, -1.0, 1.0)

    def trip(self, slicer, trim):
        """Slicer trip point at the trim code (slicer-input volts), between measured codes."""
        return float(np.interp(trim, self.trim_codes, self.trips[slicer]))

    def band(self, slicer):
        """Band about the trip over which the slicer keeps its last bit (volts): the largest
        over the measured codes. A negative band comes from the ramp's step alone and counts
        as none."""
        return max(0.0, max(self.hysteresis[slicer]))

    def threshold(self, slicer, codes, rep_en=True, own_active=True):
        """Slicer trip against the centre of the signal at its input: the residual offset."""
        if own_active:
            centre = self.own_pulse(codes, rep_en)[2]
        else:
            centre = self.silent
        return self.trip(slicer, codes[f"trim{slicer}"]) - centre

    # peak distortion

    def eye(self, codes, rep_en=True, crosstalk_phases="bundle"):
        """Far eye over the phase of the far bit, and the own and crosstalk terms at their
        worst phases. Returns phases, the far half opening and the terms.

        With crosstalk_phases "bundle" the own echo and the near-end aggressors (n1a, n3a)
        share one phase, because the near die clocks all three from one transmit clock, and
        the far-end aggressors (n1b, n3b) share another. "independent" gives every aggressor
        end and the echo a worst phase of its own."""
        codes = check_codes(codes)
        if crosstalk_phases not in CROSSTALK_PHASES:
            raise ValueError(f"crosstalk_phases must be one of {CROSSTALK_PHASES}")
        # the eye follows the replica codes alone, so a sweep of dsk or the trims reuses it
        key = ("eye", codes["rep_str"], codes["rep_slew"], bool(rep_en), crosstalk_phases)
        if key in self._cache:
            return self._cache[key]
        far = self.far.causal()
        phases = np.arange(0.0, far.end, PHASE_STEP)
        main, isi = budget.peak_distortion(far, phases, self.ui)
        pulse, edge, _ = self.own_pulse(codes, rep_en)
        bundle = crosstalk_phases == "bundle"

        # between their samples the own response and the aggressors are linear, so the
        # extremes over the echo phase fall on phases where a lag meets a sample
        grids = [pulse] + ([self.near_aggressors[name] for name in NEAR_ENDS] if bundle else [])
        echo_phases = np.unique(np.concatenate([np.round(np.mod(item.times, self.ui), 18) for item in grids]))
        if rep_en:
            # the upper rail is sampled with the far signal at the inner edge of its own eye,
            # where the eye is widest, and the lower rail at minus that
            level = float(self.far_level(np.max(main - isi)))
            own_low = budget.own_extremes(*self.own_pulse(codes, rep_en, level)[:2], self.ui, echo_phases)[1]
            own_high = budget.own_extremes(*self.own_pulse(codes, rep_en, -level)[:2], self.ui, echo_phases)[0]
        else:
            own_high, own_low = budget.own_extremes(pulse, edge, self.ui, echo_phases)
        if bundle:
            near_terms = {name: budget.cursor_sums(self.near_aggressors[name], echo_phases, self.ui)
                          for name in NEAR_ENDS}
            near = sum(near_terms.values())
            fixed, far_phase = budget.worst_common_phase([self.neighbours[name] for name in FAR_ENDS], self.ui)
            far_terms = {name: float(budget.cursor_sums(self.neighbours[name], [far_phase], self.ui)[0])
                         for name in FAR_ENDS}
        else:
            near_terms = {name: np.full(echo_phases.size, budget.worst_phase(self.neighbours[name], self.ui)[0])
                          for name in NEAR_ENDS}
            near = np.zeros(echo_phases.size)
            far_terms = {name: budget.worst_phase(self.neighbours[name], self.ui)[0] for name in FAR_ENDS}
            fixed = sum(far_terms.values()) + sum(float(term[0]) for term in near_terms.values())
            far_phase = math.nan
        high, low = own_high + near, own_low - near
        worst = int(np.argmax(high - low))
        crosstalk = {name: float(near_terms[name][worst]) for name in NEAR_ENDS}
        crosstalk.update(far_terms)
        result = dict(phases=phases, far=main - isi, main=main, isi=isi, own_high=own_high, own_low=own_low,
                      near=near, high=high, low=low, crosstalk_fixed=fixed, echo_phases=echo_phases,
                      worst=worst, far_phase=far_phase, crosstalk=crosstalk,
                      crosstalk_total=float(near[worst]) + fixed, crosstalk_phases=crosstalk_phases)
        self._cache[key] = result
        return result

    def loss(self, eye, threshold, own=True, crosstalk=True):
        """What comes off the far half opening at the worst echo phase for a slicer whose
        threshold sits at threshold from the signal centre: own signal, crosstalk, offset.
        own=False leaves the own driver silent, crosstalk=False the aggressors."""
        near = eye["near"] if crosstalk else np.zeros_like(eye["near"])
        fixed = eye["crosstalk_fixed"] if crosstalk else 0.0
        if own:
            high, low = eye["own_high"] + near, eye["own_low"] - near
        else:
            high, low = near, -near
        return fixed + float(np.max(np.maximum(threshold - low, high - threshold)))

    def eye_centre(self, eye):
        """Half opening of the eye at each phase, the index of its largest value, its open
        run (or None) and the phase of the middle of the open eye, or of the far end's own
        eye when the rest shuts it."""
        far = eye["far"]
        worst = eye["worst"]
        spread = float(eye["high"][worst] - eye["low"][worst])
        half = far - eye["crosstalk_fixed"] - spread / 2
        centre = int(np.argmax(half))
        run = budget.open_interval(half, centre)
        middle = run if run is not None else budget.open_interval(far, int(np.argmax(far)))
        if middle:
            centre_phase = float(eye["phases"][0] + PHASE_STEP * sum(middle) / 2)
        else:
            centre_phase = float(eye["phases"][centre])
        return half, centre, run, centre_phase

    def sample_phase(self, codes, slicer, centre_phase):
        """Sampling instant of a slicer nearest the eye centre, or None without a running clock."""
        delays = self.clock_delays(codes["dsk"])
        if delays is None:
            return None
        return centre_phase + (delays[slicer] - centre_phase + self.ui / 2) % self.ui - self.ui / 2

    def error_rate(self, codes, slicer, rep_en=True, crosstalk_phases="bundle", own=True, crosstalk=True):
        """Estimated error rate of one slicer over the phase of the far bit.

        The peak-distortion opening at the slicer's threshold, less half its band, meets
        the noise at each phase, and the result is smeared by the clock jitter. The trained
        offset sits in the threshold and the delays of ck0 and ck180 at the code (duty-cycle
        error included) in the sampling instants, so neither is taken off again. The one
        timing term added is the delay table's error at an interpolated code. own=False and
        crosstalk=False leave those terms out, as in loss(). Returns phases, rate, opening
        (volts, before noise), threshold and the sampling phase (None without a clock)."""
        codes = check_codes(codes)
        if slicer not in (0, 1):
            raise ValueError(f"slicer {slicer!r} is neither 0 nor 1")
        eye = self.eye(codes, rep_en, crosstalk_phases)
        centre_phase = self.eye_centre(eye)[3]
        threshold = self.threshold(slicer, codes, rep_en, own_active=own)
        # the last bit moves the trip by up to half the band either way
        opening = eye["far"] - self.loss(eye, threshold, own=own, crosstalk=crosstalk) - self.band(slicer) / 2
        sample = self.sample_phase(codes, slicer, centre_phase)
        shift = 0.0 if sample is None else self.interpolation_error(codes["dsk"], slicer)
        rate = budget.error_rate(eye["phases"], opening, self.noise_rms, self.jitter_rms, shift)
        return dict(phases=eye["phases"], rate=rate, opening=opening, threshold=threshold, sample=sample,
                    time_shift=shift)

    def margins(self, codes, rep_en=True, crosstalk_phases="bundle"):
        """Eye, and each slicer's voltage and timing margin at an estimated 1e-12 error rate,
        with the crosstalk phases of eye(). The echo and crosstalk figures are taken at the
        phase that is worst for the eye, so they add up to its loss. The timing margin is
        read from error_rate(), the voltage margin takes Q times the noise off the opening
        at the sampling phase."""
        codes = check_codes(codes)
        eye = self.eye(codes, rep_en, crosstalk_phases)
        phases = eye["phases"]
        worst = eye["worst"]
        half, centre, run, centre_phase = self.eye_centre(eye)
        width = 0.0 if run is None else (run[1] - run[0]) * PHASE_STEP / self.ui
        result = {
            "eye_height_mv": 2e3 * float(half[centre]),
            "eye_width_ui": width,
            "eye_centre_ps": 1e12 * centre_phase,
            "main_mv": 1e3 * float(eye["main"][centre]),
            "isi_mv": 1e3 * float(eye["isi"][centre]),
            "echo_mv": 1e3 * float(eye["own_high"][worst] - eye["own_low"][worst]) / 2,
            "echo_worst_mv": 1e3 * float(np.max(eye["own_high"] - eye["own_low"])) / 2,
            "crosstalk_mv": 1e3 * eye["crosstalk_total"],
            "crosstalk_near_mv": 1e3 * sum(eye["crosstalk"][name] for name in NEAR_ENDS),
            "crosstalk_far_mv": 1e3 * sum(eye["crosstalk"][name] for name in FAR_ENDS),
            "echo_phase_ps": 1e12 * float(eye["echo_phases"][worst]),
            "crosstalk_phases": crosstalk_phases,
            "noise_mv": 1e3 * self.noise_rms,
            "jitter_ps": 1e12 * self.jitter_rms,
            "q": self.q,
        }
        names = ("ck0", "ck180")
        for slicer, name in enumerate(names):
            result[f"slicer_band_{name}_mv"] = 1e3 * self.band(slicer)
        result["slicer_band_mv"] = max(result[f"slicer_band_{name}_mv"] for name in names)
        if not self.clock_runs(codes["dsk"]):
            for name in names:
                result[f"voltage_margin_{name}_mv"] = -math.inf
                result[f"timing_margin_{name}_ui"] = -math.inf
        else:
            for slicer, name in enumerate(names):
                slicer_rate = self.error_rate(codes, slicer, rep_en, crosstalk_phases)
                sample = slicer_rate["sample"]
                index = int(round((sample - phases[0]) / PHASE_STEP))
                if not 0 <= index < phases.size:
                    raise ValueError("sampling phase outside the pulse")
                # A sample already above 1e-12 gives the negative distance to the nearest phase
                # that meets it, and a rate above 1e-12 at every phase half a UI short.
                timing = budget.rate_margin(slicer_rate["rate"], phases, sample)
                timing = max(timing, -self.ui / 2)
                result[f"sample_{name}_ps"] = 1e12 * sample
                result[f"offset_{name}_mv"] = 1e3 * slicer_rate["threshold"]
                result[f"voltage_margin_{name}_mv"] = 1e3 * float(slicer_rate["opening"][index]
                                                                  - self.q * self.noise_rms)
                result[f"timing_margin_{name}_ui"] = timing / self.ui
                result[f"error_rate_{name}"] = float(slicer_rate["rate"][index])
                result[f"deskew_error_{name}_ps"] = 1e12 * slicer_rate["time_shift"]
        result["voltage_margin_mv"] = min(result[f"voltage_margin_{name}_mv"] for name in names)
        result["timing_margin_ui"] = min(result[f"timing_margin_{name}_ui"] for name in names)
        return result

    def latency(self, codes):
        """L such that decision j of a stream carries far bit j - L at these codes: the far
        bit whose cursor is the largest at slicer 0's sampling instant."""
        codes = check_codes(codes)
        delays = self.clock_delays(codes["dsk"])
        if delays is None:
            raise ValueError(f"no running clock at dsk {codes['dsk']}")
        phase = delays[0] % (2 * self.ui)
        lags = np.arange(-1, 6)
        cursors = self.far.causal()((lags - 2) * self.ui + phase)
        return int(lags[np.argmax(cursors)])

    # decisions

    def stream(self, echo_phase_ui=0.0, skew_ps=0.0, noise_seed=None):
        return Stream(self, echo_phase_ui, skew_ps, noise_seed)

    def eye_for_bits(self, codes, far, sample_times, own=None, own_start=0.0, neighbours=None, rep_en=True,
                     neighbour_starts=None):
        """Slicer-input voltage of a run at sample_times and its eye, by superposition.

        Far bit k starts at k * UI at its driver, and neighbour bit k at k * UI plus its
        start in neighbour_starts (0 if not given); own bit i starts at own_start + i * UI
        at the pad on the own decks' timing. Symbols are -1, 0 or +1.
        Each sample is labelled with the far bit whose main cursor it takes. grid holds the
        voltages at the sample times moved by each of offsets (seconds, -UI/2 to +UI/2)."""
        codes = check_codes(codes)
        times = np.asarray(sample_times, dtype=float)
        far = np.asarray(far, dtype=float)
        centre_phase = self.margins(codes, rep_en)["eye_centre_ps"] * 1e-12
        labels_index = np.round((times - centre_phase) / self.ui).astype(int)
        if labels_index.min() < 0 or labels_index.max() >= far.size:
            raise ValueError("sample times reach beyond the far bits")
        labels = far[labels_index]
        if not (np.any(labels > 0) and np.any(labels < 0)):
            raise ValueError("the sampled far bits must hold both levels")
        own_pulse, own_edge, level = self.own_pulse(codes, rep_en)
        if own is None:
            level = self.silent
        else:
            own = np.asarray(own, dtype=float)
            changes = np.abs(np.diff(np.concatenate([own[:1], own]))) / 2

        def own_part(pulse, edge, at):
            return superpose(pulse, own, at - own_start, self.ui) + superpose(edge, changes, at - own_start, self.ui)

        def voltage(at):
            total = np.full(at.shape, level)
            far_part = superpose(self.far, far, at, self.ui)
            total += far_part
            if own is not None:
                total += own_part(own_pulse, own_edge, at)
                if rep_en:
                    # the far level at the sample scales the product of own edge and far signal
                    level_now = self.far_level(far_part)
                    total += level_now * own_part(*self.far_product, at)
                    total += level_now ** 2 * own_part(*self.far_square, at)
            for name, symbols in (neighbours or {}).items():
                start = (neighbour_starts or {}).get(name, 0.0)
                total += superpose(self.neighbours[name], np.asarray(symbols, dtype=float), at - start, self.ui)
            return total

        offsets = np.arange(-50, 51) * 0.01 * self.ui
        grid = voltage(times[None, :] + offsets[:, None])
        opening = grid[:, labels > 0].min(axis=1) - grid[:, labels < 0].max(axis=1)
        run = budget.open_interval(opening, 50)
        width = 0.0 if run is None else (run[1] - run[0]) * 0.01
        return dict(eye_height_mv=1e3 * float(opening[50]), eye_width_ui=width, values=grid[50], labels=labels,
                    offsets=offsets, grid=grid)


def superpose(pulse, symbols, times, ui):
    """Sum over k of symbols[k] * pulse(times - k * ui)."""
    times = np.asarray(times, dtype=float)
    total = np.zeros(times.shape)
    first = math.floor((times.min() - pulse.end) / ui)
    last = math.ceil((times.max() - pulse.times[0]) / ui)
    for k in range(max(first, 0), min(last, symbols.size - 1) + 1):
        if symbols[k]:
            total += symbols[k] * pulse(times - k * ui)
    return total


__all__ = ["Link", "PulseFileError", "JITTER_RMS", "check_codes"]
