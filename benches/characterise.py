#!/usr/bin/env python3
"""Block decks at one corner that give the link model its pulses, noise, clock delays and slicer trips."""
import argparse
import concurrent.futures
import json
import math
import os
import pathlib
import re
import resource
import sys
import time

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))

import corner  # noqa: E402
import measure  # noqa: E402

FORMAT = 3
UI = 1.0 / 12e9
EDGE = 15e-12
PERIOD = 2 * UI

# stored pulse grid, and the spans kept before and after the bit's start. Against 2 ps
# steps, 3 ps moves the far pulse by 0.3 % and the crosstalk sums by 1 %. Against 1 ps,
# 2 ps moves the own residual by 1 % and its worst echo by 0.3 %, and 3 ps by 2 % and
# 0.8 %, so the own decks keep 2 ps.
STEP = UI / 80
MAX_STEP = "3p"
OWN_MAX_STEP = "2p"
PRE_UI = 2
POST_UI = 8

# far and neighbour pulses, one slot each in one transient
PULSE_START = 300e-12
SLOT_UI = PRE_UI + POST_UI + 1

# own-pulse decks: transmit clock and logic data as tx_stimulus drives them, and the
# ck6 cycle that sends the isolated one. The last latch can leave the operating point
# holding a one, and the fall of dq at the first ck6 edge leaves a tail below 0.05 mV
# only after 0.4 ns, so ck6 starts at 10 ps and the baseline before the isolated one
# begins 0.37 ns after that fall. Forcing the latches low with .ic instead costs 5 s of
# operating point a deck. The own responses of the drawn circuit die to 0.2 mV within
# 6 UI, so the decks keep 6 UI after each edge and the stored pulses are zero beyond. A
# response that has not died by then (a slow replica) is run again with the next window,
# three decks a case at most, and every stored pulse is zero-padded to the longest
# window; the dq level goes high for good two UI after the window of the isolated one.
CLOCK_OHMS = 100
DATA_OHMS = 500
DATA_EDGE = 20e-12
OWN_CLOCK_START = 10e-12
OWN_CYCLE = 4
OWN_WINDOWS_UI = (6, 12, 24)
ONES_GAP_UI = 2

# Replica codes of the own-pulse decks: every slew at rep_str 16, near where the
# training lands, and 24 at the default slew for the strength slope. The model takes
# the residual as linear in rep_str with the default slew's slope at every slew, and
# that slope differs between slews, so the base strength is kept near the trained one.
# With a base of 8 the residual at rep_str 16 came out 23 % low at slew 3 against the
# lane's transistors at tt_25c.
STRENGTHS = (16, 24)
DEFAULT_SLEW = 1

# The own edge steps the pad and the replica together, and a pair unbalanced by the
# far signal turns part of that common-mode step into a differential one. The base
# code's own deck runs again with the far driver held at each rail, so that the model
# can take the own response as a function of the far level.
FAR_LEVELS = {"far_high": 1, "far_low": -1}

NEIGHBOURS = ("n1a", "n1b", "n3a", "n3b")
NEIGHBOUR_NODES = {"n1a": "n1_a", "n1b": "n1_b", "n3a": "n3_a", "n3b": "n3_b"}
PAD_NODES = dict({"far": "v(far_pad)"}, **{name: f"v({node})" for name, node in NEIGHBOUR_NODES.items()})
# the near pad as every far-deck source reaches it, which the AMI model's hybrid table is fitted to
NEAR_PAD = "v(pad)"

# slicer trips: a coarse ramp through every code, then a fine one around each. Against
# 2 ps steps, 4 ps moved one fine trip by half a ramp step (0.8 mV) and 8 ps moved no
# coarse one. A slicer that keeps its last bit over a band of inputs wider than the fine
# span (the NOR-latch slicer at ss_105c with doubled wires) makes the fine deck run again
# over the wider spans.
TRIM_CODES = (-32, 0, 31)
TRIP_SOURCE_OHMS = 750
COARSE_SPAN = 0.4
FINE_SPAN = 0.04
FINE_SPANS = (FINE_SPAN, 0.12, COARSE_SPAN)
RAMP_DECISIONS = 24
COARSE_MAX_STEP = "8p"
FINE_MAX_STEP = "4p"

# noise band at the slicer input: the density is flat to about 30 GHz, and a StrongARM
# sampling through an aperture near 20 ps passes about 1/(2 x 20 ps)
NOISE_BAND = (1e7, 2.4e10)

# clock delay tables: codes 0, 64 and 127, each held five clock periods after a settling
# time that lets the first edges cross the whole path at ss_105c. The model interpolates
# between them; codes 32 and 96 measured lay within 0.9 ps of those lines at tt_25c and
# within 0.7 ps at ss_105c. The edges that a code change catches inside the line arrive
# late by a share of the change, about a fifth of a period for a 64-code jump, so the
# running-clock test allows gaps up to 35 % off the period. A dying clock loses whole
# pulses and still fails it.
DSK_CODES = 128
DSK_MEASURED = (0, 64, DSK_CODES - 1)
DSK_DECKS = 1
DSK_HOLD_PERIODS = 5
DSK_GAP_TOLERANCE = 0.35
DSK_MAX_STEP = "2p"
DSK_SETTLE = 2.4e-9
DSK_LAUNCH_AFTER = PERIOD
CLOCK_START = 150e-12

LEVELS = ["spice/serialiser.sp", "spice/driver.sp", "spice/tx.sp", "spice/replica.sp",
          "spice/hybrid.sp", "spice/rxclk.sp", "spice/rx.sp", "spice/channel.sp",
          "spice/fwd_line.sp", "spice/bench_drivers.sp"]


class CharacteriseError(RuntimeError):
    pass


class NotSettled(CharacteriseError):
    """A pulse that has not died away at the end of its window."""


class NotCrossed(CharacteriseError):
    """A slicer whose decisions do not cross from 0 to 1 along a trip ramp."""


# environment

def environment(corner_name="tt_25c", wire_scale=None, folder=None):
    """Header, leaf netlist, vdd and run folder from signoff or from a local corner."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    signoff_folder = os.environ.get("SIGNOFF_DIR")
    if header and netlist and signoff_folder:
        return dict(header=pathlib.Path(header).read_text(), netlist=f".include {netlist}\n",
                    folder=pathlib.Path(folder or signoff_folder), vdd=float(os.environ["SIGNOFF_VDD"]),
                    corner=os.environ.get("SIGNOFF_CORNER", "signoff"),
                    wire_scale=float(os.environ["SIGNOFF_WIRE_SCALE"]) if "SIGNOFF_WIRE_SCALE" in os.environ else None)
    cells = sorted((ROOT / "build" / "xschem").glob("*.spice"))
    if not cells:
        raise CharacteriseError("no leaf netlists in build/xschem: run make netlist")
    try:
        conditions = corner.condition(corner_name)
    except corner.CornerError as error:
        raise CharacteriseError(str(error)) from None
    params = conditions.get("params", {})
    scale = float(wire_scale if wire_scale is not None else params.get("wire_scale", 1.0))
    default = ROOT / "build" / "runs" / "model" / (corner_name if wire_scale is None else f"{corner_name}_wire{scale:g}")
    return dict(header=corner.header(corner_name, wire_scale), netlist="".join(f".include {cell}\n" for cell in cells),
                folder=pathlib.Path(folder or default), vdd=float(conditions["vdd"]), corner=corner_name,
                wire_scale=scale)


def wire_scale_of(env):
    """wire_scale of the run: from env, else from the header's .param line."""
    if env.get("wire_scale") is not None:
        return float(env["wire_scale"])
    match = re.search(r"(?im)^\.param\s+wire_scale\s*=\s*([0-9.eE+-]+)\s*$", env["header"])
    if not match:
        raise CharacteriseError("the corner header sets no wire_scale")
    return float(match.group(1))


