#!/usr/bin/env python3
"""Deskew bench: the 128-code sweep of benches/deskew.sp as four transients side by side."""
import argparse
import concurrent.futures
import dataclasses
import math
import os
import pathlib
import re
import sys

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))

import corner  # noqa: E402

DECK = ROOT / "benches" / "deskew.sp"
CELLS = ["ckf_rx", "dsk_cell", "dsk_decode", "ck_split", "pad_esd",
         "strongarm", "sr_latch", "clk_div2", "dmx_latch"]
CODES = 128
SEGMENTS = 4
FIGURES = ["step_max_ps", "step_min_ps", "range_ps", "monotonic", "phase_error_ps"]
PERIOD_PS = 1e12 / 6e9

# Every segment but the first starts two codes ahead of its own. The first of
# them lands straight from code 0 and is taken on the seventh edge after the
# ramp, which put it up to 0.3 ps of delay and 0.67 ps of ck180 error off its
# own segment, so it is dropped. The second is measured in both runs, gives the step into the
# segment's first code from one transient, and must agree within these limits.
# The two runs agreed within 0.012 ps of delay and 0.018 ps of ck180 error at
# the four corners. A code off by one would differ by a whole step (0.24 ps at
# the least), and a divider that came up in the other phase would move the
# ck180 error by 0.1 to 0.3 ps.
LEAD = 2
DELAY_TOLERANCE_PS = 0.05
PHASE_TOLERANCE_PS = 0.1

# Each segment holds its codes for the fewest clock periods, an even count, that
# cover its longest code from the step to the ck180 rise plus a margin. The
# longest code is the segment's last, which has every lower bit set, and a short
# run of that code alone, stepped from code 0, gives the time about 1 ps short.
# The margin covers that and a neighbouring code whose ck180 error is larger
# (by up to 2.6 ps), and keeps the next step four of the simulator's largest
# time steps clear of the ck180 rise. An even count meets every followed edge
# with both dividers in the state that a hold of ten periods gives. The short
# run holds its code 12 periods, and 24 if it overruns them.
HOLD_MARGIN_PS = 20
PROBE_HOLDS = (12, 24)

HOLD_LINE = ".param hold_periods = 10"
FIRST_LINE = ".param first_code = 0"
LAST_LINE = ".param last_code = 127"

CODE_LINE = re.compile(r"code (\d+) delay_ps (\S+) phase_ps (\S+)")
LOST_LINE = re.compile(r"deskew: code (\d+) lost its edge or ran past the next step")
USED_LINE = re.compile(r"hold code (\d+) used_ps (\S+)")
FIGURE_LINE = re.compile(r"(\w+) = (\S+)")


class BenchError(RuntimeError):
    pass


class LostEdge(BenchError):
    pass


@dataclasses.dataclass(frozen=True)
class Segment:
    start: int
    first: int
    last: int

    @property
    def name(self):
        return f"codes_{self.first:03d}_{self.last:03d}"


def segments(codes=CODES, count=SEGMENTS, lead=LEAD):
    """Codes of each run: start is the first simulated, first to last are its own."""
    size = codes // count
    if size * count != codes or not 2 <= lead < size:
        raise ValueError(f"{codes} codes do not split into {count} segments with a lead of {lead}")
    return [Segment(max(0, index * size - lead), index * size, (index + 1) * size - 1) for index in range(count)]


# decks

def hold_periods(used_ps, margin_ps=HOLD_MARGIN_PS):
    """Smallest even count of clock periods that holds a code using used_ps from its step to its ck180 rise."""
    if isinstance(used_ps, bool) or not isinstance(used_ps, (int, float)) or not math.isfinite(used_ps) \
            or used_ps <= 0:
        raise ValueError(f"a code cannot use {used_ps!r} ps")
    periods = math.ceil(round((used_ps + margin_ps) / PERIOD_PS, 9))
    return periods + periods % 2


def deck(header, includes, segment, hold, body=None):
    if isinstance(hold, bool) or not isinstance(hold, int) or hold < 2 or hold % 2:
        raise ValueError(f"a hold of {hold!r} periods is not an even count")
    text = DECK.read_text() if body is None else body
    for line in (HOLD_LINE, FIRST_LINE, LAST_LINE):
        if text.count(line + "\n") != 1:
            raise ValueError(f"benches/deskew.sp must hold the line {line!r} once")
    text = text.replace(HOLD_LINE, f".param hold_periods = {hold}")
    text = text.replace(FIRST_LINE, f".param first_code = {segment.start}")
    text = text.replace(LAST_LINE, f".param last_code = {segment.last}")
    text = re.sub(r"^\.include spice/", f".include {ROOT / 'spice'}/", text, flags=re.M)
    title, _, rest = text.partition("\n")
    return title + "\n" + header.rstrip("\n") + "\n" + includes + rest


