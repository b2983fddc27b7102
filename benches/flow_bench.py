#!/usr/bin/env python3
"""Flow bench: the training logic through the stock ORFS asap7 flow, timed one library corner at a time."""
import argparse
import json
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
SCRIPT = FLOW / "run_flow.sh"
SDC = FLOW / "niaplex_logic.sdc"
NICK = "niaplex_logic"
# slice corners timed against each library corner, as drawn and with doubled wires
CORNERS = {"slow": ("ss_105c", "ss_105c_doubled", "ss_m20c", "ss_m20c_doubled"),
           "fast": ("ff_m20c", "ff_m20c_doubled")}
PS_PER_NS = 1000.0

# what the flow's final report must hold
FINISH_KEYS = ("finish__design__instance__count", "finish__design__instance__area",
               "finish__design__instance__utilization", "finish__timing__setup__ws",
               "finish__timing__hold__ws")
ROUTE_KEY = "detailedroute__route__drc_errors"

TAG = "niaplex_sta"
STA_KEYS = ("late_path_ps", "late_plain_ps", "early_path_ps", "early_plain_ps")
WORST_SLACK = re.compile(r"^worst slack (max|min) (\S+)$")
CPU_LINE = re.compile(r"^Elapsed time: \S+\[h:\]min:sec\. CPU time: user ([0-9.]+) sys ([0-9.]+) ")
LIBERTY_LINE = re.compile(r"^read_liberty -corner (\S+) (\S+)$")

# The derate that the loaded design's timing applies, measured on a register-to-register
# setup and hold path: each path's data delay with the SDC's derate, then with the
# derate removed.
DERATE_TCL = r"""
proc data_delay {path_end} {
  set points [get_property $path_end points]
  return [expr {[get_property [lindex $points end] arrival] - [get_property [lindex $points 0] arrival]}]
}

# of the 20 worst paths, the one with the longest data delay, so that the ratio is
# read on tens of picoseconds at least
proc measured_path {kind} {
  set ends [find_timing_paths -path_delay $kind -from [all_registers -clock_pins] \
    -to [all_registers -data_pins] -group_path_count 20 -sort_by_slack]
  set longest {}
  set longest_delay 0.0
  foreach path_end $ends {
    set delay [data_delay $path_end]
    if {$delay > $longest_delay} {
      set longest $path_end
      set longest_delay $delay
    }
  }
  if {$longest_delay < 5.0} {
    error "no $kind register path with 5 ps of data delay"
  }
  set pins {}
  foreach point [get_property $longest points] { lappend pins [get_property $point pin] }
  return [list $longest_delay $pins]
}

proc same_path_delay {kind pins} {
  set through {}
  foreach pin $pins { lappend through -through $pin }
  set path_end [lindex [find_timing_paths -path_delay $kind {*}$through] 0]
  return [data_delay $path_end]
}

lassign [measured_path max] late_delay late_pins
lassign [measured_path min] early_delay early_pins
unset_timing_derate
puts "niaplex_sta late_path_ps [format %.6f $late_delay]"
puts "niaplex_sta late_plain_ps [format %.6f [same_path_delay max $late_pins]]"
puts "niaplex_sta early_path_ps [format %.6f $early_delay]"
puts "niaplex_sta early_plain_ps [format %.6f [same_path_delay min $early_pins]]"
"""

# one library corner at a time on the final layout, once for each matching slice
# corner's clock timing
STA_TCL = r"""
foreach lib $::env(NIAPLEX_LIBERTY) { read_liberty $lib }
read_db $::env(NIAPLEX_ODB)
read_spef $::env(NIAPLEX_SPEF)

foreach scenario $::env(NIAPLEX_SCENARIOS) {
  set ::env(NIAPLEX_SLICE_CORNER) $scenario
  read_sdc $::env(NIAPLEX_SDC)
  set_propagated_clock [all_clocks]
  puts "niaplex_sta scenario $scenario"
  report_worst_slack -max -digits 3
  report_worst_slack -min -digits 3
}
""" + DERATE_TCL


class FlowError(RuntimeError):
    pass