def levels_text(levels=LEVELS):
    lines = []
    for level in levels:
        path = ROOT / level
        if not path.exists():
            raise CharacteriseError(f"missing SPICE level {level}")
        lines.append(f".include {path}")
    return "\n".join(lines) + "\n"


# mismatch sample of the lane

def netlist_paths(env):
    paths = re.findall(r"(?im)^\.include\s+(\S+)", env["netlist"])
    if not paths:
        raise CharacteriseError("the leaf netlist names no file to include")
    return paths


def mismatch_alters(env, seed, paths):
    """alter lines that put the named sample on the blocks at paths (role -> instance path)."""
    if seed is None:
        return []
    import mismatch
    try:
        return mismatch.alter_lines(mismatch.draw(seed, paths, netlist_paths(env)))
    except mismatch.MismatchError as error:
        raise CharacteriseError(f"mismatch sample {seed!r}: {error}") from None


FRONT_PATHS = {"amp": "xhyb.xamp", "slicer0": "xsa0", "slicer1": "xsa1", "latch0": "xsr0", "latch1": "xsr1"}


# stimulus helpers

def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:.6f}" for t, v in points) + ")"


def nrz_points(levels, t0, start_level, ui=UI, edge=EDGE):
    """Breakpoints of levels[n] held from t0 + n*ui, edges centred on the boundaries."""
    points = [(0.0, start_level)]
    previous = start_level
    for index, level in enumerate(levels):
        if level != previous:
            begin = t0 + index * ui - edge / 2
            points.append((begin, previous))
            points.append((begin + edge, level))
            previous = level
    return points


def pulse_points(vdd, start, level):
    """Mid-rail, one UI at level from start, then mid-rail again."""
    return nrz_points([level, vdd / 2], start, vdd / 2)


def code_lines(vdd, rep_en, rep_str, rep_slew):
    lines = [f"Vrep_en rep_en 0 {vdd * int(rep_en)}"]
    lines += [f"Vrep_str{bit} rep_str{bit} 0 {vdd * ((rep_str >> bit) & 1)}" for bit in range(5)]
    lines += [f"Vrep_slew{bit} rep_slew{bit} 0 {vdd * ((rep_slew >> bit) & 1)}" for bit in range(2)]
    return lines


def slicer_loads():
    """Both slicers and SR latches on rxp and rxn, held in reset, as the input load."""
    lines = ["Vlo lo 0 0", "Vck_src ck_src 0 0", "Rck0 ck_src ck0 100", "Rck180 ck_src ck180 100"]
    for slicer, clock in ((0, "ck0"), (1, "ck180")):
        trims = " ".join(["lo"] * 6)
        lines += [f"Xsa{slicer} rxp rxn {clock} {trims} op{slicer} on{slicer} vdd 0 strongarm",
                  f"Xsr{slicer} on{slicer} op{slicer} s{slicer} s{slicer}b vdd 0 sr_latch"]
        for net in (f"op{slicer}", f"on{slicer}", f"s{slicer}", f"s{slicer}b"):
            lines.append(f"Cw_{net} {net} 0 {{1f*wire_scale*cap_scale}}")
    lines += ["Cw_ck0 ck0 0 {2f*wire_scale*cap_scale}", "Cw_ck180 ck180 0 {2f*wire_scale*cap_scale}"]
    return lines


def last_stage_lines(vdd, cycle, post):
    """The serialiser's last 2:1 stage and its clocking, sending one even one at ck6
    cycle cycle over zeros, and ones from post + ONES_GAP_UI UI later. Its earlier stages
    only fix the bit timing, and leaving them out makes the deck four times faster; the
    dq edge still comes from the real mux behind both ck6 buffers. The first divider
    stays on ck_tx6 as its load, with its outputs on their wire alone."""
    width = UI - EDGE
    lines = [f"Vck6 ck_tx6_src 0 pulse(0 {vdd} {OWN_CLOCK_START:.5e} {EDGE:.5e} {EDGE:.5e} {width:.5e} {PERIOD:.5e})",
             f"Rck6 ck_tx6_src ck_tx6 {CLOCK_OHMS}"]
    # the even bit changes on ck_tx6's falling edges, 33 to 62 ps after the ck6 rise before
    # the one that takes it, where the serialiser's 4:2 bits change 29 to 73 ps after it;
    # after the pulse both bits go high, so dq settles at its one level. post is even, so
    # the ones start on an even bit as the isolated one does.
    if post % 2:
        raise CharacteriseError(f"own window of {post} UI is odd")
    rise = OWN_CLOCK_START + EDGE / 2 + (2 * cycle - 1) * UI
    ones = rise + (post + ONES_GAP_UI) * UI
    even = [(0.0, 0.0), (rise - DATA_EDGE / 2, 0.0), (rise + DATA_EDGE / 2, vdd),
            (rise + 2 * UI - DATA_EDGE / 2, vdd), (rise + 2 * UI + DATA_EDGE / 2, 0.0),
            (ones - DATA_EDGE / 2, 0.0), (ones + DATA_EDGE / 2, vdd)]
    odd = [(0.0, 0.0), (ones - DATA_EDGE / 2, 0.0), (ones + DATA_EDGE / 2, vdd)]
    lines += [f"Veven even_src 0 {pwl(even)}", f"Reven even_src even {DATA_OHMS}",
              f"Vodd odd_src 0 {pwl(odd)}", f"Rodd odd_src odd {DATA_OHMS}",
              "Xbuf6e ck_tx6 ck6e ck6eb vdd 0 clk_buf",
              "Xbuf6 ck6e ck6 ck6b vdd 0 clk_buf",
              "Xdiv1 ck_tx6 q3 q3b vdd 0 clk_div2",
              "Xl6_e even ck6b ck6 fa vdd 0 ser_latch",
              "Xl6_o0 odd ck6b ck6 fx vdd 0 ser_latch",
              "Xl6_o1 fx ck6 ck6b fb vdd 0 ser_latch",
              "Xmux_f fa fb ck6 ck6b dq vdd 0 ser_mux2"]
    for net in ("ck_tx6", "ck6e", "ck6eb", "ck6", "ck6b", "q3", "q3b", "even", "odd", "fa", "fx", "fb"):
        lines.append(f"Cw_{net} {net} 0 {{1f*wire_scale*cap_scale}}")
    return lines


def front_lines(vdd, own_cycle=None, post=OWN_WINDOWS_UI[0]):
    """Slice blocks at the bump and the slicer input, connected as in the slice level.

    own_cycle is None for a silent driver (tx_idle high, dq held low) or the ck6 cycle
    of one isolated own one, which the ones follow post + ONES_GAP_UI UI later."""
    lines = [f"Vdd vdd 0 {vdd}", f"Vdd_bench vdd_bench 0 {vdd}", "Cw_dq dq 0 {1f*wire_scale*cap_scale}"]
    if own_cycle is None:
        lines += ["Vdq dq_src 0 0", f"Rdq dq_src dq {DATA_OHMS}", f"Vtx_idle tx_idle 0 {vdd}"]
    else:
        lines += last_stage_lines(vdd, own_cycle, post) + ["Vtx_idle tx_idle 0 0"]
    lines += ["Xdrv dq tx_idle pad vdd 0 sst_driver",
              "Xpad pad vdd 0 pad_esd",
              "Xrep dq rep_en rep_str0 rep_str1 rep_str2 rep_str3 rep_str4 rep_slew0 rep_slew1 rep vdd 0 replica",
              "Xhyb pad rep rxp rxn vdd 0 hybrid"]
    for net in ("pad", "rep", "rxp", "rxn"):
        lines.append(f"Cw_{net} {net} 0 {{1f*wire_scale*cap_scale}}")
    return lines + slicer_loads()


