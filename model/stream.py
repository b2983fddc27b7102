"""Slicer decisions word by word, for the logic bench."""
import math

import numpy as np

WORD = 16
SOURCES = ("far", "own", "n1a", "n1b", "n3a", "n3b")
# the own edge term rides on a history of its own
HISTORIES = SOURCES + ("edge",)


def _symbols(values, name):
    array = np.asarray(values, dtype=np.int64).ravel()
    if array.size != WORD:
        raise ValueError(f"{name} needs {WORD} symbols, got {array.size}")
    if np.any((array < -1) | (array > 1)):
        raise ValueError(f"{name} symbols must be -1, 0 or +1")
    return array.astype(float)


class Stream:
    """Decision g of the stream is taken at (g - 2) * UI + phase on the far UI grid, where
    far bit k starts at k * UI at the far driver. Even g belong to slicer 0 (ck0), odd g
    to slicer 1 (ck180), and phase is each slicer clock's delay folded into two UI. The
    two UI of lead keep every decision causal: it depends on symbols before it only.

    The own response of bit i starts at (i + echo_phase_ui) * UI on the same grid, and far
    bit k starts at k * UI + skew_ps. Neighbours are a dict with any of n1a, n1b (line 1,
    driven at the near and at the far end), n3a and n3b; a missing one is silent. The
    near-end ones (n1a, n3a) switch at their pads with the own driver, bit i with own bit i,
    and the far-end ones start bit k at k * UI. A change of the own symbol adds the edge
    term of the own response, half of it to or from 0."""

    def __init__(self, link, echo_phase_ui=0.0, skew_ps=0.0, noise_seed=None):
        if not 0.0 <= echo_phase_ui < 1.0:
            raise ValueError("echo_phase_ui must lie in [0, 1)")
        self.link = link
        self.ui = link.ui
        self.echo_phase = float(echo_phase_ui) * self.ui
        self.skew = float(skew_ps) * 1e-12
        if abs(self.skew) > self.ui:
            raise ValueError("skew_ps must lie within one UI")
        self.rng = None if noise_seed is None else np.random.default_rng(noise_seed)
        spans = [link.far.end, max(link.echo.end, link.echo_edge.end) - link.own_start]
        spans += [pulse.end for pulse in link.neighbours.values()]
        spans += [pulse.end - link.own_start for pulse in link.near_aggressors.values()]
        self.taps = int(math.ceil(max(spans) / self.ui + 2 + abs(self.skew) / self.ui)) + 2
        # one row of symbols per source, newest last; window j of a word is columns
        # j to j + taps - 1
        self.history = np.zeros((len(HISTORIES), self.taps + WORD - 1))
        self.windows = np.arange(WORD)[:, None] + np.arange(self.taps)[None, :]
        self.count = 0
        self.last = 0
        self._cache = {}

    def _tap_table(self, codes, rep_en):
        key = (tuple(sorted(codes.items())), bool(rep_en))
        if key in self._cache:
            return self._cache[key]
        link = self.link
        delays = link.clock_delays(codes["dsk"])
        if delays is None:
            self._cache[key] = None
            return None
        # fold both clock delays into two UI, slicer 1 within one UI of slicer 0
        phase0 = delays[0] % (2 * self.ui)
        phase1 = delays[1] - 2 * self.ui * round((delays[1] - phase0) / (2 * self.ui))
        lags = np.arange(self.taps)
        own_pulse, own_edge, own_level = link.own_pulse(codes, rep_en)
        own_pulse = own_pulse.shifted(-link.own_start).causal()
        own_edge = own_edge.shifted(-link.own_start).causal()
        # with the replica on, the own response moves with the far level f at the decision
        # as f * product + f * f * square
        terms = {"product": link.far_product, "square": link.far_square} if rep_en else {}
        terms = {name: [pulse.shifted(-link.own_start).causal() for pulse in pair] for name, pair in terms.items()}
        far = link.far.causal()
        rows = {name: np.zeros((2, self.taps)) for name in HISTORIES}
        far_rows = {name: np.zeros((2, 2, self.taps)) for name in terms}
        for slicer, phase in enumerate((phase0, phase1)):
            times = (lags - 2) * self.ui + phase
            rows["far"][slicer] = far(times - self.skew)
            rows["own"][slicer] = own_pulse(times - self.echo_phase)
            rows["edge"][slicer] = own_edge(times - self.echo_phase)
            for name, (pulse, edge) in terms.items():
                far_rows[name][0, slicer] = pulse(times - self.echo_phase)
                far_rows[name][1, slicer] = edge(times - self.echo_phase)
            for name, pulse in link.neighbours.items():
                if name in link.near_aggressors:
                    near = link.near_aggressors[name].shifted(-link.own_start).causal()
                    rows[name][slicer] = near(times - self.echo_phase)
                else:
                    rows[name][slicer] = pulse.causal()(times)
        # the history runs oldest first, so the lags are reversed; a word starts on an
        # even decision, so decision j always belongs to slicer j mod 2
        parity = np.arange(WORD) % 2
        table = dict(
            rows=np.stack([rows[name][:, ::-1][parity] for name in HISTORIES]),
            far_rows={name: pair[:, :, ::-1][:, parity] for name, pair in far_rows.items()},
            threshold=[link.trip(slicer, codes[f"trim{slicer}"]) for slicer in (0, 1)],
            level_active=own_level, level_silent=link.silent)
        self._cache[key] = table
        return table

    def step(self, codes, rep_en, own, far, neighbours=None):
        """Sixteen decisions (0 or 1) of one word, in time order."""
        from .link import check_codes
        codes = check_codes(codes)
        symbols = {"own": _symbols(own, "own"), "far": _symbols(far, "far")}
        neighbours = neighbours or {}
        for name in neighbours:
            if name not in SOURCES[2:]:
                raise ValueError(f"unknown neighbour {name!r}, expected one of {SOURCES[2:]}")
        for name in SOURCES[2:]:
            symbols[name] = _symbols(neighbours[name], name) if name in neighbours else np.zeros(WORD)
        own_row = HISTORIES.index("own")
        previous = self.history[own_row, -1]
        symbols["edge"] = np.abs(np.diff(np.concatenate([[previous], symbols["own"]]))) / 2
        self.history[:, :-WORD] = self.history[:, WORD:]
        self.history[:, -WORD:] = np.stack([symbols[name] for name in HISTORIES])
        self.count += WORD

        table = self._tap_table(codes, rep_en)
        if table is None:
            # no running clock: the slicers stop and the latches hold the last decision
            return [self.last] * WORD

        windows = self.history[:, self.windows]
        parts = np.einsum("kij,kij->ki", windows, table["rows"])
        total = parts.sum(axis=0)
        if table["far_rows"]:
            level = self.link.far_level(parts[HISTORIES.index("far")])
            own_windows = windows[[HISTORIES.index("own"), HISTORIES.index("edge")]]
            for name, power in (("product", 1), ("square", 2)):
                total += level ** power * np.einsum("kij,kij->i", own_windows, table["far_rows"][name])

        # the signal centre moves while the own driver runs
        own_now = symbols["own"] != 0
        total += np.where(own_now, table["level_active"], table["level_silent"])
        if self.rng is not None:
            total += self.rng.normal(0.0, self.link.noise_rms, WORD)
        thresholds = np.asarray(table["threshold"])[np.arange(WORD) % 2]
        decisions = (total > thresholds).astype(int).tolist()
        self.last = decisions[-1]
        return decisions
