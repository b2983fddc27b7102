"""Run the deskew bench at all 128 codes at each corner and tabulate the figures against their rows."""
import argparse
import concurrent.futures
import math
import pathlib
import re
import sys
import tomllib

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import corner  # noqa: E402
import deskew_bench  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
CORNERS = ["tt_25c", "ss_105c", "ss_m20c", "ff_m20c"]
FIGURES = ["step_max_ps", "range_ps", "monotonic", "phase_error_ps"]

# The phase error row is the project's own and not in the locked limits file.
PHASE_ROW = {"name": "deskew_phase_error", "figure": "deskew.phase_error_ps", "max": 2.0}


def rows(limits=corner.LIMITS):
    """The rows that judge the deskew bench: the locked ones and the phase error."""
    with open(limits, "rb") as handle:
        table = tomllib.load(handle)
    found = [spec for spec in table.get("spec", []) if spec["figure"].startswith("deskew.")]
    if not found:
        raise ValueError(f"{limits} has no deskew rows")
    return found + [PHASE_ROW]


def figures(log):
    """The figures that the bench printed, or an empty dict when it gave up."""
    if "an edge was not found" in log:
        return {}
    found = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", log, re.M):
        if name in found:
            raise ValueError(f"figure {name} printed twice")
        number = float(value)
        if not math.isfinite(number):
            raise ValueError(f"figure {name} is {value}")
        found[name] = number
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise ValueError(f"figures missing from the log: {', '.join(missing)}")
    return found


def judge(found, specs):
    """Names of the rows that the figures miss; every row misses when there are none."""
    failed = []
    for spec in specs:
        name = spec["figure"].split(".", 1)[1]
        value = found.get(name)
        if value is None or ("max" in spec and value > spec["max"]) or ("min" in spec and value < spec["min"]):
            failed.append(spec["name"])
    return failed


def sweep(corner_name, wire_scale, folder, jobs=deskew_bench.SEGMENTS):
    """Run one corner and return its merged log text; a failed run still returns its log."""
    log = pathlib.Path(folder) / "run.log"
    log.unlink(missing_ok=True)
    try:
        deskew_bench.sweep(deskew_bench.local_environment(corner_name, wire_scale, folder), jobs)
    except deskew_bench.BenchError as error:
        print(f"{corner_name}: {error}", file=sys.stderr)
    return log.read_text() if log.exists() else ""


def table(results, wire_scale, specs):
    lines = [f"Deskew bench, all 128 codes, wire_scale {wire_scale:g}", "",
             "| corner | result | step max (ps) | range (ps) | monotonic | phase error (ps) | rows missed |",
             "|---|---|---|---|---|---|---|"]
    for name, found in results:
        failed = judge(found, specs)
        cells = [f"{found[figure]:.2f}" if figure in found else "-" for figure in FIGURES]
        cells[2] = f"{found['monotonic']:.0f}" if "monotonic" in found else "-"
        lines.append(f"| {name} | {'fail' if failed else 'pass'} | " + " | ".join(cells) + f" | {', '.join(failed) or '-'} |")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", choices=CORNERS,
                        help="corners to run (default every corner); the table takes every corner run in --out")
    parser.add_argument("--wire-scale", type=float, default=1.0)
    parser.add_argument("--jobs", type=int, default=deskew_bench.SEGMENTS, help="ngspice runs at once")
    parser.add_argument("--out", required=True)
    args = parser.parse_args()
    names = args.corner or CORNERS
    out = pathlib.Path(args.out)
    specs = rows()
    # each corner runs its segments side by side
    segment_jobs = min(args.jobs, deskew_bench.SEGMENTS)
    with concurrent.futures.ThreadPoolExecutor(max(1, args.jobs // segment_jobs)) as pool:
        list(pool.map(lambda name: sweep(name, args.wire_scale, out / name, segment_jobs), names))
    results = []
    for name in CORNERS:
        log = out / name / "run.log"
        if not log.exists():
            continue
        try:
            results.append((name, figures(log.read_text())))
        except ValueError as error:
            print(f"{name}: {error}", file=sys.stderr)
            results.append((name, {}))
    text = table(results, args.wire_scale, specs)
    (out / "table.md").write_text(text)
    sys.stdout.write(text)
    return 1 if any(judge(found, specs) for _, found in results) else 0


if __name__ == "__main__":
    sys.exit(main())