def channel_lines(vdd, far=None, neighbours=None):
    """Channel3 with the far end and the four neighbour ends, each a 50 ohm bench driver."""
    neighbours = neighbours or {}
    lines = ["Xchan n1_a pad n3_a n1_b far_pad n3_b channel3"]
    lines.append(f"Vfar far_in 0 {pwl(far) if far else vdd / 2}")
    lines.append("Xfar far_in far_pad vdd_bench 0 far_end")
    for name in NEIGHBOURS:
        source = neighbours.get(name)
        lines.append(f"V{name} {name}_in 0 {pwl(source) if source else vdd / 2}")
        lines.append(f"X{name} {name}_in {NEIGHBOUR_NODES[name]} vdd_bench 0 far_end")
    return lines


def deck(env, title, body, control, extra=()):
    lines = [title, env["header"], env["netlist"], levels_text()]
    lines += list(body) + list(extra)
    lines += [".options rshunt=1e9", ".control"] + list(control) + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def transient(stop, waves, vectors, uic=False, max_step=None, alters=()):
    return list(alters) + ["set wr_singlescale", "set wr_vecnames",
            f"tran 0.2p {stop:.5e} 0 {max_step or MAX_STEP}{' uic' if uic else ''}",
            f"wrdata {waves} " + " ".join(vectors)]


def read_waves(path, names):
    if not pathlib.Path(path).is_file():
        raise CharacteriseError(f"no waveform file {path}")
    return measure.read_wrdata(path, names, layout="single")


# pulse extraction

def cut_pulse(t, v, start, baseline, post=POST_UI):
    """Response from start - PRE_UI to start + post UI on the stored grid, less baseline."""
    grid = start + np.arange(-PRE_UI * UI, post * UI + STEP / 2, STEP)
    if grid[0] < t[0] or grid[-1] > t[-1]:
        raise CharacteriseError("pulse window leaves the transient")
    return np.interp(grid, t, v) - baseline


def level_before(t, v, start, span=UI):
    inside = (t >= start - PRE_UI * UI - span) & (t <= start - PRE_UI * UI)
    if np.count_nonzero(inside) < 3:
        raise CharacteriseError("too few points before the pulse to take its baseline")
    return float(np.mean(v[inside]))


def settled(pulse, name, limit=0.03):
    """A pulse must have died away at the end of its window."""
    peak = float(np.max(np.abs(pulse)))
    tail = float(np.max(np.abs(pulse[-int(UI / STEP):])))
    if not peak > 0:
        raise CharacteriseError(f"{name} pulse is flat")
    if tail > limit * peak:
        raise NotSettled(f"{name} pulse has not settled: tail {1e3 * tail:.2f} mV against peak {1e3 * peak:.2f} mV")


def padded(values, post):
    """A pulse cut post UI after its start, zero-padded to the stored span of post
    UI or more."""
    size = int(round((PRE_UI + post) * UI / STEP)) + 1
    if values.size > size:
        raise CharacteriseError(f"a pulse of {values.size} samples is longer than the stored span of {size}")
    return np.concatenate([values, np.zeros(size - values.size)])


# decks

def far_deck(env, alters=()):
    """Far pulse and the four neighbour pulses in consecutive slots, own driver silent."""
    vdd = env["vdd"]
    order = ("far",) + NEIGHBOURS
    starts = {name: PULSE_START + (index * SLOT_UI + PRE_UI + 1) * UI for index, name in enumerate(order)}
    sources = {name: pulse_points(vdd, starts[name], vdd) for name in order}
    stop = starts[order[-1]] + (POST_UI + 1) * UI
    body = front_lines(vdd, None) + code_lines(vdd, False, 16, DEFAULT_SLEW)
    body += channel_lines(vdd, sources["far"], {name: sources[name] for name in NEIGHBOURS})
    control = transient(stop, "far.dat", ["v(rxp)", "v(rxn)", NEAR_PAD] + list(PAD_NODES.values()), alters=alters)
    return deck(env, "niaplex model far and neighbour pulses", body, control), starts


def own_deck(env, rep_en, rep_str, rep_slew, alters=(), post=OWN_WINDOWS_UI[0], far_level=0):
    """One isolated own one over zeros, and the rise to the one level post + ONES_GAP_UI
    later; the deck runs more than post UI past that rise. The far end is silent, or held
    at a rail for far_level +1 or -1. The pulse is later referred to dq's rising crossing
    of vdd/2."""
    vdd = env["vdd"]
    launch = OWN_CLOCK_START + EDGE / 2 + 2 * OWN_CYCLE * UI
    # dq follows its ck_tx6 edge by up to 110 ps (ss_105c, doubled wires), so the deck
    # runs on for two UI after the window of the last rise rather than one
    stop = launch + (2 * post + ONES_GAP_UI + 2) * UI
    if far_level not in (-1, 0, 1):
        raise CharacteriseError(f"far level {far_level!r} is not -1, 0 or +1")
    far = None if far_level == 0 else [(0.0, vdd * (far_level + 1) / 2)]
    body = front_lines(vdd, OWN_CYCLE, post) + code_lines(vdd, rep_en, rep_str, rep_slew) + channel_lines(vdd, far)
    control = transient(stop, "own.dat", ["v(rxp)", "v(rxn)", "v(dq)", "v(pad)"], alters=alters,
                        max_step=OWN_MAX_STEP)
    title = f"niaplex model own pulse rep_en {int(rep_en)} str {rep_str} slew {rep_slew}"
    if far_level:
        title += f" far {'high' if far_level > 0 else 'low'}"
    return deck(env, title, body, control)


def noise_deck(env, alters=()):
    vdd = env["vdd"]
    body = front_lines(vdd, None) + code_lines(vdd, False, 16, DEFAULT_SLEW) + channel_lines(vdd)
    body[body.index(f"Vfar far_in 0 {vdd / 2}")] = f"Vfar far_in 0 dc {vdd / 2} ac 1"
    control = list(alters) + [f"noise v(rxp,rxn) vfar dec 20 {NOISE_BAND[0]:g} {NOISE_BAND[1]:g}",
               "setplot noise2", "print onoise_total", "print inoise_total"]
    # KLU gives wrong noise, so this deck alone takes the sparse solver
    return deck(env, "niaplex model noise at the slicer input", body, control, extra=[".options sparse"])