def default_cores():
    """Half of this process's cores, at most four."""
    # The sign-off runs eight jobs at a time and counts the flow as one of them, and it
    # starts the flow when the lanes free their slots. On eight cores four threads ended
    # it 4 minutes after the model benches in the CI run of a0d19ca, alone on the
    # machine only in those minutes, and half the machine keeps a 2-core machine from
    # running two flow threads beside the other jobs.
    return max(1, min(4, len(os.sched_getaffinity(0)) // 2))


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"{where}: {text!r} is not a finite number")
    return value


def read_metrics(path, keys):
    """The named figures of one of the flow's step reports (logs/.../STEP.json)."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise FlowError(f"missing flow report {path}")
    try:
        table = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} is not JSON: {error}") from None
    if not isinstance(table, dict):
        raise FlowError(f"{path} holds no table of figures")
    figures = {}
    for key in keys:
        if key not in table:
            raise FlowError(f"{path} has no {key}")
        value = table[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise FlowError(f"{path}: {key} is {value!r}, not a number")
        figures[key] = number(str(value), f"{path} {key}")
    return figures


def liberty_files(log_text):
    """{corner: [Liberty files]} as the flow's final report read them."""
    found = {}
    for line in log_text.splitlines():
        if line.startswith("read_liberty"):
            match = LIBERTY_LINE.match(line.strip())
            if not match:
                raise FlowError(f"unparsed Liberty line in the final report log: {line!r}")
            found.setdefault(match.group(1), []).append(match.group(2))
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        raise FlowError(f"the final report log reads no Liberty for corner {', '.join(missing)}")
    return found


def read_sta(log_text, scenarios):
    """Worst setup and hold slack (ps) of each slice corner, and the derate paths, of one STA log."""
    slacks, figures = {}, {}
    current = None
    for line in log_text.splitlines():
        line = line.strip()
        if line.startswith("worst slack"):
            match = WORST_SLACK.match(line)
            if not match:
                raise FlowError(f"unparsed slack line: {line!r}")
            if current is None:
                raise FlowError(f"slack before any slice corner: {line!r}")
            kind = match.group(1)
            if kind in slacks[current]:
                raise FlowError(f"worst {kind} slack given twice for {current}")
            slacks[current][kind] = number(match.group(2), f"worst {kind} slack of {current}")
        elif line.startswith(TAG):
            parts = line.split()
            if len(parts) == 3 and parts[1] == "scenario":
                current = parts[2]
                if current in slacks:
                    raise FlowError(f"slice corner {current} timed twice")
                slacks[current] = {}
                continue
            if len(parts) != 3 or parts[1] not in STA_KEYS:
                raise FlowError(f"unparsed STA line: {line!r}")
            if parts[1] in figures:
                raise FlowError(f"{parts[1]} given twice")
            figures[parts[1]] = number(parts[2], parts[1])
    for scenario in scenarios:
        for kind in ("max", "min"):
            if kind not in slacks.get(scenario, {}):
                raise FlowError(f"the STA log has no worst {kind} slack for {scenario}")
    extra = sorted(set(slacks) - set(scenarios))
    if extra:
        raise FlowError(f"the STA log times slice corners it was not given: {', '.join(extra)}")
    missing = [key for key in STA_KEYS if key not in figures]
    if missing:
        raise FlowError(f"the STA log has no {', '.join(missing)}")
    figures["setup_ws_ps"], figures["setup_scenario"] = worst(slacks, "max")
    figures["hold_ws_ps"], figures["hold_scenario"] = worst(slacks, "min")
    return figures


def worst(slacks, kind):
    """The smallest slack of one kind over the slice corners, and the corner that has it."""
    if not slacks:
        raise FlowError("no slice corner was timed")
    scenario = min(slacks, key=lambda name: slacks[name][kind])
    return slacks[scenario][kind], scenario


def derate_percent(path_ps, plain_ps, late):
    """Derate in percent that the STA put on one path: late lengthens it, early shortens it."""
    if plain_ps <= 0:
        raise FlowError(f"a path of {plain_ps} ps without derate can't measure one")
    ratio = path_ps / plain_ps
    return 100.0 * (ratio - 1.0) if late else 100.0 * (1.0 - ratio)


def smallest_derate(corners):
    """The smallest derate measured, late and early, over the corners' STA figures."""
    if not corners:
        raise FlowError("no corner was timed")
    values = []
    for figures in corners.values():
        values.append(derate_percent(figures["late_path_ps"], figures["late_plain_ps"], late=True))
        values.append(derate_percent(figures["early_path_ps"], figures["early_plain_ps"], late=False))
    return min(values)


def flow_cpu_seconds(log_folder):
    """User and system CPU of every flow step, from the lines that each step log ends with."""
    logs = sorted(pathlib.Path(log_folder).glob("*.log"))
    if not logs:
        raise FlowError(f"no step logs in {log_folder}")
    total = 0.0
    for log in logs:
        for line in log.read_text(errors="replace").splitlines():
            if line.startswith("Elapsed time:"):
                match = CPU_LINE.match(line)
                if not match:
                    raise FlowError(f"unparsed time line in {log.name}: {line!r}")
                total += number(match.group(1), log.name) + number(match.group(2), log.name)
    return total


def run_sta(folder, results, liberty, corner):
    script = folder / "sta.tcl"
    script.write_text(STA_TCL)
    environment = dict(os.environ, NIAPLEX_SCENARIOS=" ".join(CORNERS[corner]), NIAPLEX_LIBERTY=" ".join(liberty),
                       NIAPLEX_ODB=str(results / "6_final.odb"), NIAPLEX_SDC=str(SDC),
                       NIAPLEX_SPEF=str(results / "6_final.spef"))
    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).is_file():
            raise FlowError(f"the flow wrote no {results / name}")
    text = run_openroad(folder, script, folder / f"sta_{corner}.log", environment, f"STA at the {corner} corner")
    return read_sta(text, CORNERS[corner])


