#!/usr/bin/env python3
"""Hybrid block bench: gain, bandwidth, ISI and CMRR at every corner."""
import argparse
import csv
import pathlib
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import corner  # noqa: E402
import hybrid_measure as measure  # noqa: E402
import mismatch  # noqa: E402

ROOT = corner.ROOT
CELLS = ["hyb_div", "hyb_amp", "hyb_bias", "pad_esd"]
CORNERS = ["tt_25c", "ss_105c", "ss_m20c", "ff_m20c"]
COMMON_MODES = [0.33, 0.735]
STEP_TIME = 100e-12
FAR_STEP_TIME = 200e-12

# One-sigma threshold offsets (22 mV over the root of 48 fins) on one input
# device and its tail, so the common-mode-to-differential gain is not zero.
MISMATCH = 0.0032

# threshold step for the offset sensitivities, small enough to stay linear
OFFSET_STEP = 0.01


def includes(extra=()):
    paths = [ROOT / "build" / "xschem" / f"{cell}.spice" for cell in CELLS]
    paths += [ROOT / "spice" / "hybrid.sp"] + [ROOT / "spice" / name for name in extra]
    for path in paths:
        if not path.is_file():
            raise FileNotFoundError(f"missing netlist {path}, run make netlist")
    return "".join(f".include {path}\n" for path in paths)


def top_common_mode(corner_name, common_mode):
    # The divider node never rises above vdd, so the top point is clipped there.
    vdd = corner.condition(corner_name)["vdd"]
    return min(common_mode, vdd)


def amplifier_devices():
    return mismatch.devices(str(ROOT / "build" / "xschem" / "hyb_amp.spice"), "hyb_amp")


def offset_lines(devices):
    lines = ["op", "echo offset nominal", "print v(rxp)-v(rxn)"]
    for name, _ in devices:
        lines += [f"alter @n.xhyb.xamp.{name}[delvtrand] = {OFFSET_STEP}", "op",
                  f"echo offset {name}", "print v(rxp)-v(rxn)",
                  f"alter @n.xhyb.xamp.{name}[delvtrand] = 0"]
    return "\n".join(lines) + "\n"


def amplifier_deck(corner_name, common_mode):
    edge = 15e-12
    return f"""hybrid bench {corner_name} node common mode {common_mode}
{corner.header(corner_name)}{includes()}
.param cm={common_mode}
vsupply vdd 0 {{vdd}}
vcm cm 0 dc {{2*cm-vdd}} ac 0
vdp srcp cm dc 0 ac 0.5 pwl(0 0 {STEP_TIME} 0 {STEP_TIME + edge} 0.02)
vdn cm srcn dc 0 ac 0.5 pwl(0 0 {STEP_TIME} 0 {STEP_TIME + edge} 0.02)
rsp srcp pad 50
rsn srcn rep 50
xhyb pad rep rxp rxn vdd 0 hybrid

* slicer input and wire on each output
cslp rxp 0 3f
csln rxn 0 3f
cwp rxp 0 {{1f*wire_scale*cap_scale}}
cwn rxn 0 {{1f*wire_scale*cap_scale}}

.control
{offset_lines(amplifier_devices())}alter @n.xhyb.xamp.n1[delvtrand] = {MISMATCH}
alter @n.xhyb.xamp.n3[delvtrand] = {MISMATCH}
op
print v(xhyb.np) v(xhyb.xamp.sp) v(xhyb.xamp.sn) v(rxp) v(rxn) v(xhyb.nbias) i(vsupply)
print @n.xhyb.xamp.n1[ids] @n.xhyb.xamp.n1[vdssat]
ac dec 40 1e7 2e11
let gd = mag(v(rxp) - v(rxn))
let gn = mag(v(xhyb.np) - v(xhyb.nn))
wrdata ac_diff.txt gd gn
alter @vdp[acmag] = 0
alter @vdn[acmag] = 0
alter @vcm[acmag] = 1
ac dec 40 1e7 2e11
let gc = mag(v(rxp) - v(rxn))
let gcn = mag(v(xhyb.np))
wrdata ac_common.txt gc gcn
tran 0.25p {STEP_TIME + 1.2e-9}
let out = v(rxp) - v(rxn)
let inp = v(xhyb.np) - v(xhyb.nn)
wrdata step.txt out inp
.endc
.end
"""