def trip_deck(env, centres, span, seed=None, max_step=FINE_MAX_STEP, common=0.6):
    """Slicers behind the hybrid's output resistance and at its output common mode,
    each code on its own ramp about its centre."""
    vdd = env["vdd"]
    turn = (RAMP_DECISIONS + 0.5) * PERIOD + CLOCK_START
    stop = turn + (RAMP_DECISIONS + 0.5) * PERIOD
    lines = [f"Vdd vdd 0 {vdd}", "Vlo lo 0 0", f"Vhi hi 0 {vdd}",
             f"Vck cks 0 pulse(0 {vdd} {CLOCK_START:.5e} {EDGE:.5e} {EDGE:.5e} {PERIOD / 2 - EDGE:.5e} {PERIOD:.5e})",
             f"Vckb cksb 0 pulse({vdd} 0 {CLOCK_START:.5e} {EDGE:.5e} {EDGE:.5e} {PERIOD / 2 - EDGE:.5e} {PERIOD:.5e})",
             "Rck0 cks ck0 100", "Rck180 cksb ck180 100",
             "Cw_ck0 ck0 0 {2f*wire_scale*cap_scale}", "Cw_ck180 ck180 0 {2f*wire_scale*cap_scale}",
             ]
    names = []
    for slicer, clock in ((0, "ck0"), (1, "ck180")):
        for code in TRIM_CODES:
            tag = f"{slicer}_{'m' if code < 0 else 'p'}{abs(code)}"
            centre = centres[slicer][code]
            # rxp and rxn each move by half of the ramp about the common mode
            first, last = centre - span / 2, centre + span / 2
            lines += [f"Vp{tag} cp{tag} 0 pwl(0 {common + first / 2:.6f} {turn:.5e} {common + last / 2:.6f} "
                      f"{stop:.5e} {common + first / 2:.6f})",
                      f"Vn{tag} cn{tag} 0 pwl(0 {common - first / 2:.6f} {turn:.5e} {common - last / 2:.6f} "
                      f"{stop:.5e} {common - first / 2:.6f})",
                      f"Rp{tag} cp{tag} rxp{tag} {{{TRIP_SOURCE_OHMS}*res_scale}}",
                      f"Rn{tag} cn{tag} rxn{tag} {{{TRIP_SOURCE_OHMS}*res_scale}}",
                      f"Cp{tag} rxp{tag} 0 {{1f*wire_scale*cap_scale}}",
                      f"Cn{tag} rxn{tag} 0 {{1f*wire_scale*cap_scale}}"]
            trims = " ".join("hi" if ((code & 0x3F) >> bit) & 1 else "lo" for bit in range(6))
            lines += [f"Xsa{tag} rxp{tag} rxn{tag} {clock} {trims} op{tag} on{tag} vdd 0 strongarm",
                      f"Xsr{tag} on{tag} op{tag} q{tag} qb{tag} vdd 0 sr_latch",
                      f"Co{tag}p op{tag} 0 {{1f*wire_scale*cap_scale}}",
                      f"Co{tag}n on{tag} 0 {{1f*wire_scale*cap_scale}}",
                      f"Cq{tag} q{tag} 0 {{1f*wire_scale*cap_scale}}",
                      f"Cqb{tag} qb{tag} 0 {{1f*wire_scale*cap_scale}}"]
            names.append((slicer, code, f"v(q{tag})"))
    alters = []
    for slicer, code, _ in names:
        tag = f"{slicer}_{'m' if code < 0 else 'p'}{abs(code)}"
        alters += mismatch_alters(env, seed, {f"slicer{slicer}": f"xsa{tag}", f"latch{slicer}": f"xsr{tag}"})
    vectors = [name for _, _, name in names]
    control = transient(stop, "trip.dat", vectors, alters=alters, max_step=max_step)
    text = [f"niaplex model slicer trips", env["header"], env["netlist"], levels_text()] + lines
    text += [".control"] + control + [".endc", ".end"]
    return "\n".join(text) + "\n", names, turn, stop


def subcircuits(text):
    """Ports and device lines of every subcircuit in a netlist text."""
    cells = {}
    name = None
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and name is not None and cells[name]["lines"]:
            cells[name]["lines"][-1] += " " + line[1:]
            continue
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            name = words[1].lower()
            cells[name] = {"ports": [word.lower() for word in words[2:] if "=" not in word], "lines": []}
        elif words[0].lower().startswith(".ends"):
            name = None
        elif name is not None:
            cells[name]["lines"].append(line)
    return cells


def inverter_chain(cell):
    """Internal nets of the inverter chain from a cell's first port to its second: each
    is the drain of a device gated by the previous net with its source on a rail."""
    rails = {"vdd", "vss", "0"}
    drives = {}
    for line in cell["lines"]:
        words = line.lower().split()
        if words[0][0] not in "nm" or len(words) < 5:
            continue
        drain, gate, source = words[1:4]
        if source in rails and drain not in rails and drain != gate:
            drives.setdefault(gate, set()).add(drain)
    start, end = cell["ports"][0], cell["ports"][1]
    chain, net = [], start
    while net != end:
        following = drives.get(net, set())
        if len(following) != 1 or len(chain) > 64:
            raise CharacteriseError(f"no single inverter chain from {start} to {end}")
        net = next(iter(following))
        chain.append(net)
    return chain[:-1]


def deskew_taps(netlist_text, path=None):
    """Nodes along the forwarded-clock path of the rxclk level: the pad, then every stage
    of the deskew line in order. Each hop must be shorter than half a clock period for an
    edge to be followed, so the taps go inside the cells."""
    level = subcircuits(pathlib.Path(path or ROOT / "spice" / "rxclk.sp").read_text()).get("rxclk")
    if level is None:
        raise CharacteriseError("no rxclk subcircuit in the level")
    cells = subcircuits(netlist_text)
    stages = {}
    for line in level["lines"]:
        words = line.lower().split()
        if words[0].startswith("x") and len(words) > 3:
            match = [re.fullmatch(r"line(\d+)", word) for word in words[1:3]]
            if all(match) and int(match[1].group(1)) == int(match[0].group(1)) + 1:
                stages[int(match[0].group(1))] = (words[0], words[-1])
    named = {int(number) for line in level["lines"] for number in re.findall(r"\bline(\d+)\b", line.lower())}
    if not stages or sorted(stages) != list(range(len(stages))) or max(named) != len(stages):
        raise CharacteriseError(f"deskew line cells {sorted(stages)} do not run from line0 to its last line")
    taps = ["ckf_pad", "xclk.line0"]
    for index in sorted(stages):
        instance, cell = stages[index]
        if cell not in cells:
            raise CharacteriseError(f"no netlist of the deskew cell {cell}")
        taps += [f"xclk.{instance}.{net}" for net in inverter_chain(cells[cell])]
        taps.append(f"xclk.line{index + 1}")
    return taps


def netlist_text(env):
    return "\n".join(pathlib.Path(path).read_text() for path in netlist_paths(env))


