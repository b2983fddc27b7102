#!/usr/bin/env python3
"""Two logic instances train each other over the sideband, each around its own end of the link model."""
import argparse
import pathlib
import sys

TB = pathlib.Path(__file__).resolve().parent
sys.path[:0] = [str(TB), str(TB.parent)]

import logic_run  # noqa: E402
from model import Link, PulseFileError  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--pulses", required=True, help="pulse file of the corner")
    parser.add_argument("--out", required=True, help="run folder")
    parser.add_argument("--echo-phase", type=float, default=0.0, help="own UI grid against the far one, in UI")
    parser.add_argument("--skew-ps", type=float, default=0.0, help="far data against the forwarded clock")
    parser.add_argument("--simulator", choices=logic_run.SIMULATORS, default="verilator",
                        help="verilator runs from the build shared under build/sim; icarus builds into the run folder")
    args = parser.parse_args()
    out = pathlib.Path(args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    pulses = pathlib.Path(args.pulses).resolve()
    try:
        Link.load(pulses)
    except PulseFileError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    # the far end sits half a UI away on the own grid, as seen from the near end
    case = dict(name="train", kind="train", out=str(out / "train"), near_pulses=str(pulses),
                far_pulses=str(pulses), near_echo_phase=args.echo_phase, near_skew_ps=args.skew_ps,
                far_echo_phase=(args.echo_phase + 0.5) % 1.0, near_noise_seed=21, far_noise_seed=22)
    try:
        if args.simulator == "verilator":
            build = logic_run.shared_build("verilator")
            plusargs = logic_run.RANDOM_POWER_UP
        else:
            build = logic_run.build(out / "sim_build", "icarus")
            plusargs = ()
        print(f"# {args.simulator} build {build.folder}", file=sys.stderr)
        result = logic_run.run_case(build, case, plusargs)
    except logic_run.SimulationError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    figures = result["figures"]
    for name in ("code_trim0", "code_trim1", "code_rep_str", "code_rep_slew", "code_dsk",
                 "training_cycles", "training_time_us"):
        if name in figures:
            print(f"{name} = {figures[name]}")
    failed = [check for check in result["checks"] if not check["ok"]]
    print(f"training_passed = {0 if failed else 1}")
    print(f"# near end ends in {figures.get('near_state')}, cause {figures.get('near_cause')}", file=sys.stderr)
    for check in failed:
        print(f"error: {check['name']}: {check['detail']}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