def channel_deck(corner_name):
    edge = 15e-12
    return f"""hybrid bench {corner_name} far-end step through the channel
{corner.header(corner_name)}{includes(["channel.sp", "bench_drivers.sp"])}
vsupply vdd 0 {{vdd}}
vmid mid 0 {{vdd/2}}
vfar far 0 pwl(0 0 {FAR_STEP_TIME} 0 {FAR_STEP_TIME + edge} {{vdd}})
xfar far farpad vdd 0 far_end
xnear mid pad bench_driver
xpad pad vdd 0 pad_esd
xline n1 pad n3 f1 farpad f3 channel3
rn1 n1 mid 50
rn3 n3 mid 50
rf1 f1 mid 50
rf3 f3 mid 50

* silent replica stand-in: VDD/2 behind its 400 ohm source
rrep mid rep {{400*res_scale}}
xhyb pad rep rxp rxn vdd 0 hybrid
cslp rxp 0 3f
csln rxn 0 3f
cwp rxp 0 {{1f*wire_scale*cap_scale}}
cwn rxn 0 {{1f*wire_scale*cap_scale}}

.control
tran 0.25p {FAR_STEP_TIME + 1.6e-9}
let out = v(rxp) - v(rxn)
let padv = v(pad)
let nodes = v(xhyb.np) - v(xhyb.nn)
wrdata far_step.txt out padv nodes
.endc
.end
"""


def run_amplifier(folder, corner_name, common_mode):
    node_cm = top_common_mode(corner_name, common_mode)
    where = folder / f"{corner_name}_cm{common_mode}"
    log = corner.run(amplifier_deck(corner_name, node_cm), where)
    freq, (diff, node_diff) = measure.read_wrdata(where / "ac_diff.txt", 2)
    _, (common, node_common) = measure.read_wrdata(where / "ac_common.txt", 2)
    pair = diff / node_diff
    gain = measure.low_frequency_gain(freq, pair)
    common_gain = measure.low_frequency_gain(freq, common / node_common)
    time, (out, _) = measure.read_wrdata(where / "step.txt", 2)
    return {
        "corner": corner_name,
        "cm_v": round(node_cm, 3),
        "gain": gain,
        "bw_ghz": measure.bandwidth(freq, pair) / 1e9,
        "isi_pct": measure.isi_percent(time, out, STEP_TIME),
        "cmrr_db": measure.cmrr_db(gain, common_gain),
        "offset_mv": 1e3 * measure.offset_sigma(measure.offset_outputs(log), amplifier_devices(), gain,
                                                OFFSET_STEP, mismatch.SIGMA_ONE_FIN),
    }


def run_channel(folder, corner_name):
    where = folder / f"{corner_name}_far"
    corner.run(channel_deck(corner_name), where)
    time, (out, pad, nodes) = measure.read_wrdata(where / "far_step.txt", 3)
    return {
        "corner": corner_name,
        "far_gain": measure.step_gain(time, out, nodes, FAR_STEP_TIME),
        "far_isi_pct": measure.isi_percent(time, out, FAR_STEP_TIME),
        "pad_isi_pct": measure.isi_percent(time, pad, FAR_STEP_TIME),
        "far_dc_mv": 1e3 * measure.step_cursors(time, out, FAR_STEP_TIME)[1],
    }


def table_text(rows, far_rows):
    lines = ["| Corner | Node common mode (V) | Pair gain | Bandwidth (GHz) | ISI (%) | CMRR (dB) | Offset sigma (mV) |",
             "|---|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row['corner']} | {row['cm_v']:.3f} | {row['gain']:.2f} | {row['bw_ghz']:.1f} "
                     f"| {row['isi_pct']:.1f} | {row['cmrr_db']:.1f} | {row['offset_mv']:.2f} |")
    lines += ["", "| Corner | Far step at the slicer (mV) | Over the node step | ISI at the slicer (%) | ISI at the pad (%) |",
              "|---|---|---|---|---|"]
    for row in far_rows:
        lines.append(f"| {row['corner']} | {row['far_dc_mv']:.0f} | {row['far_gain']:.2f} | {row['far_isi_pct']:.1f} "
                     f"| {row['pad_isi_pct']:.1f} |")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", choices=CORNERS + list(corner.CROSSINGS),
                        help="a locked corner or a crossing of benches/corner.py; all four corners by default")
    parser.add_argument("--runs", default=str(ROOT / "build" / "runs" / "hybrid" / "bench"))
    parser.add_argument("--out", default=str(ROOT / "build" / "hybrid"))
    parser.add_argument("--jobs", type=int, choices=[1, 2], default=2, help="ngspice processes at once")
    args = parser.parse_args()
    corners = args.corner or CORNERS
    runs = pathlib.Path(args.runs).resolve()

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        amplifier = [pool.submit(run_amplifier, runs, name, cm) for name in corners for cm in COMMON_MODES]
        channel = [pool.submit(run_channel, runs, name) for name in corners]
        rows = [job.result() for job in amplifier]
        far_rows = [job.result() for job in channel]

    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    text = table_text(rows, far_rows)
    (out / "table.md").write_text(text)
    with open(out / "table.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    with open(out / "far_step.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(far_rows[0]))
        writer.writeheader()
        writer.writerows(far_rows)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
