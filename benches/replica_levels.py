#!/usr/bin/env python3
"""Static replica levels and source resistance over the strength code, and the silent state with rep_en low."""
import argparse
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import corner  # noqa: E402

ROOT = corner.ROOT
CELLS = ["rep_leg", "rep_leg2", "rep_leg4", "rep_leg8", "rep_leg16", "rep_leg36",
         "rep_slew", "rep_load", "mid_ref"]
PROBE = 10e-6


class LevelsError(RuntimeError):
    pass


def includes(netlists, replica):
    paths = [netlists / f"{cell}.spice" for cell in CELLS] + [ROOT / "build" / "xschem" / "hyb_div.spice", replica]
    for path in paths:
        if not path.is_file():
            raise FileNotFoundError(f"missing netlist {path}, run make netlist")
    return "".join(f".include {path}\n" for path in paths)


def deck(corner_name, strength, enable, netlists, replica):
    """Replica node with dq low and high, each without and with a small current drawn out of it."""
    codes = "\n".join(f"vstr{k} str{k} 0 {{{(strength >> k) & 1}*vdd}}" for k in range(5))
    vdd = corner.corners()[corner_name]["vdd"]
    return f"""replica levels {corner_name} str {strength} en {enable}
{corner.header(corner_name)}{includes(netlists, replica)}
vsupply vdd 0 {{vdd}}
vdq dq 0 0
ven en 0 {{{enable}*vdd}}
{codes}
vslew0 slew0 0 {{vdd}}
vslew1 slew1 0 0
xrep dq en str0 str1 str2 str3 str4 slew0 slew1 rep vdd 0 replica
iprobe rep 0 0

* the hybrid divider loads the replica node
xdiv rep node vdd 0 hyb_div

.control
op
let low = v(rep)
alter vdq dc = {vdd}
op
let high = v(rep)
alter iprobe dc = {PROBE:g}
op
let high_probed = v(rep)
alter vdq dc = 0
op
let low_probed = v(rep)
echo "high = $&op2.high"
echo "low = $&op1.low"
echo "high_probed = $&op3.high_probed"
echo "low_probed = $&op4.low_probed"
.endc
.end
"""


def load_deck(corner_name, netlists, replica):
    """The replica's load and the hybrid divider alone, without and with the probe current."""
    return f"""replica load {corner_name}
{corner.header(corner_name)}{includes(netlists, replica)}
vsupply vdd 0 {{vdd}}
xload rep mid vdd 0 rep_load
xmid mid vdd 0 mid_ref
xdiv rep node vdd 0 hyb_div
iprobe rep 0 0

.control
op
let free = v(rep)
alter iprobe dc = {PROBE:g}
op
let probed = v(rep)
echo "free = $&op1.free"
echo "probed = $&op2.probed"
.endc
.end
"""


def figure(log, name):
    for line in log.splitlines():
        if line.startswith(f"{name} = "):
            return float(line.split("=")[1])
    raise LevelsError(f"no {name} in the log")


def source_ohm(free, probed, load_ohm, current=PROBE):
    """Source resistance of the replica from the node's drop under the probe current,
    with the known load taken out of the parallel combination."""
    node = (free - probed) / current
    if node <= 0 or node >= load_ohm:
        raise LevelsError(f"node resistance {node:.1f} ohm against a load of {load_ohm:.1f} ohm")
    return 1.0 / (1.0 / node - 1.0 / load_ohm)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt_25c", choices=list(corner.corners()))
    parser.add_argument("--runs", default=str(ROOT / "build" / "runs" / "hybrid" / "levels"))
    parser.add_argument("--netlists", default=str(ROOT / "build" / "xschem"), help="replica leaf netlists")
    parser.add_argument("--replica", default=str(ROOT / "spice" / "replica.sp"))
    args = parser.parse_args()
    runs = pathlib.Path(args.runs).resolve()
    netlists = pathlib.Path(args.netlists).resolve()
    replica = pathlib.Path(args.replica).resolve()

    log = corner.run(load_deck(args.corner, netlists, replica), runs / "load")
    load_ohm = (figure(log, "free") - figure(log, "probed")) / PROBE

    rows = []
    for strength, enable in [(code, 1) for code in range(32)] + [(0, 0), (31, 0)]:
        log = corner.run(deck(args.corner, strength, enable, netlists, replica), runs / f"str{strength}_en{enable}")
        high, low = figure(log, "high"), figure(log, "low")
        sources = [source_ohm(high, figure(log, "high_probed"), load_ohm),
                   source_ohm(low, figure(log, "low_probed"), load_ohm)]
        rows.append((strength, enable, high, low, *sources))

    failures = []
    enabled = [row for row in rows if row[1] == 1]
    for before, after in zip(enabled, enabled[1:]):
        if not (after[2] > before[2] and after[3] < before[3]):
            failures.append(f"str {after[0]} is not monotonic")
    for strength, enable, high, low, _, _ in rows:
        if enable == 0 and abs(high - low) > 1e-3:
            failures.append(f"rep_en low with str {strength} still follows dq by {1e3 * (high - low):.1f} mV")

    print("| str | rep_en | rep, dq high (mV) | rep, dq low (mV) | swing (mV) | centre (mV) "
          "| source, dq high (ohm) | source, dq low (ohm) |")
    print("|---|---|---|---|---|---|---|---|")
    for strength, enable, high, low, source_high, source_low in rows:
        print(f"| {strength} | {enable} | {1e3 * high:.1f} | {1e3 * low:.1f} | {1e3 * (high - low):.1f} "
              f"| {500 * (high + low):.1f} | {source_high:.0f} | {source_low:.0f} |")
    print(f"\nload_ohm = {load_ohm:.0f}")
    for column, state in ((4, "high"), (5, "low")):
        sources = [row[column] for row in rows]
        print(f"source_{state}_min_ohm = {min(sources):.0f}")
        print(f"source_{state}_max_ohm = {max(sources):.0f}")
    for failure in failures:
        print(failure, file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