def environment(args):
    """Corner header, cell netlists, wire scale and run folder, from signoff or from a local run."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    folder = os.environ.get("SIGNOFF_DIR")
    if header and netlist and folder:
        return dict(header=pathlib.Path(header).read_text(), includes=f".include {netlist}\n",
                    folder=pathlib.Path(folder), corner=os.environ.get("SIGNOFF_CORNER", "signoff"),
                    wire_scale=float(os.environ.get("SIGNOFF_WIRE_SCALE", "1")))
    if args.corner is None:
        raise BenchError("no signoff environment: give --corner")
    wire_scale = 1.0 if args.wire_scale is None else args.wire_scale
    folder = pathlib.Path(args.out) if args.out else ROOT / "build" / "runs" / "deskew" / f"{args.corner}_wire{wire_scale:g}"
    return local_environment(args.corner, args.wire_scale, folder)


def local_environment(corner_name, wire_scale, folder):
    cells = [ROOT / "build" / "xschem" / f"{cell}.spice" for cell in CELLS]
    missing = [str(cell) for cell in cells if not cell.is_file()]
    if missing:
        raise BenchError(f"missing leaf netlists {', '.join(missing)}: run make netlist")
    return dict(header=corner.header(corner_name, wire_scale),
                includes="".join(f".include {cell}\n" for cell in cells),
                folder=pathlib.Path(folder), corner=corner_name,
                wire_scale=1.0 if wire_scale is None else wire_scale)


# segment logs

def read_segment(log, segment, name=None):
    """Delay and ck180 error (ps) of every code that one run measured."""
    name = name or segment.name
    table = {}
    lost = []
    for line in log.splitlines():
        line = line.strip()
        if line.startswith("code "):
            match = CODE_LINE.fullmatch(line)
            if not match:
                raise BenchError(f"{name}: unreadable line {line!r}")
            code = int(match.group(1))
            try:
                values = float(match.group(2)), float(match.group(3))
            except ValueError:
                raise BenchError(f"{name}: unreadable line {line!r}") from None
            if not all(math.isfinite(value) for value in values):
                raise BenchError(f"{name}: code {code} is not a number ({line!r})")
            if code in table:
                raise BenchError(f"{name}: code {code} printed twice")
            table[code] = values
        elif line.startswith("Warning from checkvalid"):
            # a control block expression that names no vector only warns
            raise BenchError(f"{name}: {line}")
        elif line.startswith("deskew:"):
            match = LOST_LINE.fullmatch(line)
            if match:
                lost.append(int(match.group(1)))
            elif line != "deskew: an edge was not found, no figures":
                raise BenchError(f"{name}: unreadable line {line!r}")
    if lost:
        raise LostEdge(f"{name}: codes {', '.join(map(str, lost))} lost their edge or ran past the next step")
    if "deskew: an edge was not found" in log:
        raise BenchError(f"{name}: an edge was not found")
    expected = list(range(segment.start, segment.last + 1))
    if sorted(table) != expected:
        missing = sorted(set(expected) - set(table))
        extra = sorted(set(table) - set(expected))
        raise BenchError(f"{name}: codes missing {missing or 'none'}, codes not asked for {extra or 'none'}")
    printed = {match.group(1) for match in map(FIGURE_LINE.fullmatch, log.splitlines()) if match}
    if not set(FIGURES) <= printed:
        raise BenchError(f"{name}: the deck did not finish its figures")
    return table


def read_used(log, code, name):
    """Time in ps from the step into code to its ck180 rise, from one run's log."""
    found = []
    for line in log.splitlines():
        line = line.strip()
        if line.startswith("hold "):
            match = USED_LINE.fullmatch(line)
            if not match:
                raise BenchError(f"{name}: unreadable line {line!r}")
            if int(match.group(1)) == code:
                try:
                    found.append(float(match.group(2)))
                except ValueError:
                    raise BenchError(f"{name}: unreadable line {line!r}") from None
    if len(found) != 1 or not math.isfinite(found[0]) or found[0] <= 0:
        raise BenchError(f"{name}: code {code} gives {found or 'no'} time from its step to its ck180 rise")
    return found[0]


# merge

