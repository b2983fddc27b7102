#!/usr/bin/env python3
"""Eye of the lane's slicer input, folded on the slicer clock, from a lane run folder."""
import argparse
import pathlib
import sys

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import lane  # noqa: E402
import measure  # noqa: E402


def fold(t, v_diff, edges, ui, points=121):
    """Traces of v_diff over +-1 UI around each sampling edge."""
    offsets = np.linspace(-ui, ui, points)
    return offsets, np.array([measure.sample(t, v_diff, edge + offsets) for edge in edges])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="folder of the lane's main run (holds lane.dat)")
    parser.add_argument("--out", default="doc/lane_eye.png")
    parser.add_argument("--title", default="lane eye at the slicer input")
    parser.add_argument("--start", type=float, required=True, help="first time to fold, s")
    parser.add_argument("--stop", type=float, required=True, help="last time to fold, s")
    parser.add_argument("--vdd", type=float, default=0.7)
    args = parser.parse_args(argv)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    t, waves = measure.read_wrdata(pathlib.Path(args.run) / "lane.dat", lane.SAVED, layout="single")
    v_diff = waves["v(xslice.rxp)"] - waves["v(xslice.rxn)"]
    edges, slicer = lane.slicer_edges(t, waves["v(xslice.ck0)"], waves["v(xslice.ck180)"], args.vdd,
                                      (args.start, args.stop))
    offsets, traces = fold(t, v_diff, edges, lane.UI)

    figure, axis = plt.subplots(figsize=(5, 3.4), dpi=72)
    colours = ("tab:blue", "tab:orange")
    for trace, which in zip(traces, slicer):
        axis.plot(offsets / lane.UI, 1e3 * trace, color=colours[which], linewidth=0.4, alpha=0.35)
    for which, name in enumerate(("ck0", "ck180")):
        axis.plot([], [], color=colours[which], label=name)
    axis.legend(fontsize=7, loc="upper right")
    axis.axvline(0, color="black", linewidth=0.8)
    axis.set_xlabel("time from the slicer clock edge (UI)")
    axis.set_ylabel("rxp - rxn (mV)")
    axis.set_title(args.title, fontsize=9)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(args.out, metadata={"Software": "benches/plot_eye.py"})
    return 0


if __name__ == "__main__":
    sys.exit(main())