def run_openroad(folder, script, log, environment, what):
    """Run a Tcl script in openroad and give its log, which must hold no error."""
    with log.open("w") as handle:
        done = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)],
                              stdout=handle, stderr=subprocess.STDOUT, env=environment, cwd=folder)
    text = log.read_text(errors="replace")
    if done.returncode != 0 or re.search(r"^\[?ERROR|^Error", text, re.M):
        raise FlowError(f"{what} failed, see {log}")
    return text


def run_flow(folder, cores, target=None):
    """The flow into folder/work, through target (default the final report)."""
    work = folder / "work"
    if work.exists():
        shutil.rmtree(work)
    log = folder / "flow.log"
    begin = time.time()
    with log.open("w") as handle:
        done = subprocess.run([str(SCRIPT), str(work), str(cores), *([target] if target else [])],
                              stdout=handle, stderr=subprocess.STDOUT, cwd=ROOT)
    wall = time.time() - begin
    if done.returncode != 0:
        raise FlowError(f"the flow stopped with exit code {done.returncode}, see {log}")
    return work, wall


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", help="run folder (default $SIGNOFF_DIR, else build/runs/flow/bench)")
    parser.add_argument("--cores", type=int, default=default_cores(),
                        help="the flow's NUM_CORES (default half the machine's cores, at most 4)")
    args = parser.parse_args(argv)
    folder = pathlib.Path(args.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "runs" / "flow" / "bench")
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)

    try:
        work, wall = run_flow(folder, args.cores)
        logs = work / "logs" / "asap7" / NICK / "base"
        results = work / "results" / "asap7" / NICK / "base"
        finish = read_metrics(logs / "6_report.json", FINISH_KEYS)
        route = read_metrics(logs / "5_2_route.json", (ROUTE_KEY,))
        final_log = logs / "6_report.log"
        if not final_log.is_file():
            raise FlowError(f"missing flow log {final_log}")
        liberty = liberty_files(final_log.read_text(errors="replace"))
        timed = {corner: run_sta(folder, results, liberty[corner], corner) for corner in CORNERS}
        derate = smallest_derate(timed)
        cpu = flow_cpu_seconds(logs)
    except (FlowError, OSError) as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        return 1

    print(f"# run folder {folder}", file=sys.stderr)
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {timed[corner]['setup_ws_ps'] / PS_PER_NS:.4f}")
        print(f"hold_slack_{corner}_ns = {timed[corner]['hold_ws_ps'] / PS_PER_NS:.4f}")
        print(f"# {corner} corner: worst setup at {timed[corner]['setup_scenario']}, "
              f"worst hold at {timed[corner]['hold_scenario']}", file=sys.stderr)
    print(f"route_violations = {route[ROUTE_KEY]:.0f}")
    # OpenSTA keeps arrivals in single precision, which leaves the ratio good to about
    # 1e-4 % on these paths, so the derate is printed to 0.01 %
    print(f"derate_pct = {derate:.2f}")
    print(f"cells = {finish['finish__design__instance__count']:.0f}")
    print(f"area_um2 = {finish['finish__design__instance__area']:.1f}")
    print(f"utilization_pct = {100 * finish['finish__design__instance__utilization']:.1f}")
    print(f"flow_setup_ws_ns = {finish['finish__timing__setup__ws'] / PS_PER_NS:.4f}")
    print(f"flow_hold_ws_ns = {finish['finish__timing__hold__ws'] / PS_PER_NS:.4f}")
    print(f"flow_wall_s = {wall:.0f}")
    print(f"flow_steps_cpu_s = {cpu:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