def dsk_deck(env, codes, alters=()):
    """Forwarded clock path through the deskew line at each code in turn, a word cycle each."""
    vdd = env["vdd"]
    hold = DSK_HOLD_PERIODS * PERIOD
    starts = [DSK_SETTLE + index * hold for index in range(len(codes))]
    stop = DSK_SETTLE + len(codes) * hold
    edges = int((stop - CLOCK_START) / UI) + 2
    levels = [vdd * ((index + 1) % 2) for index in range(edges)]
    clock = nrz_points(levels, CLOCK_START, vdd / 2)
    lines = [f"Vdd vdd 0 pwl(0 0 50p {vdd})", f"Vdd_bench vdd_bench 0 {vdd}",
             f"Vckf ckf_in 0 {pwl(clock)}",
             "Xckf_drv ckf_in ckf_far bench_driver",
             "Xckf_farpad ckf_far vdd_bench 0 pad_esd",
             "Xckf_line ckf_far ckf_pad chan_line",
             "Xckpad ckf_pad vdd 0 pad_esd",
             "Cw_ckf ckf_pad 0 {1f*wire_scale*cap_scale}",
             "Xclk ckf_pad dsk0 dsk1 dsk2 dsk3 dsk4 dsk5 dsk6 ck0 ck180 vdd 0 rxclk"]
    for bit in range(7):
        levels = [vdd * ((code >> bit) & 1) for code in codes]
        points = [(0.0, levels[0])]
        for index in range(1, len(codes)):
            if levels[index] != levels[index - 1]:
                points += [(starts[index] - 10e-12, levels[index - 1]), (starts[index] + 10e-12, levels[index])]
        lines.append(f"Vdsk{bit} dsk{bit}_src 0 {pwl(points)}")
        lines.append(f"Rdsk{bit} dsk{bit}_src dsk{bit} 1k")
    # the clock loads of the receiver: both slicers, the first divider, its dummy and the retiming latch
    lines += [f"Vrxp rxp_src 0 {0.45 + 0.02}", f"Vrxn rxn_src 0 {0.45 - 0.02}",
              "Rrxp rxp_src rxp 750", "Rrxn rxn_src rxn 750", "Vlo lo 0 0",
              "Xsa0 rxp rxn ck0 lo lo lo lo lo lo op0 on0 vdd 0 strongarm",
              "Xsr0 on0 op0 s0 s0b vdd 0 sr_latch",
              "Xsa1 rxp rxn ck180 lo lo lo lo lo lo op1 on1 vdd 0 strongarm",
              "Xsr1 on1 op1 s1 s1b vdd 0 sr_latch",
              "Xdiv3 ck0 d3 d3b vdd 0 clk_div2", "Xbuf3 d3 c3 c3b vdd 0 clk_buf",
              "Xdummy ck180 dd dbd vdd 0 clk_div2",
              "Xrt s0 ck180 ck0 r0 vdd 0 dmx_latch",
              "Cw_ck0 ck0 0 {2f*wire_scale*cap_scale}", "Cw_ck180 ck180 0 {2f*wire_scale*cap_scale}"]
    for net in ("op0", "on0", "op1", "on1", "s0", "s0b", "s1", "s1b", "d3", "d3b", "c3", "c3b", "dd", "dbd", "r0"):
        lines.append(f"Cw_{net} {net} 0 {{1f*wire_scale*cap_scale}}")
    vectors = [f"v({tap})" for tap in deskew_taps(netlist_text(env))] + ["v(ck0)", "v(ck180)"]
    control = transient(stop, "dsk.dat", vectors, uic=True, max_step=DSK_MAX_STEP, alters=alters)
    text = [f"niaplex model deskew codes {codes[0]} to {codes[-1]}", env["header"], env["netlist"], levels_text()]
    text += lines + [".control"] + control + [".endc", ".end"]
    return "\n".join(text) + "\n", starts, stop, vectors


# measurements of the decks

def crossings(t, v, level):
    """Times and directions (+1 rising, -1 falling) of every crossing of level."""
    above = v >= level
    index = np.nonzero(above[1:] != above[:-1])[0]
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    times = t[index] + fraction * (t[index + 1] - t[index])
    return times, np.where(above[index + 1], 1, -1)


def hop_delays(upstream, downstream, window):
    """Delays from each crossing of downstream inside window back to the latest crossing of
    upstream before it, with the downstream direction and whether the hop inverts.
    A hop longer than half a clock period means a lost edge and gives None."""
    up_times, up_directions = upstream
    times, directions = downstream
    inside = (times >= window[0]) & (times <= window[1])
    if np.count_nonzero(inside) < 2:
        return None
    later = times[inside]
    index = np.searchsorted(up_times, later) - 1
    if np.any(index < 0):
        return None
    delays = later - up_times[index]
    if np.any(delays > PERIOD / 2):
        return None
    return delays, directions[inside], directions[inside] != up_directions[index]


def clock_delays(t, waves, vdd, codes, starts, stop):
    """Delay of each slicer clock's rising edge from its forwarded-clock boundary at the far
    driver, per code; None where the running clock is lost.

    The delay is the sum of the hops between consecutive taps of the path, each measured on
    edges that cross that hop while the code is held, so a code needs no edge to travel the
    whole line within its hold. ck0's delay is from a rising (even) boundary and ck180's
    from a falling (odd) one, so slicer 0 samples at 2m*UI + delay0 and slicer 1 at
    (2m+1)*UI + delay180, modulo two UI."""
    half = vdd / 2
    names = [name[2:-1] for name in waves if name not in ("v(ck0)", "v(ck180)")]
    boundaries = np.arange(int((stop - CLOCK_START) / UI) + 1)
    source = (CLOCK_START + boundaries * UI, np.where(boundaries % 2 == 0, 1, -1))
    chain = [source] + [crossings(t, waves[f"v({name})"], half) for name in names]
    ends = {name: crossings(t, waves[f"v({name})"], half) for name in ("ck0", "ck180")}
    hold = DSK_HOLD_PERIODS * PERIOD
    table = {}
    for index, code in enumerate(codes):
        window = (starts[index] + DSK_LAUNCH_AFTER, min(starts[index] + hold, stop))
        result = {}
        for name, parity in (("ck0", 1), ("ck180", -1)):
            hops = [hop_delays(up, down, window) for up, down in zip(chain, chain[1:] + [ends[name]])]
            # the deck jumps 16 codes at a time, so the period that holds the next change
            # may be short
            times, directions = ends[name]
            rising = times[(directions == 1) & (times >= window[0]) & (times <= window[1] - PERIOD / 2)]
            gaps = np.diff(rising)
            running = (all(hop is not None for hop in hops) and gaps.size >= 1
                       and rising.size >= (window[1] - window[0]) / PERIOD - 1.5
                       and np.all(np.abs(gaps - PERIOD) < DSK_GAP_TOLERANCE * PERIOD))
            if not running:
                result = None
                break
            # walk back from a rising edge at the slicer clock, taking each hop for the
            # direction the edge has there
            direction, delay = 1, 0.0
            for delays, directions, inverts in reversed(hops):
                pick = directions == direction
                if not np.any(pick):
                    result = None
                    break
                delay += float(np.mean(delays[pick]))
                if np.mean(inverts[pick]) > 0.5:
                    direction = -direction
            if result is None:
                break
            # a boundary of the other kind than the slicer's own is one UI earlier
            result[name] = delay + (0.0 if direction == parity else UI)
        table[code] = result
    return table


def own_response(t, diff, dq, vdd, name, post=OWN_WINDOWS_UI[0]):
    """Pulse and edge term of the own driver at the slicer input, from one isolated one
    and the rise to the one level that follows it.

    The rising step r and the falling step f are taken apart: r from the last rise, f
    from the isolated one less r. Their odd half gives the pulse that the own symbols
    (+1 or -1) scale, and their even half the edge term that every transition adds
    whatever its direction, because the driver's and the replica's edges differ.

    Both are cut post UI after their edge; a response that has not died by then raises
    NotSettled, so that the deck can be run again with a longer window."""
    start, high = own_reference(t, dq, vdd, post)
    low = level_before(t, diff, start)
    isolated = cut_pulse(t, diff, start, low, post)
    rise = cut_pulse(t, diff, high, low, post)
    lag = int(round(UI / STEP))
    # the falling step, referred to the nominal end of the isolated one
    fall = np.zeros_like(rise)
    fall[:-lag] = isolated[lag:] - rise[lag:]
    fall[-lag:] = fall[-lag - 1]
    swing = float(np.mean(rise[-lag:]))
    if abs(float(np.mean(fall[-2 * lag:-lag])) + swing) > 0.1 * abs(swing) + 2e-3:
        raise NotSettled(f"{name}: the falling step does not settle to minus the rising one")
    odd = (rise - fall) / 2
    even = (rise + fall) / 2
    pulse = (odd - np.concatenate([np.zeros(lag), odd[:-lag]])) / 2
    settled(pulse[:-lag], name, limit=0.1)
    even[-lag:] = 0.0
    # zero beyond the deck's window is added when the pulses are stored
    return dict(pulse=pulse, edge=even, centre=low + swing / 2, swing=swing, post=post)


