#!/usr/bin/env python3
"""Static replica levels over the strength code, and the silent state with rep_en low."""
import argparse
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import corner  # noqa: E402

ROOT = corner.ROOT
CELLS = ["rep_leg", "rep_leg2", "rep_leg4", "rep_leg8", "rep_leg16", "rep_leg36",
         "rep_slew", "rep_load", "mid_ref", "hyb_div"]


def deck(corner_name, strength, enable):
    paths = [ROOT / "build" / "xschem" / f"{cell}.spice" for cell in CELLS] + [ROOT / "spice" / "replica.sp"]
    for path in paths:
        if not path.is_file():
            raise FileNotFoundError(f"missing netlist {path}, run make netlist")
    codes = "\n".join(f"vstr{k} str{k} 0 {{{(strength >> k) & 1}*vdd}}" for k in range(5))
    return f"""replica levels {corner_name} str {strength} en {enable}
{corner.header(corner_name)}{''.join(f'.include {path}' + chr(10) for path in paths)}
vsupply vdd 0 {{vdd}}
vdq dq 0 0
ven en 0 {{{enable}*vdd}}
{codes}
vslew0 slew0 0 {{vdd}}
vslew1 slew1 0 0
xrep dq en str0 str1 str2 str3 str4 slew0 slew1 rep vdd 0 replica

* the hybrid divider loads the replica node
xdiv rep node vdd 0 hyb_div

.control
op
let low = v(rep)
alter vdq dc = {corner.corners()[corner_name]['vdd']}
op
let high = op2.v(rep)
echo "high = $&high"
echo "low = $&op1.low"
.endc
.end
"""


def figure(log, name):
    for line in log.splitlines():
        if line.startswith(f"{name} = "):
            return float(line.split("=")[1])
    raise RuntimeError(f"no {name} in the log")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt_25c", choices=list(corner.corners()))
    parser.add_argument("--runs", default=str(ROOT / "build" / "runs" / "hybrid" / "levels"))
    args = parser.parse_args()
    runs = pathlib.Path(args.runs).resolve()

    rows = []
    for strength, enable in [(code, 1) for code in range(32)] + [(0, 0), (31, 0)]:
        log = corner.run(deck(args.corner, strength, enable), runs / f"str{strength}_en{enable}")
        rows.append((strength, enable, figure(log, "high"), figure(log, "low")))

    failures = []
    enabled = [row for row in rows if row[1] == 1]
    for before, after in zip(enabled, enabled[1:]):
        if not (after[2] > before[2] and after[3] < before[3]):
            failures.append(f"str {after[0]} is not monotonic")
    for strength, enable, high, low in rows:
        if enable == 0 and abs(high - low) > 1e-3:
            failures.append(f"rep_en low with str {strength} still follows dq by {1e3 * (high - low):.1f} mV")

    print("| str | rep_en | rep, dq high (mV) | rep, dq low (mV) | swing (mV) | centre (mV) |")
    print("|---|---|---|---|---|---|")
    for strength, enable, high, low in rows:
        print(f"| {strength} | {enable} | {1e3 * high:.1f} | {1e3 * low:.1f} | {1e3 * (high - low):.1f} "
              f"| {500 * (high + low):.1f} |")
    for failure in failures:
        print(failure, file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
