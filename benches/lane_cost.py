#!/usr/bin/env python3
"""Short lane transient with parts taken out, for the CPU cost of each part."""
import argparse
import pathlib
import re
import resource
import sys

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))

import numpy as np  # noqa: E402

import characterise  # noqa: E402
import corner  # noqa: E402
import fold  # noqa: E402
import lane  # noqa: E402
import measure  # noqa: E402
import mismatch  # noqa: E402

# short plan: replica on at bit 16, far end from bit 32
REPLICA_ON_BIT = 16
FAR_FROM_BIT = 32

STATISTICS = {"Transient iterations": "iterations", "Transient timepoints": "points",
              "Accepted timepoints": "accepted", "Rejected timepoints": "rejected"}


class CostError(RuntimeError):
    pass


def edited_level(level, drop, folder, rename=()):
    """A copy of a SPICE level without the lines that match drop, in folder."""
    text = (ROOT / level).read_text()
    lines = [line for line in text.splitlines() if not re.match(drop, line)]
    if len(lines) == len(text.splitlines()):
        raise CostError(f"nothing to take out of {level}")
    body = "\n".join(lines) + "\n"
    for old, new in rename:
        if old not in body:
            raise CostError(f"no {old!r} in {level}")
        body = body.replace(old, new)
    path = folder / pathlib.Path(level).name
    path.write_text(body)
    return path