def own_reference(t, dq, vdd, post=OWN_WINDOWS_UI[0]):
    """dq's rising crossing of vdd/2 at the start of the isolated one, which the own pulses
    are referred to, and the time dq goes high for good. dq may start high, as the latches
    come out of the operating point."""
    times, directions = crossings(t, dq, vdd / 2)
    rising = times[directions == 1]
    if rising.size != 2:
        raise CharacteriseError(f"dq rises {rising.size} times, expected an isolated one and a last rise")
    after = times[(directions == -1) & (times > rising[0])]
    if after.size != 1 or not 0.7 * UI < after[0] - rising[0] < 1.3 * UI:
        raise CharacteriseError("dq does not fall one UI after its isolated one")
    if rising[1] - rising[0] < (post + 1) * UI:
        raise CharacteriseError("dq goes high for good inside the pulse window")
    return float(rising[0]), float(rising[1])


def pad_delay(t, v, reference, name):
    """Time from reference to the first crossing of half the peak of the pulse at a driven pad."""
    base = level_before(t, v, reference)
    inside = (t >= reference - UI) & (t <= reference + 2 * UI)
    times, pulse = t[inside], v[inside] - base
    peak = float(pulse[np.argmax(np.abs(pulse))])
    if not abs(peak) > 1e-3:
        raise CharacteriseError(f"{name}: no pulse at the pad")
    above = np.nonzero(np.sign(peak) * pulse >= abs(peak) / 2)[0]
    first = int(above[0])
    if first == 0:
        raise CharacteriseError(f"{name}: the pad is past half its pulse at the start of the window")
    low, high = np.sign(peak) * pulse[first - 1], np.sign(peak) * pulse[first]
    crossing = times[first - 1] + (abs(peak) / 2 - low) / (high - low) * (times[first] - times[first - 1])
    return float(crossing - reference)


def noise_rms(log):
    """Integrated output noise (V rms) from the log of the noise deck."""
    match = re.search(r"^onoise_total\s*=\s*(\S+)\s*$", log, re.M)
    if not match:
        raise CharacteriseError("no onoise_total in the noise log")
    try:
        value = float(match.group(1))
    except ValueError:
        raise CharacteriseError(f"onoise_total {match.group(1)!r} does not parse") from None
    if not math.isfinite(value) or value <= 0:
        raise CharacteriseError(f"noise at the slicer input is {value}")
    return value


def fill_delays(measured):
    """Delay tables over every code, linear between measured codes that both carry a
    running clock and None wherever either does not."""
    codes = sorted(measured)
    tables = ([None] * DSK_CODES, [None] * DSK_CODES)
    for low, high in zip(codes[:-1], codes[1:]):
        if measured[low] is None or measured[high] is None:
            continue
        for code in range(low, high + 1):
            for table, name in zip(tables, ("ck0", "ck180")):
                table[code] = float(np.interp(code, [low, high], [measured[low][name], measured[high][name]]))
    return tables


def trip_points(t, waves, names, turn, stop, span, centres, vdd, hysteresis=None):
    """Trip point of each slicer and code (slicer-input volts), mean of the ramp up and down.

    hysteresis, if given, is filled in the same way with the trip up less the trip down."""
    rises = CLOCK_START + EDGE / 2 + PERIOD * np.arange(1, int((stop - CLOCK_START) / PERIOD))
    rises = rises[rises + PERIOD < stop]
    trips = {0: {}, 1: {}}
    for slicer, code, vector in names:
        # slicer 1 samples half a period later
        edges = rises + slicer * UI
        edges = edges[edges + 0.95 * UI < stop]
        ramp = np.interp(edges, [0, turn, stop], [-span / 2, span / 2, -span / 2])
        bits = (np.interp(edges + 0.95 * UI, t, waves[vector]) > vdd / 2).astype(int)
        up = edges < turn - PERIOD / 2
        down = edges > turn + PERIOD / 2
        values = []
        for mask, reverse in ((up, False), (down, True)):
            inputs, decisions = ramp[mask], bits[mask]
            if reverse:
                inputs, decisions = inputs[::-1], decisions[::-1]
            if decisions[0] != 0 or decisions[-1] != 1:
                raise NotCrossed(f"slicer {slicer} code {code}: the ramp does not cross its trip point")
            zeros = int(np.count_nonzero(decisions == 0))
            values.append((inputs[zeros - 1] + inputs[zeros]) / 2)
        trips[slicer][code] = float(np.mean(values) + centres[slicer][code])
        if hysteresis is not None:
            hysteresis.setdefault(slicer, {})[code] = float(values[0] - values[1])
    return trips


def fine_trips(coarse, ramp, vdd, notes, spans=FINE_SPANS):
    """Fine trips about the coarse fit, over each span in turn until every ramp crosses.

    ramp(name, span) runs the deck of that name over span and gives its waves, names,
    turn and stop. Returns the trips, the hysteresis of each slicer and code, and the span."""
    for index, span in enumerate(spans):
        name = "trip_fine" if index == 0 else f"trip_fine_{1e3 * span:.0f}mv"
        t, waves, names, turn, stop = ramp(name, span)
        hysteresis = {}
        try:
            trips = trip_points(t, waves, names, turn, stop, span, coarse, vdd, hysteresis)
        except NotCrossed as error:
            if index == len(spans) - 1:
                raise
            note_retry(notes, f"{error} over {1e3 * span:.0f} mV; run again over {1e3 * spans[index + 1]:.0f} mV")
            continue
        return trips, hysteresis, span
    raise CharacteriseError("no span to run the fine trip ramps over")


def idle_common_mode(env, folder):
    """The hybrid's output common mode in the silent slice. The trim step grows with the
    slicers' input common mode, by 40 % from 0.45 to 0.6 V at tt_25c, so the trip decks
    sit at this level."""
    import idle_offset
    try:
        idle = idle_offset.levels(env, folder)
    except (idle_offset.IdleError, RuntimeError) as error:
        raise CharacteriseError(f"idle levels: {error}") from None
    return (idle["rxp"] + idle["rxn"]) / 2


def slicer_trips(env, folder, mismatch_seed, notes, job, common):
    """A coarse trip deck, then fine ones about the coarse fit, at the input common mode
    common. job(name, text) runs a deck in folder/name. Returns the trips, the hysteresis
    and the span, as fine_trips does."""
    folder = pathlib.Path(folder)
    vdd = env["vdd"]
    centres = {slicer: {code: 0.0 for code in TRIM_CODES} for slicer in (0, 1)}
    text, names, turn, stop = trip_deck(env, centres, COARSE_SPAN, mismatch_seed, COARSE_MAX_STEP, common)
    job("trip_coarse", text)
    t, waves = read_waves(folder / "trip_coarse" / "trip.dat", [name for _, _, name in names])
    coarse = trip_points(t, waves, names, turn, stop, COARSE_SPAN, centres, vdd)

    def ramp(name, span):
        text, names, turn, stop = trip_deck(env, coarse, span, mismatch_seed, FINE_MAX_STEP, common)
        job(name, text)
        t, waves = read_waves(folder / name / "trip.dat", [vector for _, _, vector in names])
        return t, waves, names, turn, stop

    return fine_trips(coarse, ramp, vdd, notes)


def trips_only(env, folder, mismatch_seed="lane"):
    """The slicer trip decks alone; writes folder/trips.json and returns its contents."""
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    notes = []
    common = idle_common_mode(env, folder / "idle")
    trips, hysteresis, span = slicer_trips(env, folder, mismatch_seed, notes,
                                           lambda name, text: run_deck(text, folder / name, notes), common)
    data = {"corner": env["corner"], "wire_scale": wire_scale_of(env), "trim_codes": list(TRIM_CODES),
            "trip": [[trips[slicer][code] for code in TRIM_CODES] for slicer in (0, 1)],
            "hysteresis": [[hysteresis[slicer][code] for code in TRIM_CODES] for slicer in (0, 1)],
            "trip_span": span, "mismatch": mismatch_seed or "none", "notes": notes}
    (folder / "trips.json").write_text(json.dumps(data, indent=1) + "\n")
    return data


