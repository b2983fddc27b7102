#!/usr/bin/env python3
"""Static offset of the hybrid in the slice's idle state, and the idle pad and replica sources."""
import argparse
import math
import pathlib
import sys

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import characterise  # noqa: E402
import corner  # noqa: E402

PROBE = 10e-6
LEVELS = ["spice/driver.sp", "spice/replica.sp", "spice/hybrid.sp", "spice/channel.sp", "spice/bench_drivers.sp"]
NODES = ("pad", "rep", "np", "nn", "rxp", "rxn")
PROBED = ("pad", "rep")


class IdleError(RuntimeError):
    pass


def network(vdd, hybrid=True):
    """Own driver and replica silent, far end and neighbours at mid-rail.

    Without the hybrid the pad clamp is left out as well, so the pad and replica nodes
    are the sources that a bench puts in front of its own clamp and hybrid."""
    lines = [f"Vdd vdd 0 {vdd}", f"Vdd_bench vdd_bench 0 {vdd}",
             "Vdq dq 0 0", f"Vtx_idle tx_idle 0 {vdd}",
             "Xdrv dq tx_idle pad vdd 0 sst_driver",
             "Xrep dq rep_en rep_str0 rep_str1 rep_str2 rep_str3 rep_str4 rep_slew0 rep_slew1 rep vdd 0 replica"]
    lines += characterise.code_lines(vdd, False, 16, characterise.DEFAULT_SLEW)
    lines += characterise.channel_lines(vdd)
    if hybrid:
        lines += ["Xpad pad vdd 0 pad_esd", "Xhyb pad rep rxp rxn vdd 0 hybrid"]
    lines += ["Ipad pad 0 0", "Irep rep 0 0"]
    return lines


def deck(env, hybrid=True):
    vdd = env["vdd"]
    nodes = NODES if hybrid else PROBED
    vectors = {"np": "v(xhyb.np)", "nn": "v(xhyb.nn)"}
    control = ["op"] + [f"let {name}_free = {vectors.get(name, f'v({name})')}" for name in nodes]
    if not hybrid:
        for node in PROBED:
            control += [f"alter I{node} dc = {PROBE:g}", "op", f"let {node}_probed = v({node})",
                        f"alter I{node} dc = 0"]
    run = 1
    for name in nodes:
        control.append(f'echo "{name}_free = $&op1.{name}_free"')
    if not hybrid:
        for node in PROBED:
            run += 1
            control.append(f'echo "{node}_probed = $&op{run}.{node}_probed"')
    title = f"niaplex idle levels {'with' if hybrid else 'without'} the hybrid"
    lines = [title, env["header"], env["netlist"], characterise.levels_text(LEVELS)] + network(vdd, hybrid)
    lines += [".control"] + control + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def figure(log, name, limit=10.0, what="a node voltage"):
    """Value printed as 'name = value'; a missing, repeated or garbled line fails, and so
    does a value that is not finite or lies beyond limit."""
    found = [line for line in log.splitlines() if line.startswith(f"{name} = ")]
    if len(found) != 1:
        raise IdleError(f"{len(found)} lines of {name} in the log")
    try:
        value = float(found[0].split("=", 1)[1])
    except ValueError:
        raise IdleError(f"unparsed line {found[0]!r}") from None
    if not math.isfinite(value) or abs(value) > limit:
        raise IdleError(f"{name} = {value} is not {what}")
    return value


def thevenin(free, probed, current=PROBE):
    """Level and resistance of a node from its drop when current is drawn out of it."""
    ohms = (free - probed) / current
    if not 0 < ohms < 1e5:
        raise IdleError(f"source resistance {ohms:.1f} ohm from {free:.6f} V and {probed:.6f} V")
    return free, ohms


def levels(env, folder):
    """Idle node voltages with the hybrid in place."""
    log = corner.run(deck(env, hybrid=True), pathlib.Path(folder) / "hybrid")
    return {name: figure(log, f"{name}_free") for name in NODES}


def sources(env, folder):
    """Thevenin level and resistance of the idle pad and replica nodes, hybrid and pad clamp removed."""
    log = corner.run(deck(env, hybrid=False), pathlib.Path(folder) / "sources")
    return {node: thevenin(figure(log, f"{node}_free"), figure(log, f"{node}_probed")) for node in PROBED}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", nargs="+", default=["tt_25c", "ss_105c", "ss_m20c", "ff_m20c"])
    parser.add_argument("--runs", default=str(characterise.ROOT / "build" / "runs" / "idle"))
    args = parser.parse_args()
    print("| corner | pad (mV) | rep (mV) | pad source (ohm) | rep source (ohm) | np - nn (mV) | rxp - rxn (mV) |")
    print("|---|---|---|---|---|---|---|")
    for name in args.corner:
        env = characterise.environment(name)
        folder = pathlib.Path(args.runs) / name
        try:
            nodes = levels(env, folder)
            found = sources(env, folder)
        except (IdleError, RuntimeError) as error:
            print(f"idle_offset: {name}: {error}", file=sys.stderr)
            return 1
        print(f"| {name} | {1e3 * nodes['pad']:.2f} | {1e3 * nodes['rep']:.2f} | {found['pad'][1]:.1f} "
              f"| {found['rep'][1]:.1f} | {1e3 * (nodes['np'] - nodes['nn']):.2f} "
              f"| {1e3 * (nodes['rxp'] - nodes['rxn']):.2f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