def resistor_level(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


def replaced_levels(parts, folder):
    """Level files to use in place of the drawn ones, one per part taken out."""
    folder.mkdir(parents=True, exist_ok=True)
    levels = {}
    if "fck_drv" in parts:
        levels["spice/niaplex_slice.sp"] = edited_level("spice/niaplex_slice.sp", r"X(fck|ckout) ", folder)
    if "deskew" in parts:
        # cells 2 to 15 out, line1 straight into cell 16
        levels["spice/rxclk.sp"] = edited_level("spice/rxclk.sp", r"(X([2-9]|1[0-5]) line|Cw_line([2-9]|1[0-5]) )",
                                                folder, rename=[("X16 line15 ", "X16 line1 ")])
    if "replica_legs" in parts:
        levels["spice/replica.sp"] = edited_level("spice/replica.sp", r"x(fix|str\d) ", folder)
    if "channel" in parts:
        levels["spice/channel.sp"] = resistor_level(folder, "channel.sp", (
            ".subckt channel3 a1 a2 a3 b1 b2 b3\n"
            "R1 a1 b1 20\nR2 a2 b2 20\nR3 a3 b3 20\nC1 b1 0 0.3p\nC2 b2 0 0.3p\nC3 b3 0 0.3p\n.ends\n"))
        levels["spice/fwd_line.sp"] = resistor_level(folder, "fwd_line.sp", (
            ".subckt chan_line a b\nR1 a b 20\nC1 b 0 0.3p\n.ends\n"))
    return levels


def edited_deck(text, parts, levels):
    for level, path in levels.items():
        line = f".include {ROOT / level}"
        if line not in text:
            raise CostError(f"the deck does not include {level}")
        text = text.replace(line, f".include {path}")
    if "partner" in parts or "fck_drv" in parts:
        text, count = re.subn(r"(?m)^(Xckf_out_(line|pad|rx)|Cw_ckf_out_rx) .*\n", "", text)
        if count != 4:
            raise CostError("the partner's line, pad and receiver are not all in the deck")
        text = text.replace(" v(ckf_out_far)", "")
    if "neighbours" in parts:
        for name in lane.NEIGHBOUR_SEEDS:
            text, sources = re.subn(rf"(?m)^V{name} (\S+) 0 pwl\(.*\)$", rf"V{name} \1 0 pwl(0 0 {lane.RAMP:.5e} {{vdd/2}})", text)
            text, drivers = re.subn(rf"(?m)^X{name} (\S+) (\S+) vdd_bench 0 far_end$", rf"R{name} \1 \2 50", text)
            if sources != 1 or drivers != 1:
                raise CostError(f"no bench driver {name} in the deck")
    return text


def statistics(log):
    found = {}
    for label, key in STATISTICS.items():
        match = re.search(rf"(?m)^{label}\s*=\s*(\d+)\s*$", log)
        if not match:
            raise CostError(f"no '{label}' in the ngspice log")
        found[key] = int(match.group(1))
    return found


def differences(folder, reference, vdd, saved=lane.SAVED):
    """Largest moves of the slicer clocks, slicer input and pad against a reference run."""
    t, waves = measure.read_wrdata(folder / "lane.dat", saved, layout="single")
    t_ref, ref = measure.read_wrdata(reference / "lane.dat", saved, layout="single")
    found = {}
    for name in ("ck0", "ck180"):
        edges = measure.edges(t, waves[f"v(xslice.{name})"], vdd / 2)
        edges_ref = measure.edges(t_ref, ref[f"v(xslice.{name})"], vdd / 2)
        if len(edges) != len(edges_ref) or len(edges) < 8:
            raise CostError(f"{name} has {len(edges)} rising edges against {len(edges_ref)}")
        shift = 1e12 * (edges - edges_ref)
        found[f"{name}_shift_ps_max"] = float(np.max(np.abs(shift)))
        found[f"{name}_shift_ps_median"] = float(np.median(shift))
    grid = np.arange(0.0, min(t[-1], t_ref[-1]), 0.25e-12)
    diff = (np.interp(grid, t, waves["v(xslice.rxp)"] - waves["v(xslice.rxn)"])
            - np.interp(grid, t_ref, ref["v(xslice.rxp)"] - ref["v(xslice.rxn)"]))
    found["slicer_input_mv_max"] = 1e3 * float(np.max(np.abs(diff)))
    pad = np.interp(grid, t, waves["v(pad)"]) - np.interp(grid, t_ref, ref["v(pad)"])
    found["pad_mv_max"] = 1e3 * float(np.max(np.abs(pad)))
    return found


def folded_levels(env):
    """The lane's levels with each group of four identical driver legs as one instance with m=4."""
    leaves = "".join(pathlib.Path(path).read_text() for path in env["netlist_files"])
    parts = []
    for level in lane.LEVELS:
        if level == "spice/driver.sp":
            text, _ = fold.fold((ROOT / level).read_text(), "sst_driver", leaves)
            parts.append(text)
        else:
            parts.append(characterise.levels_text([level]))
    return "".join(parts)


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


PARTS = ("partner", "fck_drv", "neighbours", "deskew", "replica_legs", "channel")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bits", type=int, default=48, help="bits in the transient, at least 40")
    parser.add_argument("--remove", default="", help=f"comma-separated parts to take out: {', '.join(PARTS)}")
    parser.add_argument("--step", type=float, default=2e-12, help="step ceiling (s)")
    parser.add_argument("--fold", action="store_true", help="driver legs folded in fours")
    parser.add_argument("--corner", default="tt_25c")
    parser.add_argument("--codes", default="-24,-15,16,2,65", help="trim0,trim1,rep_str,rep_slew,dsk")
    parser.add_argument("--out", required=True, help="run folder")
    parser.add_argument("--against", help="run folder of the same length and parts to compare the waves with")
    args = parser.parse_args(argv)
    parts = [part for part in args.remove.split(",") if part]
    unknown = set(parts) - set(PARTS)
    if unknown or args.bits < FAR_FROM_BIT + 8:
        parser.error(f"unknown parts {sorted(unknown)}" if unknown else "too few bits")

    try:
        env = lane.environment(argparse.Namespace(corner=args.corner, wire_scale=None, out=args.out))
        plan = lane.make_plan(env["vdd"], far_from=FAR_FROM_BIT, far_bits=args.bits - FAR_FROM_BIT,
                              rep_on=REPLICA_ON_BIT)
        shifts = mismatch.draw(lane.MISMATCH_SEED, mismatch.LANE_PATHS, env["netlist_files"])
        tstop = lane.bit_time(plan, plan["total_bits"])
        levels = folded_levels(env) if args.fold else None
        text = lane.build_deck(env, plan, lane.parse_codes(args.codes), tstop, shifts=shifts, levels=levels)
        text = edited_deck(text, parts, replaced_levels(parts, env["folder"].resolve() / "levels"))
        ceiling = f" 0 {args.step * 1e12:g}p uic"
        text, count = re.subn(r"(?m)^(tran 1p \S+) 0 2p uic$", rf"\1{ceiling}", text)
        if count != 1:
            raise CostError("no tran line with a 2 ps ceiling in the deck")
        cpu = child_cpu()
        log = corner.run(text, env["folder"], timeout=7200)
        cpu = child_cpu() - cpu
        found = statistics(log)
        if args.against:
            saved = [name for name in lane.SAVED if not ("partner" in parts or "fck_drv" in parts)
                     or name != "v(ckf_out_far)"]
            found.update(differences(env["folder"], pathlib.Path(args.against), env["vdd"], saved))
    except (CostError, lane.LaneError, RuntimeError, ValueError, KeyError) as error:
        print(f"lane cost failed: {error}", file=sys.stderr)
        return 1
    bits = plan["total_bits"]
    print(f"bits = {bits}")
    print(f"cpu_s = {cpu:.1f}")
    print(f"cpu_s_per_bit = {cpu / bits:.3f}")
    for key in STATISTICS.values():
        print(f"{key} = {found[key]}")
    print(f"iterations_per_bit = {found['iterations'] / bits:.1f}")
    print(f"points_per_bit = {found['points'] / bits:.1f}")
    for key, value in found.items():
        if key not in STATISTICS.values():
            print(f"{key} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