# running

GMIN_FALLBACK = re.compile(r"^Warning: (Dynamic|True) gmin stepping failed\s*$", re.M)


def log_problem(log):
    """The first sign of a failed or aborted run in an ngspice log, or None.

    Failed gmin stepping is a fallback, not a failure, when source stepping then completes
    the operating point."""
    if "Note: Source stepping completed" in log:
        log = GMIN_FALLBACK.sub("", log)
    for word in ("Error", "error", "abort", "Timestep too small", "no convergence", "failed"):
        if word in log:
            return word
    return None


def read_log(folder):
    log = pathlib.Path(folder) / "run.log"
    return log.read_text(errors="replace") if log.is_file() else ""


def note_retry(notes, text):
    """A deck run again with a wider span or window goes in the notes and on stderr."""
    notes.append(text)
    print(f"characterise: {text}", file=sys.stderr)


TRAN_LINE = re.compile(r"^(\s*tran\s+\S+\s+\S+\s+\S+\s+)(\S+)(.*)$", re.M)


def halved_step(text):
    """The deck with the largest step of its one tran line halved, or None without one."""
    lines = TRAN_LINE.findall(text)
    if len(lines) != 1:
        return None
    step = lines[0][1]
    value = float(step[:-1]) * 1e-12 if step.endswith("p") else float(step)
    return TRAN_LINE.sub(lambda match: f"{match.group(1)}{value / 2:.4g}{match.group(3)}", text)


def run_deck(text, folder, log_lines):
    """Run one deck and return its log and seconds; any sign of a failed or aborted run raises.

    A transient that stops on 'Timestep too small' runs once more with its largest step
    halved, because the solver can give up at a fast edge that a shorter step passes."""
    started = time.time()
    try:
        try:
            log = corner.run(text, folder, timeout=3600)
        except RuntimeError as error:
            retry = halved_step(text)
            if "Timestep too small" not in str(error) + read_log(folder) or retry is None:
                raise
            print(f"characterise: {pathlib.Path(folder).name} stopped on a too small step, "
                  "run again with half the largest step", file=sys.stderr)
            log_lines.append(f"{pathlib.Path(folder).name}: run again with half the largest step")
            log = corner.run(retry, folder, timeout=3600)
    except RuntimeError as error:
        raise CharacteriseError(str(error)) from None
    except Exception as error:  # a time-out or a missing ngspice
        raise CharacteriseError(f"{folder}: {error}") from None
    word = log_problem(log)
    if word:
        raise CharacteriseError(f"{folder}/run.log reports '{word}'")
    if "alter @" in text:
        import mismatch
        try:
            mismatch.check_log(log)
        except mismatch.MismatchError as error:
            raise CharacteriseError(f"{folder}: {error}") from None
    seconds = time.time() - started
    log_lines.append(f"{pathlib.Path(folder).name}: {seconds:.1f} s")
    return log, seconds


