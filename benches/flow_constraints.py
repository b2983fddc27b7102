#!/usr/bin/env python3
"""Flow constraints bench: the SDC's derate and clock periods, timed on the logic's floorplan."""
import argparse
import os
import pathlib
import re
import sys

import flow_bench as fb

NICK = fb.NICK
PS_PER_NS = fb.PS_PER_NS
PERIOD_LINE = re.compile(r"^period (\S+) (\S+)$")

# The SDC is read as the flow reads it, over every slice corner at once, against the
# slow library alone. The floorplan has no wires yet, so the derate is read on cell
# delays and the clocks are ideal.
CONSTRAINTS_TCL = r"""
foreach lib $::env(NIAPLEX_LIBERTY) { read_liberty $lib }
read_db $::env(NIAPLEX_ODB)
read_sdc $::env(NIAPLEX_SDC)

foreach clock [all_clocks] {
  puts "niaplex_sta period [get_name $clock] [format %.6f [get_property $clock period]]"
}
""" + fb.DERATE_TCL


def read_constraints(log_text):
    """The derate paths (ps) and each clock's period (ps) that one constraints log prints."""
    figures, periods = {}, {}
    for line in log_text.splitlines():
        line = line.strip()
        if not line.startswith(fb.TAG):
            continue
        rest = line[len(fb.TAG):].strip()
        match = PERIOD_LINE.match(rest)
        if match:
            clock = match.group(1)
            if clock in periods:
                raise fb.FlowError(f"the period of {clock} given twice")
            periods[clock] = fb.number(match.group(2), f"period of {clock}")
            if periods[clock] <= 0:
                raise fb.FlowError(f"{clock} has a period of {periods[clock]} ps")
            continue
        parts = rest.split()
        if len(parts) != 2 or parts[0] not in fb.STA_KEYS:
            raise fb.FlowError(f"unparsed constraints line: {line!r}")
        if parts[0] in figures:
            raise fb.FlowError(f"{parts[0]} given twice")
        figures[parts[0]] = fb.number(parts[1], parts[0])
    missing = [key for key in fb.STA_KEYS if key not in figures]
    if missing:
        raise fb.FlowError(f"the constraints log has no {', '.join(missing)}")
    if not periods:
        raise fb.FlowError("the constraints log gives no clock period")
    return figures, periods


def constraint_figures(log_text):
    """The bench's figures from one constraints log: the smaller derate (%) and each period (ns)."""
    paths, periods = read_constraints(log_text)
    figures = {"derate_pct": fb.smallest_derate({"slow": paths})}
    for clock in sorted(periods):
        figures[f"period_{clock}_ns"] = periods[clock] / PS_PER_NS
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", help="run folder (default $SIGNOFF_DIR, else build/runs/flow/constraints)")
    args = parser.parse_args(argv)
    folder = pathlib.Path(args.out or os.environ.get("SIGNOFF_DIR") or fb.ROOT / "build" / "runs" / "flow" / "constraints")
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)

    try:
        work, wall = fb.run_flow(folder, 1, "floorplan")
        logs = work / "logs" / "asap7" / NICK / "base"
        odb = work / "results" / "asap7" / NICK / "base" / "2_floorplan.odb"
        floorplan_log = logs / "2_1_floorplan.log"
        if not floorplan_log.is_file():
            raise fb.FlowError(f"missing flow log {floorplan_log}")
        if not odb.is_file():
            raise fb.FlowError(f"the flow wrote no {odb}")
        liberty = fb.liberty_files(floorplan_log.read_text(errors="replace"))

        script = folder / "constraints.tcl"
        script.write_text(CONSTRAINTS_TCL)
        # NIAPLEX_SLICE_CORNER is cleared so that the SDC takes every slice corner, as in the flow
        environment = dict(os.environ, NIAPLEX_LIBERTY=" ".join(liberty["slow"]), NIAPLEX_ODB=str(odb),
                           NIAPLEX_SDC=str(fb.SDC), NIAPLEX_SLICE_CORNER="")
        text = fb.run_openroad(folder, script, folder / "constraints.log", environment, "STA on the floorplan")
        figures = constraint_figures(text)
        cpu = fb.flow_cpu_seconds(logs)
    except (fb.FlowError, OSError) as error:
        print(f"flow constraints bench failed: {error}", file=sys.stderr)
        return 1

    print(f"# run folder {folder}", file=sys.stderr)
    # derate to 0.01 % as the flow bench prints it, and periods to 0.1 ps
    for name, value in figures.items():
        print(f"{name} = {value:.2f}" if name == "derate_pct" else f"{name} = {value:.4f}")
    print(f"flow_wall_s = {wall:.0f}")
    print(f"flow_steps_cpu_s = {cpu:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
