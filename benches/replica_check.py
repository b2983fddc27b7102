#!/usr/bin/env python3
"""Echo rejection of the replica against the main driver, over strength and slew codes."""
import argparse
import csv
import pathlib
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import corner  # noqa: E402
import hybrid_measure as measure  # noqa: E402
import prbs  # noqa: E402

ROOT = corner.ROOT
CELLS = ["hyb_div", "hyb_amp", "hyb_bias", "pad_esd", "pre_drv", "sst_leg",
         "rep_leg", "rep_leg2", "rep_leg4", "rep_leg8", "rep_leg16", "rep_leg36",
         "rep_slew", "rep_load", "mid_ref"]
LEVELS = ["hybrid.sp", "replica.sp", "driver.sp", "channel.sp", "bench_drivers.sp"]
UI = measure.UI
EDGE = 15e-12
START = 200e-12
BITS = 48
SETTLE_BITS = 12


def includes():
    paths = [ROOT / "build" / "xschem" / f"{cell}.spice" for cell in CELLS]
    paths += [ROOT / "spice" / name for name in LEVELS]
    for path in paths:
        if not path.is_file():
            raise FileNotFoundError(f"missing netlist {path}, run make netlist")
    return "".join(f".include {path}\n" for path in paths)


def data_pwl(bits):
    points = ["0 0"]
    level = 0
    for index, bit in enumerate(bits):
        edge_time = START + index * UI
        if bit != level:
            points.append(f"{edge_time:.4e} {{{level}*vdd}}")
            points.append(f"{edge_time + EDGE:.4e} {{{bit}*vdd}}")
            level = bit
    return " ".join(points)


def code_sources(strength, slew, enable):
    lines = [f"ven en 0 {{{int(enable)}*vdd}}"]
    lines += [f"vstr{k} str{k} 0 {{{(strength >> k) & 1}*vdd}}" for k in range(5)]
    lines += [f"vslew{k} slew{k} 0 {{{(slew >> k) & 1}*vdd}}" for k in range(2)]
    return "\n".join(lines)


def deck(corner_name, strength, slew, enable=True, bits=BITS):
    pattern = prbs.prbs7(bits)
    stop = START + (bits + 2) * UI
    return f"""replica check {corner_name} str {strength} slew {slew}
{corner.header(corner_name)}{includes()}
vsupply vdd 0 {{vdd}}
vreplica vdd_rep 0 {{vdd}}
vhybrid vdd_hyb 0 {{vdd}}
vmid mid 0 {{vdd/2}}

* dq from the serialiser stand-in: 15 ps edges behind 200 ohm
vdata src 0 pwl({data_pwl(pattern)})
rdq src dq 200
cdq dq 0 {{1f*wire_scale*cap_scale}}

* main driver, pad, victim line, silent far end, quiet neighbours
xdrv dq 0 pad vdd 0 sst_driver
xpad pad vdd 0 pad_esd
xline n1 pad n3 f1 farpad f3 channel3
xfar mid farpad vdd 0 far_end
rn1 n1 mid {{50*res_scale}}
rn3 n3 mid {{50*res_scale}}
rf1 f1 mid {{50*res_scale}}
rf3 f3 mid {{50*res_scale}}

{code_sources(strength, slew, enable)}
xrep dq en str0 str1 str2 str3 str4 slew0 slew1 rep vdd_rep 0 replica
xhyb pad rep rxp rxn vdd_hyb 0 hybrid
cslp rxp 0 3f
csln rxn 0 3f
cwp rxp 0 {{1f*wire_scale*cap_scale}}
cwn rxn 0 {{1f*wire_scale*cap_scale}}

.control
tran 0.5p {stop:.4e}
let out = v(rxp) - v(rxn)
wrdata wave.txt v(pad) v(rep) out
meas tran prep avg i(vreplica) from={START:.4e} to={stop:.4e}
meas tran phyb avg i(vhybrid) from={START:.4e} to={stop:.4e}
echo "replica_ua = $&prep"
echo "hybrid_ua = $&phyb"
.endc
.end
"""