def run(env, folder=None, workers=2, mismatch_seed="lane", shared=None):
    """Run every deck at env's corner and write folder/pulses.json; returns its path.

    With shared, the pulse file of the lane sample at the same corner, the decks of
    SHARED_DECKS are taken from that file instead of run."""
    base = None if shared is None else shared_base(shared, env)
    folder = pathlib.Path(folder or env["folder"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    vdd = env["vdd"]
    notes = []
    front = mismatch_alters(env, mismatch_seed, FRONT_PATHS)
    loads = mismatch_alters(env, mismatch_seed, {name: path for name, path in FRONT_PATHS.items() if name != "amp"})
    if mismatch_seed is None:
        mismatch_note = "none"
    else:
        mismatch_note = (f"seed {mismatch_seed!r} from benches/mismatch.py on the hybrid pair, both slicers and "
                         f"both SR latches, in every deck")
        if base is not None:
            mismatch_note = mismatch_note.replace("in every deck", f"in every deck but {' and '.join(SHARED_DECKS)}, "
                                                  f"which come from {shared}")
    started = time.time()
    cpu_before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    cpu = {}

    def job(name, text):
        log, seconds = run_deck(text, folder / name, notes)
        cpu[name] = seconds
        return log

    common = idle_common_mode(env, folder / "idle")

    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        jobs = {}
        # slicer trips first, they are two decks in a row
        jobs["trips"] = pool.submit(slicer_trips, env, folder, mismatch_seed, notes, job, common)

        # dsk decks next, they are the longest
        size = math.ceil(len(DSK_MEASURED) / DSK_DECKS)
        dsk_sets = [list(DSK_MEASURED[first:first + size]) for first in range(0, len(DSK_MEASURED), size)]
        dsk_texts = {}
        for codes in dsk_sets if base is None else []:
            text, starts, stop, vectors = dsk_deck(env, codes, loads)
            name = f"dsk_{codes[0]:03d}"
            dsk_texts[name] = (codes, starts, stop, vectors)
            jobs[name] = pool.submit(job, name, text)
        far_text, far_starts = far_deck(env, front)
        jobs["far"] = pool.submit(job, "far", far_text)
        own_cases = {"echo": (False, 16, DEFAULT_SLEW, 0)}
        for strength in STRENGTHS:
            own_cases[f"rep_str{strength}_slew{DEFAULT_SLEW}"] = (True, strength, DEFAULT_SLEW, 0)
        for slew in range(4):
            own_cases.setdefault(f"rep_str{STRENGTHS[0]}_slew{slew}", (True, STRENGTHS[0], slew, 0))
        for name, level in FAR_LEVELS.items():
            own_cases[name] = (True, STRENGTHS[0], DEFAULT_SLEW, level)
        for name, case in own_cases.items():
            text = own_deck(env, *case[:3], front, OWN_WINDOWS_UI[0], far_level=case[3])
            jobs[name] = pool.submit(job, name, text)
        jobs["noise"] = pool.submit(job, "noise", noise_deck(env, front))

        results = {name: future.result() for name, future in jobs.items()}

    # far and neighbour pulses
    t, waves = read_waves(folder / "far" / "far.dat", ["v(rxp)", "v(rxn)", NEAR_PAD] + list(PAD_NODES.values()))
    diff = waves["v(rxp)"] - waves["v(rxn)"]
    silent = level_before(t, diff, far_starts["far"])
    pads = {name: pad_delay(t, waves[node], far_starts[name], name) for name, node in PAD_NODES.items()}
    pulses, near_pad = {}, {}
    for name, start in far_starts.items():
        pulse = cut_pulse(t, diff, start, level_before(t, diff, start))
        settled(pulse, name, limit=0.03 if name == "far" else 0.2)
        pulses[name] = pulse
        near_pad[name] = cut_pulse(t, waves[NEAR_PAD], start, level_before(t, waves[NEAR_PAD], start))

    # own responses: pulse and edge term, and the centre level while the own driver runs;
    # a case whose response has not died within its window runs again with the next one
    own = {}
    waiting = list(own_cases)
    for index, post in enumerate(OWN_WINDOWS_UI):
        if index > 0 and waiting:
            with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
                texts = {name: own_deck(env, *own_cases[name][:3], front, post, far_level=own_cases[name][3])
                         for name in waiting}
                for future in [pool.submit(job, f"{name}_{post}ui", text) for name, text in texts.items()]:
                    future.result()
        for name in list(waiting):
            deck_folder = folder / (name if index == 0 else f"{name}_{post}ui")
            t, waves = read_waves(deck_folder / "own.dat", ["v(rxp)", "v(rxn)", "v(dq)", "v(pad)"])
            try:
                own[name] = own_response(t, waves["v(rxp)"] - waves["v(rxn)"], waves["v(dq)"], vdd, name, post)
                if name == "echo":
                    own_pad = own_response(t, waves["v(pad)"], waves["v(dq)"], vdd, "echo at the pad", post)
            except NotSettled as error:
                if index == len(OWN_WINDOWS_UI) - 1:
                    raise
                note_retry(notes, f"{error} within {post} UI; run again with {OWN_WINDOWS_UI[index + 1]} UI")
                continue
            waiting.remove(name)
            if name == "echo":
                pads["own"] = pad_delay(t, waves["v(pad)"], own_reference(t, waves["v(dq)"], vdd, post)[0],
                                        "own pad")
    # every pulse on one grid, zero beyond the window it was cut in
    stored_post = max([POST_UI] + [case["post"] for case in own.values()])
    pulses = {name: padded(values, stored_post) for name, values in pulses.items()}
    near_pad = {name: padded(values, stored_post) for name, values in near_pad.items()}
    near_pad["echo"], near_pad["echo_edge"] = (padded(own_pad[key], stored_post) for key in ("pulse", "edge"))
    for case in own.values():
        case["pulse"], case["edge"] = padded(case["pulse"], stored_post), padded(case["edge"], stored_post)

    noise = noise_rms(results["noise"])

    # clock delay tables
    if base is None:
        measured = {}
        for name, (codes, starts, stop, vectors) in dsk_texts.items():
            t, waves = read_waves(folder / name / "dsk.dat", vectors)
            measured.update(clock_delays(t, waves, vdd, codes, starts, stop))
        delay0, delay180 = fill_delays(measured)
        clock = {"delay_ck0": delay0, "delay_ck180": delay180, "measured_codes": sorted(measured),
                 "reference": "ck0 from a rising and ck180 from a falling forwarded-clock boundary at the far driver"}
    else:
        clock = base["clock"]

    trips, hysteresis, trip_span = results["trips"]
    residual_names = [name for name in own if name != "echo" and name not in FAR_LEVELS]
    elapsed = time.time() - started
    cpu_seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - cpu_before
    data = {
        "format": FORMAT,
        "corner": env["corner"],
        "vdd": vdd,
        "wire_scale": wire_scale_of(env),
        "ui": UI,
        "step": STEP,
        "pre_ui": PRE_UI,
        "post_ui": stored_post,
        "own_window_ui": {name: case["post"] for name, case in own.items()},
        "made_by": "benches/characterise.py",
        "mismatch": mismatch_note,
        "pulses": {
            "far": pulses["far"].tolist(),
            "neighbours": {name: pulses[name].tolist() for name in NEIGHBOURS},
            "echo": own["echo"]["pulse"].tolist(),
            "echo_edge": own["echo"]["edge"].tolist(),
            "residual": {name: case["pulse"].tolist() for name, case in own.items() if name in residual_names},
            "residual_edge": {name: case["edge"].tolist() for name, case in own.items() if name in residual_names},
            "residual_far": {name: own[name]["pulse"].tolist() for name in FAR_LEVELS},
            "residual_far_edge": {name: own[name]["edge"].tolist() for name in FAR_LEVELS},
            # v(pad) on the same grid and timing, with the replica static for the echo
            "pad": {"far": near_pad["far"].tolist(),
                    "neighbours": {name: near_pad[name].tolist() for name in NEIGHBOURS},
                    "echo": near_pad["echo"].tolist(), "echo_edge": near_pad["echo_edge"].tolist()},
        },
        "own_reference": "dq rising through vdd/2, from the serialiser's last stage",
        "replica_codes": {name: {"rep_str": own_cases[name][1], "rep_slew": own_cases[name][2]}
                          for name in own if name != "echo"},
        "far_levels": {name: {"level": level, "reference": f"rep_str{STRENGTHS[0]}_slew{DEFAULT_SLEW}",
                              "far_driver_v": vdd * (level + 1) / 2} for name, level in FAR_LEVELS.items()},
        "levels": {
            "silent": silent,
            "echo": own["echo"]["centre"],
            "residual": {name: case["centre"] for name, case in own.items() if name in residual_names},
            "residual_far": {name: own[name]["centre"] for name in FAR_LEVELS},
        },
        "timing": {"pad_delay": pads,
                   "reference": "own: from dq rising through vdd/2; far and neighbours: from the middle of "
                                "the bench source's edge; each to the pad's first crossing of half its pulse"},
        "noise": {"rms": noise, "band": list(NOISE_BAND), "node": "v(rxp) - v(rxn)"},
        "clock": clock,
        "slicers": {"trim_codes": list(TRIM_CODES),
                    "trip": [[trips[slicer][code] for code in TRIM_CODES] for slicer in (0, 1)],
                    "hysteresis": [[hysteresis[slicer][code] for code in TRIM_CODES] for slicer in (0, 1)],
                    "trip_span": trip_span, "common_mode": common},
        "runs": {"folder": str(folder), "shared_from": None if shared is None else str(shared),
                 "deck_wall_seconds": {name: round(value, 1) for name, value in cpu.items()},
                 "notes": notes,
                 # samples that share decks run side by side, and the children's CPU
                 # time of the process would count each other's decks
                 "cpu_seconds": None if shared is not None else round(cpu_seconds, 1),
                 "wall_seconds": round(elapsed, 1)},
    }
    path = folder / "pulses.json"
    path.write_text(json.dumps(data, indent=1) + "\n")
    return path


# decks that every sample shares with the lane sample: the deskew line hardly sees
# the sample (0.02 ps of delay at most at tt_25c)
SHARED_DECKS = ("dsk",)


def shared_base(path, env):
    """The pulse file that a sample shares, checked against this corner."""
    try:
        base = json.loads(pathlib.Path(path).read_text())
    except (OSError, ValueError) as error:
        raise CharacteriseError(f"shared pulse file {path}: {error}") from None
    if base.get("format") != FORMAT:
        raise CharacteriseError(f"shared pulse file {path} has format {base.get('format')}, not {FORMAT}")
    wanted = {"corner": env["corner"], "vdd": env["vdd"], "wire_scale": wire_scale_of(env)}
    for key, value in wanted.items():
        if base.get(key) != value:
            raise CharacteriseError(f"shared pulse file {path} is for {key} {base.get(key)!r}, not {value!r}")
    return base


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", required=True, help="folder for the decks and pulses.json")
    parser.add_argument("--corner", default="tt_25c")
    parser.add_argument("--wire-scale", type=float)
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--mismatch-seed", default="lane", help="named sample, or 'none'")
    parser.add_argument("--trips-only", action="store_true", help="the slicer trip decks alone, into trips.json")
    args = parser.parse_args(argv)
    if args.mismatch_seed == "none":
        args.mismatch_seed = None
    try:
        env = environment(args.corner, args.wire_scale, args.out)
        if args.trips_only:
            data = trips_only(env, args.out, args.mismatch_seed)
        else:
            path = run(env, args.out, args.workers, args.mismatch_seed)
    except (CharacteriseError, ValueError, OSError, KeyError) as error:
        print(f"characterise failed: {error}", file=sys.stderr)
        return 1
    if args.trips_only:
        for slicer, row in enumerate(data["hysteresis"]):
            for code, band in zip(TRIM_CODES, row):
                print(f"band_slicer{slicer}_code{code} = {1e3 * band:.2f} mV")
        print(f"trip_span = {1e3 * data['trip_span']:.0f} mV")
        return 0
    data = json.loads(path.read_text())
    print(f"pulses = {path}")
    print(f"cpu_seconds = {data['runs']['cpu_seconds']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
