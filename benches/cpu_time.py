#!/usr/bin/env python3
"""CPU time of CI: each command bench's own count, and the table by stage, bench and fault."""
import argparse
import collections
import os
import pathlib
import re
import resource
import subprocess
import sys
import time
import tomllib

# the line that a bench run leaves at the end of its output
LINE = re.compile(r"^cpu_s = (\S+)$", re.M)

# one thread for numpy's BLAS in every bench and test
THREAD_VARIABLES = ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS")


class CpuError(RuntimeError):
    pass


def children_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(argv, record=None, name=None):
    """Run argv and give its CPU seconds, user and system, of every process it waited for.

    Without record the figure goes to stdout as cpu_s, after the command's own output,
    so that it stands in the bench's run log. With record, a line of name, CPU seconds,
    start, end and exit code is added to that file."""
    if not argv:
        raise CpuError("no command to run")
    # OpenBLAS's threads spin on every core after each call, about ten times the CPU of
    # the call itself, where a bench's cores belong to its ngspice runs
    environment = dict(os.environ)
    for variable in THREAD_VARIABLES:
        environment.setdefault(variable, "1")
    before, start = children_seconds(), time.time()
    try:
        code = subprocess.run(argv, env=environment).returncode
    except OSError as error:
        raise CpuError(f"{argv[0]} did not start: {error}") from None
    seconds, end = children_seconds() - before, time.time()
    if record is None:
        sys.stdout.flush()
        print(f"cpu_s = {seconds:.1f}", flush=True)
    else:
        path = pathlib.Path(record)
        path.parent.mkdir(parents=True, exist_ok=True)
        with path.open("a") as handle:
            handle.write(f"{name}\t{seconds:.1f}\t{start:.0f}\t{end:.0f}\t{code}\n")
    return code


def bench_seconds(log):
    """The CPU seconds that a bench run's log ends with."""
    text = pathlib.Path(log).read_text(errors="replace")
    found = LINE.findall(text)
    if not found:
        raise CpuError(f"{log} holds no cpu_s line")
    try:
        return float(found[-1])
    except ValueError:
        raise CpuError(f"{log}: cpu_s is not a number: {found[-1]!r}") from None


def command_benches(config):
    """Names of the configuration's command benches, which each leave a cpu_s line."""
    with open(config, "rb") as handle:
        table = tomllib.load(handle)
    return {bench["name"] for bench in table.get("bench", []) if "command" in bench}


def runs_under(folder, benches):
    """{(bench, run): seconds} of the command benches' runs under a signoff output folder."""
    found = {}
    for log in sorted(pathlib.Path(folder).glob("spec/*/*/command.log")):
        bench, run_name = log.parent.parent.name, log.parent.name
        if bench in benches:
            found[(bench, run_name)] = bench_seconds(log)
    return found


def stages(path):
    """{name: (seconds, start, end, exit code)} of the stage record."""
    table = {}
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), 1):
        fields = line.split("\t")
        if len(fields) != 5:
            raise CpuError(f"{path}:{number}: expected five fields, got {line!r}")
        try:
            table[fields[0]] = (float(fields[1]), float(fields[2]), float(fields[3]), int(fields[4]))
        except ValueError:
            raise CpuError(f"{path}:{number}: unreadable line {line!r}") from None
    return table


def report(out, config, record):
    """Lines of the CPU table of a sign-off run: the stages, each bench and each fault.

    Every command bench run under out must have left its cpu_s line, and so must every
    fault's rerun; a run without one fails the table. What the signoff stage used besides
    the command benches (the deck benches and signoff itself) is the remainder."""
    out = pathlib.Path(out)
    benches = command_benches(config)
    main = runs_under(out, benches)
    if not main:
        raise CpuError(f"no command bench runs under {out}/spec")
    faults = {}
    for folder in sorted(path for path in (out / "faults").glob("*") if path.is_dir()):
        runs = runs_under(folder / "run", benches)
        if runs:
            faults[folder.name] = runs
    staged = stages(record)
    lines = ["CPU minutes of CI, user and system, from each command bench's own count"]
    for name, (seconds, start, end, code) in staged.items():
        lines.append(f"  stage {name}: {seconds / 60:.1f} min CPU, {end - start:.0f} s wall, exit {code}")
    bench_total = sum(main.values())
    fault_total = sum(sum(runs.values()) for runs in faults.values())
    lines.append(f"  benches: {bench_total / 60:.1f} min")
    by_bench = collections.defaultdict(list)
    for (bench, run_name), seconds in main.items():
        by_bench[bench].append((run_name, seconds))
    for bench, runs in sorted(by_bench.items()):
        each = ", ".join(f"{run_name} {seconds / 60:.1f}" for run_name, seconds in runs)
        lines.append(f"    {bench}: {sum(s for _, s in runs) / 60:.1f} min ({each})")
    lines.append(f"  faults: {fault_total / 60:.1f} min")
    for name, runs in faults.items():
        each = ", ".join(f"{bench} {run_name} {seconds / 60:.1f}" for (bench, run_name), seconds in runs.items())
        lines.append(f"    {name}: {sum(runs.values()) / 60:.1f} min ({each})")
    if "signoff" in staged:
        rest = staged["signoff"][0] - bench_total - fault_total
        lines.append(f"  signoff itself and the deck benches: {rest / 60:.1f} min")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="what", required=True)
    running = commands.add_parser("run", help="run a command and give its CPU seconds")
    running.add_argument("--record", help="stage record to add a line to, instead of printing cpu_s")
    running.add_argument("--name", help="stage name, with --record")
    running.add_argument("argv", nargs=argparse.REMAINDER)
    table = commands.add_parser("report", help="the CPU table of a sign-off run")
    table.add_argument("--out", default="build/signoff/niaplex", help="signoff's output folder")
    table.add_argument("--config", default="signoff/niaplex.toml")
    table.add_argument("--record", default="build/ci/stages.tsv")
    args = parser.parse_args(argv)
    try:
        if args.what == "run":
            command = args.argv[1:] if args.argv[:1] == ["--"] else args.argv
            if args.record and not args.name:
                parser.error("--record needs --name")
            return run(command, args.record, args.name)
        print("\n".join(report(args.out, args.config, args.record)))
        return 0
    except (CpuError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"cpu_time: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
