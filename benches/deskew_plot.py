"""Plot deskew delay against code at the four corners from the code sweep logs."""
import argparse
import math
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
CORNERS = ["ff_m20c", "tt_25c", "ss_m20c", "ss_105c"]


def read_sweep(log_path):
    """Return the delays of codes 0 to 127 from one run.log of benches/deskew.sp."""
    text = pathlib.Path(log_path).read_text()
    if "an edge was not found" in text:
        raise ValueError(f"{log_path}: the sweep found no edge at some code and printed no figures")
    delays = {}
    for line in text.splitlines():
        match = re.fullmatch(r"code (\d+) delay_ps (\S+)( phase_ps \S+)?", line.strip())
        if not match:
            continue
        code, delay = int(match.group(1)), float(match.group(2))
        if code in delays:
            raise ValueError(f"{log_path}: code {code} is given twice")
        if not math.isfinite(delay):
            raise ValueError(f"{log_path}: code {code} has no delay ({match.group(2)})")
        delays[code] = delay
    if sorted(delays) != list(range(128)):
        raise ValueError(f"{log_path}: expected codes 0 to 127, found {len(delays)}")
    return [delays[code] for code in range(128)]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default=str(ROOT / "build" / "runs" / "deskew" / "wire_scale_1"))
    parser.add_argument("--out", default=str(ROOT / "doc" / "deskew.png"))
    args = parser.parse_args()
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 6), sharex=True)
    for name in CORNERS:
        delays = read_sweep(pathlib.Path(args.runs) / name / "run.log")
        relative = [delay - delays[0] for delay in delays]
        steps = [delays[code] - delays[code - 1] for code in range(1, 128)]
        top.plot(range(128), relative, label=f"{name} (code 0: {delays[0]:.0f} ps)")
        bottom.plot(range(1, 128), steps, label=name)
    top.set_ylabel("delay over code 0 (ps)")
    top.legend(fontsize=8)
    top.grid(True)
    bottom.axhline(4, color="red", linestyle="--", linewidth=1)
    bottom.set_ylabel("step (ps)")
    bottom.set_xlabel("dsk code")
    bottom.grid(True)
    figure.suptitle("Forwarded clock deskew, ckf_pad to ck0", fontsize=10)
    figure.tight_layout()
    figure.savefig(args.out, dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main())
