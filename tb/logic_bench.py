#!/usr/bin/env python3
"""Logic bench: the reset test in Icarus and the cocotb cases around the link model, in Verilator."""
import argparse
import concurrent.futures
import json
import math
import os
import pathlib
import re
import subprocess
import sys
import time

TB = pathlib.Path(__file__).resolve().parent
ROOT = TB.parent
sys.path[:0] = [str(TB), str(ROOT)]

import logic_harness as lh  # noqa: E402
import logic_run  # noqa: E402
from model import Link  # noqa: E402

UI_PS = 1e12 / 12e9


class BenchError(RuntimeError):
    pass


def parse_reset_log(text):
    """Unknown output count printed by the reset test; a log without it is an error."""
    found = re.findall(r"^reset_unknown_outputs = (\d+)$", text, re.M)
    if len(found) != 1:
        raise BenchError("the reset test printed no single count of unknown outputs")
    return int(found[0])


def reset_test(folder):
    """Unknown output bits of niaplex_logic after reset, from a plain Icarus run."""
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "reset.vvp"
    sources = [str(TB / "reset_test.sv")] + [str(path) for path in sorted((ROOT / "rtl").glob("*.sv"))]
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "reset_test"] + sources,
                              capture_output=True, text=True)
    (folder / "compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise BenchError(f"reset test does not compile, see {folder / 'compile.log'}")
    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    (folder / "run.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise BenchError(f"reset test did not finish, see {folder / 'run.log'}")
    return parse_reset_log(ran.stdout)


def characterise(folder, corner, workers=2):
    """Pulse file of the corner from the block decks. The logic bench lists no cells, so the
    decks take the corner's header from benches/corner.py and the leaf netlists of build/xschem
    rather than what signoff sets for a bench with cells."""
    folder.mkdir(parents=True, exist_ok=True)
    command = [sys.executable, str(ROOT / "benches" / "characterise.py"), "--out", str(folder),
               "--corner", corner, "--workers", str(workers)]
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST")}
    with open(folder / "characterise.log", "w") as log:
        done = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT, env=environment)
    pulses = folder / "pulses.json"
    if done.returncode != 0 or not pulses.exists():
        raise BenchError(f"characterisation failed, see {folder / 'characterise.log'}")
    return pulses


# pulse files that calibration can't work with


def altered(source, target, change):
    data = json.loads(pathlib.Path(source).read_text())
    change(data)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(json.dumps(data))
    Link.load(target)
    return target


def trim_out_of_range(data):
    # slicer 0 trips 250 mV above its measured points, beyond any trim code
    data["slicers"]["trip"][0] = [value + 0.25 for value in data["slicers"]["trip"][0]]


def no_echo(data):
    pulses = data["pulses"]
    for name in ("echo", "echo_edge"):
        if name in pulses:
            pulses[name] = [0.0] * len(pulses[name])


def deskew_line_stuck(data):
    # every running code gives the delay of the middle code, so no run has two ends
    for name in ("delay_ck0", "delay_ck180"):
        table = data["clock"][name]
        running = [value for value in table if value is not None]
        middle = running[len(running) // 2]
        data["clock"][name] = [None if value is None else middle for value in table]


def eye_skews(link):
    """Skews that put a passing run of eight codes or more against the low and the high end of
    the deskew range, with a whole run elsewhere; the model decides, for the trims at their
    ideal codes. The ends are tried first, and the whole map only for a skew that fits."""
    codes = dict(trim0=round(lh.ideal_trim(link, 0)), trim1=round(lh.ideal_trim(link, 1)),
                 rep_str=16, rep_slew=1, dsk=0)
    running = [dsk for dsk in range(128) if link.clock_runs(dsk)]
    ends = {"low": (running[:8], running[-1]), "high": (running[-8:], running[0])}
    found = {}
    for end, (end_codes, other) in ends.items():
        # a skew that leaves the other end failing is taken first, so each case has one end
        for need_other_failing in (True, False):
            for skew in range(-80, 81, 8):
                if end in found:
                    break
                if not all(lh.pass_map(link, codes, float(skew), 0.0, end_codes)):
                    continue
                if need_other_failing and lh.pass_map(link, codes, float(skew), 0.0, [other])[0]:
                    continue
                if lh.whole_runs(lh.pass_map(link, codes, float(skew))):
                    found[end] = float(skew)
    return found


def cases(pulses, folder):
    common = dict(near_pulses=str(pulses), far_pulses=str(pulses), near_noise_seed=11, far_noise_seed=12)
    table = []

    def add(name, kind, **settings):
        case = dict(common, name=name, kind=kind, out=str(folder / name))
        case.update(settings)
        table.append(case)

    # arrival phases over one UI: the own echo and the far data move together at the near end
    for index in range(8):
        add(f"normal_phase{index}", "normal", near_echo_phase=index / 8,
            near_skew_ps=round((index / 8 - 0.5) * UI_PS, 2), far_echo_phase=(index / 8 + 0.3) % 1)
    table[0]["reference"] = True
    add("roles_swapped", "normal", near_leader=False, near_echo_phase=0.6, far_echo_phase=0.1)

    # calibration that can't succeed
    add("trim_out_of_range", "calibration_fails", cause=1, cal_fail=True,
        near_pulses=str(altered(pulses, folder / "trim_out_of_range" / "pulses.json", trim_out_of_range)))
    add("no_echo_lag", "calibration_fails", cause=2, cal_fail=True,
        near_pulses=str(altered(pulses, folder / "no_echo_lag" / "pulses.json", no_echo)))
    add("no_whole_run", "calibration_fails", cause=3, cal_fail=True,
        near_pulses=str(altered(pulses, folder / "no_whole_run" / "pulses.json", deskew_line_stuck)))

    # partners and the receive path
    add("silent_partner", "silent_partner")
    add("partner_never_answers", "no_answer", cut_to_near=True)
    add("late_far_prbs", "late_prbs", late_words=100)
    skews = eye_skews(Link.load(pulses))
    for end in ("low", "high"):
        if end in skews:
            add(f"eye_at_{end}_end", "eye_at_end", eye_end=end, near_skew_ps=skews[end])
        else:
            add(f"eye_at_{end}_end", "missing", reason=f"no skew within one UI puts a run against the {end} end")
    add("receive_clock_stops", "receive_clock_stops")
    add("follower_reset", "reset_mid_training", victim="far")
    add("leader_reset", "reset_mid_training", victim="near")
    return table


def idle_cores():
    """Cores that the one-minute load average leaves idle, at least two. NIAPLEX_LOGIC_JOBS, when
    set, caps the count on a shared machine."""
    cores = len(os.sched_getaffinity(0))
    count = max(2, cores - math.ceil(os.getloadavg()[0]))
    cap = os.environ.get("NIAPLEX_LOGIC_JOBS")
    if cap:
        if not cap.isdigit() or int(cap) < 1:
            raise BenchError(f"NIAPLEX_LOGIC_JOBS must be a whole number of processes, not {cap!r}")
        count = min(count, int(cap))
    return count


def same_run(first, second):
    """Names of the parts (checks, figures, trace) in which two runs of one case differ; a run
    that left no trace differs in it."""
    differ = [part for part in ("checks", "figures") if first["result"].get(part) != second["result"].get(part)]
    traces = []
    for run in (first, second):
        path = pathlib.Path(run["out"]) / "trace.json"
        traces.append(json.loads(path.read_text()) if path.exists() else None)
    if traces[0] is None or traces[0] != traces[1]:
        differ.append("trace")
    return differ


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", help="run folder (default $SIGNOFF_DIR, else build/runs/logic/bench)")
    parser.add_argument("--pulses", help="reuse this pulse file instead of characterising")
    parser.add_argument("--corner", default="tt_25c")
    parser.add_argument("--jobs", type=int, help="processes at once (default: the idle cores, at least 2)")
    parser.add_argument("--simulator", choices=logic_run.SIMULATORS, default="verilator",
                        help="simulator of the cases; with Verilator the reference case runs in Icarus as well")
    parser.add_argument("--only", help="comma-separated case names, while working")
    args = parser.parse_args()
    # below the lane transients, as benches/corner.py sets for the block benches
    os.nice(10)
    folder = pathlib.Path(args.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "runs" / "logic" / "bench")
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    begin = time.time()
    errors = []
    try:
        jobs = max(1, args.jobs) if args.jobs else idle_cores()
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    try:
        unknown = reset_test(folder / "reset")
    except BenchError as error:
        errors.append(str(error))
        unknown = None

    # Verilator is two-state, so a four-state Icarus run of the reference case goes beside it:
    # it keeps the unknown-output check alive and must agree with Verilator in every detail.
    cross_check = args.simulator != "icarus"
    spent = {"reset test": logic_run.cpu_seconds()}
    try:
        builds = {args.simulator: logic_run.build(folder / "sim_build", args.simulator, jobs)}
        if cross_check:
            builds["icarus"] = logic_run.build(folder / "sim_build_icarus", "icarus")
        spent["builds"] = logic_run.cpu_seconds()
        pulses = pathlib.Path(args.pulses).resolve() if args.pulses else characterise(folder / "pulses", args.corner,
                                                                                     jobs)
        spent["characterisation"] = logic_run.cpu_seconds()
        Link.load(pulses)
        table = cases(pulses, folder / "cases")
        if args.only:
            wanted = set(args.only.split(","))
            table = [case for case in table if case["name"] in wanted]
    except (BenchError, logic_run.SimulationError, ValueError) as error:
        errors.append(str(error))
        table, builds = [], {}

    results = {}
    failures = 0
    reference = next((case for case in table if case.get("reference")), None)
    icarus_run = None
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        # the slow Icarus run goes first, so the short ones fill the other workers around it
        if cross_check and reference is not None:
            icarus_case = dict(reference, out=str(pathlib.Path(reference["out"]) / "icarus"))
            icarus_run = pool.submit(logic_run.run_case, builds["icarus"], icarus_case)
        runs = {pool.submit(logic_run.run_case, builds[args.simulator], case): case
                for case in table if case["kind"] != "missing"}
        for case in table:
            if case["kind"] == "missing":
                results[case["name"]] = dict(case=case["name"], checks=[dict(name="case_set_up", ok=False,
                                                                            detail=case["reason"])])
        for run in concurrent.futures.as_completed(runs):
            case = runs[run]
            try:
                results[case["name"]] = run.result()
            except logic_run.SimulationError as error:
                errors.append(str(error))
        if icarus_run is not None:
            try:
                icarus_result = icarus_run.result()
            except logic_run.SimulationError as error:
                errors.append(f"Icarus run: {error}")
            else:
                if reference["name"] in results:
                    differ = same_run(dict(result=results[reference["name"]], out=reference["out"]),
                                      dict(result=icarus_result, out=icarus_case["out"]))
                    if differ:
                        errors.append(f"{reference['name']} differs between Verilator and Icarus in "
                                      f"{', '.join(differ)}, see {icarus_case['out']}")

    spent["cases"] = logic_run.cpu_seconds()
    before = 0.0
    for stage, total in spent.items():
        print(f"# CPU seconds of the {stage}: {total - before:.0f}", file=sys.stderr)
        before = total

    cal_fail_cases = 0
    summary = []
    for case in table:
        result = results.get(case["name"])
        if result is None:
            summary.append(f"{case['name']}: no result")
            continue
        failed = [check for check in result["checks"] if not check["ok"]]
        failures += len(failed)
        if case.get("cal_fail") and not failed:
            cal_fail_cases += 1
        summary.append(f"{case['name']}: {'pass' if not failed else 'FAIL'} "
                       f"({len(result['checks']) - len(failed)}/{len(result['checks'])} checks)")
        for check in failed:
            summary.append(f"    {check['name']}: {check['detail']}")
    (folder / "summary.txt").write_text("\n".join(summary) + "\n" + "\n".join(errors) + "\n")
    for line in summary:
        print(line, file=sys.stderr)
    for line in errors:
        print(f"error: {line}", file=sys.stderr)

    print(f"failures = {failures}")
    print(f"cal_fail_cases = {cal_fail_cases}")
    if unknown is not None:
        print(f"reset_unknown_outputs = {unknown}")
    figures = results.get("normal_phase0", {}).get("figures", {})
    for name in ("training_cycles", "training_time_us"):
        if name in figures:
            print(f"{name} = {figures[name]}")
    print(f"cases = {len(results)}")
    print(f"jobs = {jobs}")
    print(f"bench_seconds = {time.time() - begin:.0f}")
    return 1 if errors or unknown is None else 0


if __name__ == "__main__":
    sys.exit(main())