def waves(folder):
    time, (pad, rep, out) = measure.read_wrdata(folder / "wave.txt", 3)
    grid = np.arange(START + SETTLE_BITS * UI, time[-1] - UI, 0.5e-12)
    return grid, np.interp(grid, time, pad), np.interp(grid, time, rep), np.interp(grid, time, out)


def supply_figure(log, name):
    for line in log.splitlines():
        if line.startswith(f"{name} = "):
            return -float(line.split("=")[1])
    raise measure.MeasureError(f"no {name} in the log")


def run_code(runs, corner_name, strength, slew, enable=True):
    folder = runs / f"{corner_name}_str{strength}_slew{slew}_en{int(enable)}"
    log = corner.run(deck(corner_name, strength, slew, enable), folder)
    return folder, log


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt_25c", choices=list(corner.corners()))
    parser.add_argument("--slew", type=int, action="append", choices=range(4))
    parser.add_argument("--runs", default=str(ROOT / "build" / "runs" / "hybrid" / "replica"))
    parser.add_argument("--out", default=str(ROOT / "build" / "hybrid"))
    args = parser.parse_args()
    runs = pathlib.Path(args.runs).resolve()
    slews = args.slew or [0, 1, 2, 3]

    # The replica node is linear in the number of legs that follow the
    # data, so the two end codes give every code by interpolation.
    jobs = {}
    with ThreadPoolExecutor(max_workers=2) as pool:
        for slew in slews:
            for strength in (0, 31):
                jobs[slew, strength] = pool.submit(run_code, runs, args.corner, strength, slew)
        results = {key: job.result() for key, job in jobs.items()}

    rows = []
    for slew in slews:
        grid, pad, rep_low, out_low = waves(results[slew, 0][0])
        _, _, rep_high, _ = waves(results[slew, 31][0])
        for strength in range(32):
            rep = rep_low + (rep_high - rep_low) * strength / 31
            rows.append({"slew": slew, "str": strength,
                         "rejection_db": measure.rejection_db(pad, rep),
                         "static_mv": 1e3 * float(np.mean(pad - rep))})
    best = measure.best_code(rows)

    # check the interpolation at the best code with a direct run
    folder, log = run_code(runs, args.corner, best["str"], best["slew"])
    grid, pad, rep, out = waves(folder)
    direct = measure.rejection_db(pad, rep)
    replica_uw = 1e6 * supply_figure(log, "replica_ua") * corner.corners()[args.corner]["vdd"]
    hybrid_uw = 1e6 * supply_figure(log, "hybrid_ua") * corner.corners()[args.corner]["vdd"]

    out_dir = pathlib.Path(args.out)
    out_dir.mkdir(parents=True, exist_ok=True)
    with open(out_dir / f"replica_{args.corner}.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    lines = [f"| Slew | Best str | Rejection (dB) | Rejection at str 15 (dB) |", "|---|---|---|---|"]
    for slew in slews:
        mine = [row for row in rows if row["slew"] == slew]
        top = measure.best_code(mine)
        mid = next(row for row in mine if row["str"] == 15)
        lines.append(f"| {slew} | {top['str']} | {top['rejection_db']:.1f} | {mid['rejection_db']:.1f} |")
    lines += ["", f"Best code str {best['str']} slew {best['slew']}: {best['rejection_db']:.1f} dB interpolated, "
              f"{direct:.1f} dB direct, static pad - rep {best['static_mv']:.1f} mV.",
              f"Replica with load and reference {replica_uw:.0f} uW, hybrid {hybrid_uw:.0f} uW "
              f"({args.corner}, PRBS-7 with the far end silent)."]
    text = "\n".join(lines) + "\n"
    (out_dir / f"replica_{args.corner}.md").write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
