#!/usr/bin/env python3
"""Crossed corners: each block's shortest bench once at every crossing of benches/corner.py, outside the sign-off.

The slicer, deskew and model benches run under `signoff sim` at the crossing's locked
corner with its settings changed by --at, so signoff judges their rows there. The
hybrid, transmitter and forwarded-clock driver benches have no sign-off row and run on
their own with the crossing's name. Each run's output and exit code land in
OUT/CROSSING/BLOCK.txt, failures too, and OUT/table.md sums them up.
"""
import argparse
import pathlib
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))

import corner  # noqa: E402

CONFIG = "signoff/niaplex.toml"
SIGNOFF_BLOCKS = ("slicer", "deskew", "model")
OWN_BLOCKS = ("hybrid", "transmitter", "fck_drv")
BLOCKS = SIGNOFF_BLOCKS + OWN_BLOCKS

ROW_LINE = re.compile(r"^row (\S+), (met|missed|not measured)[^:]*: (.*)$")


class CrossingError(RuntimeError):
    pass


def at_settings(name):
    """The --at settings that turn the crossing's locked corner into the crossing."""
    if name not in corner.CROSSINGS:
        raise CrossingError(f"unknown crossing {name!r}")
    base, settings, params = corner.CROSSINGS[name]
    pairs = dict(settings, **params)
    return base, [f"{key}={value:g}" for key, value in pairs.items()]


def command(name, block, out):
    """The command line of one block at one crossing, with the folder it works in."""
    folder = out / name / block
    if block in SIGNOFF_BLOCKS:
        base, settings = at_settings(name)
        line = ["signoff", "sim", CONFIG, block, "-j", "2", "--corner", base, "--out", str(folder)]
        for setting in settings:
            line += ["--at", setting]
        return line
    corner.condition(name)
    if block == "hybrid":
        return [sys.executable, "benches/hybrid_bench.py", "--corner", name, "--jobs", "1",
                "--runs", str(folder / "runs"), "--out", str(folder)]
    if block == "transmitter":
        return [sys.executable, "benches/tx_bench.py", "--corner", name]
    if block == "fck_drv":
        return [sys.executable, "benches/fck_drv.py", "--corner", name, "--out", str(folder)]
    raise CrossingError(f"unknown block {block!r}")


def run(name, block, out):
    """One block at one crossing; its output and exit code go to OUT/NAME/BLOCK.txt."""
    line = command(name, block, out)
    log = out / name / f"{block}.txt"
    log.parent.mkdir(parents=True, exist_ok=True)
    done = subprocess.run(line, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log.write_text(" ".join(line) + "\n" + done.stdout + f"exit {done.returncode}\n")
    return done.returncode, done.stdout


def verdict(block, code, text):
    """What a run says: the rows that signoff judged, the transmitter's own verdict, or the figures."""
    if block in SIGNOFF_BLOCKS:
        rows = [ROW_LINE.match(line) for line in text.splitlines()]
        rows = [row for row in rows if row]
        if not rows:
            return f"no row judged (exit {code})"
        missed = [f"{row.group(1)} {row.group(2)}: {row.group(3)}" for row in rows if row.group(2) != "met"]
        return f"{len(rows) - len(missed)} of {len(rows)} rows met" + ("; " + "; ".join(missed) if missed else "")
    if code != 0:
        tail = [line for line in text.splitlines() if line.strip()][-1:] or ["no output"]
        return f"failed (exit {code}): {tail[0]}"
    if block == "transmitter":
        lines = [line for line in text.splitlines() if re.match(r"^\S+: (pass|FAIL)", line)]
        if not lines:
            raise CrossingError("the transmitter bench printed no verdict")
        return "; ".join(line.split(" {")[0] for line in lines)
    figures = [line for line in text.splitlines() if re.match(r"^[a-z_0-9]+ = ", line)]
    if block == "hybrid":
        figures = [line for line in text.splitlines() if line.startswith("|") and not line.startswith("|---")]
    if not figures:
        raise CrossingError(f"the {block} bench printed no figure")
    return "; ".join(figures)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--crossing", action="append", choices=list(corner.CROSSINGS),
                        help="repeatable; every crossing by default")
    parser.add_argument("--block", action="append", choices=BLOCKS, help="repeatable; every block by default")
    parser.add_argument("--jobs", type=int, default=4, help="runs at a time (the deskew and model runs use more cores)")
    parser.add_argument("--out", default=str(ROOT / "build" / "runs" / "crossings"))
    args = parser.parse_args(argv)
    out = pathlib.Path(args.out).resolve()
    pairs = [(name, block) for name in (args.crossing or corner.CROSSINGS) for block in (args.block or BLOCKS)]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        jobs = {pair: pool.submit(run, *pair, out) for pair in pairs}
        results = {pair: job.result() for pair, job in jobs.items()}
    lines = ["| Crossing | Block | Result |", "|---|---|---|"]
    status = 0
    for (name, block), (code, text) in results.items():
        try:
            said = verdict(block, code, text)
        except CrossingError as error:
            said = f"unread: {error}"
            status = 1
        lines.append(f"| {name} | {block} | {said} |")
    table = "\n".join(lines) + "\n"
    (out / "table.md").write_text(table)
    print(table, end="")
    return status


if __name__ == "__main__":
    sys.exit(main())