def merge(tables, parts):
    """Delays, ck180 errors and steps of all codes from the runs of each segment.

    Each code takes its values from the segment that owns it, and the step into
    a code comes from that same run. A code measured twice must agree, except a
    segment's first, which lands from code 0."""
    if len(tables) != len(parts):
        raise BenchError(f"{len(tables)} segment tables for {len(parts)} segments")
    delays, phases, steps = {}, {}, {}
    for table, segment in zip(tables, parts):
        if sorted(table) != list(range(segment.start, segment.last + 1)):
            raise BenchError(f"{segment.name}: codes do not run from {segment.start} to {segment.last}")
        for code in range(segment.first, segment.last + 1):
            if code in delays:
                raise BenchError(f"code {code} is owned by two segments")
            delays[code], phases[code] = table[code]
            if code - 1 in table and (code - 1 > segment.start or segment.start == segment.first):
                steps[code] = table[code][0] - table[code - 1][0]
    if sorted(delays) != list(range(CODES)):
        raise BenchError(f"codes {sorted(set(range(CODES)) - set(delays))} are in no segment")
    if sorted(steps) != list(range(1, CODES)):
        raise BenchError(f"steps into codes {sorted(set(range(1, CODES)) - set(steps))} are in no run")
    for table, segment in zip(tables, parts):
        for code in range(segment.start + 1, segment.first):
            delay, phase = table[code]
            if abs(delay - delays[code]) > DELAY_TOLERANCE_PS or abs(phase - phases[code]) > PHASE_TOLERANCE_PS:
                raise BenchError(
                    f"code {code}: {segment.name} gives {delay} ps and {phase} ps, its own segment "
                    f"{delays[code]} ps and {phases[code]} ps, beyond {DELAY_TOLERANCE_PS} ps and {PHASE_TOLERANCE_PS} ps")
    return [delays[code] for code in range(CODES)], [phases[code] for code in range(CODES)], \
        [steps[code] for code in range(1, CODES)]


def figures(delays, phases, steps):
    return {
        "step_max_ps": max(steps),
        "step_min_ps": min(steps),
        "range_ps": delays[-1] - delays[0],
        "monotonic": int(all(step > 0 for step in steps)),
        "phase_error_ps": max(phases),
    }


def figure_lines(found):
    return "".join(f"{name} = {found[name]:.6g}\n" for name in FIGURES)


def code_lines(delays, phases):
    return "".join(f"code {code} delay_ps {delay:.6g} phase_ps {phase:.6g}\n"
                   for code, (delay, phase) in enumerate(zip(delays, phases)))


# runs

def simulate(env, segment, hold, folder, name):
    text = deck(env["header"], env["includes"], segment, hold)
    try:
        log = corner.run(text, folder, timeout=None)
    except RuntimeError as error:
        # A code that overruns its hold also fails a measurement, which ngspice
        # reports as an error, so the log decides whether the edge was lost.
        log = (folder / "run.log").read_text() if (folder / "run.log").is_file() else ""
        if not any(LOST_LINE.fullmatch(line.strip()) for line in log.splitlines()):
            raise BenchError(f"{name}: {error}") from None
    return log, read_segment(log, segment, name)


def probe(env, segment):
    """Hold in periods for the segment, and the time its last code uses, from a run of that code alone."""
    code = Segment(segment.last, segment.last, segment.last)
    name = f"{segment.name} probe"
    for hold in PROBE_HOLDS:
        folder = env["folder"] / segment.name / f"probe_{hold}"
        try:
            log, _ = simulate(env, code, hold, folder, name)
        except LostEdge:
            continue
        used = read_used(log, segment.last, name)
        return hold_periods(used), used
    raise BenchError(f"{name}: code {segment.last} lost its edge or ran past {PROBE_HOLDS[-1]} periods")


def run_segment(env, segment):
    hold, used = probe(env, segment)
    _, table = simulate(env, segment, hold, env["folder"] / segment.name, segment.name)
    return table, hold, used


def sweep(env, jobs=SEGMENTS):
    """Run the segments side by side and return the figures.

    The folder's run.log gets the merged code lines and the figures, or the
    reasons why there are none."""
    parts = segments()
    env["folder"].mkdir(parents=True, exist_ok=True)
    log = env["folder"] / "run.log"
    with concurrent.futures.ThreadPoolExecutor(min(jobs, len(parts))) as pool:
        futures = [pool.submit(run_segment, env, segment) for segment in parts]
    errors, tables, holds = [], [], []
    for future, segment in zip(futures, parts):
        try:
            table, hold, used = future.result()
        except BenchError as error:
            errors.append(str(error))
            continue
        tables.append(table)
        holds.append(f"hold {segment.name} periods {hold} code {segment.last} used_ps {used:.6g}\n")
    if errors:
        log.write_text("".join(f"deskew: {error}\n" for error in errors))
        raise BenchError("; ".join(errors))
    try:
        delays, phases, steps = merge(tables, parts)
    except BenchError as error:
        log.write_text(f"deskew: {error}\n")
        raise
    found = figures(delays, phases, steps)
    log.write_text("".join(holds) + code_lines(delays, phases) + figure_lines(found))
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="corner of a local run, outside signoff")
    parser.add_argument("--wire-scale", type=float)
    parser.add_argument("--jobs", type=int, default=SEGMENTS)
    parser.add_argument("--out", help="run folder of a local run")
    args = parser.parse_args()
    corner.yield_to_lanes()
    try:
        env = environment(args)
        found = sweep(env, args.jobs)
    except BenchError as error:
        print(f"deskew: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(figure_lines(found))
    return 0


if __name__ == "__main__":
    sys.exit(main())
