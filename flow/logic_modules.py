#!/usr/bin/env python3
"""Cells and flip-flops of each instance under niaplex_logic, from a hierarchical yosys stat."""
import argparse
import json
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
TOP = "niaplex_logic"
FLOP_PREFIXES = ("$_DFF", "$_SDFF", "$_ALDFF", "$_DFFSR", "$_DLATCH")


class StatError(RuntimeError):
    pass


def yosys_stat(out):
    """Generic synthesis with the hierarchy kept, and its stat as JSON."""
    sources = " ".join(str(path.relative_to(ROOT)) for path in sorted((ROOT / "rtl").glob("*.sv")))
    script = f"read_slang --keep-hierarchy {sources}; synth -top {TOP}; tee -q -o {out} stat -json"
    done = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True, cwd=ROOT)
    if done.returncode != 0:
        raise StatError(f"yosys failed: {done.stderr.strip()[-400:]}")
    return script


def own_counts(module):
    """Leaf cells and flip-flops of one module, its submodule instances left out."""
    cells = flops = 0
    for kind, count in module["num_cells_by_type"].items():
        if not kind.startswith("$"):
            continue
        cells += count
        if kind.startswith(FLOP_PREFIXES):
            flops += count
    return cells, flops


def by_instance(stat):
    """{instance: (module, cells, flops)} for each instance under the top, its submodules included."""
    rows = {}
    top_seen = False
    for name, module in stat["modules"].items():
        name = name.lstrip("\\")
        cells, flops = own_counts(module)
        if name == TOP:
            top_seen = True
            rows["(top glue)"] = [TOP, cells, flops]
            continue
        kind, _, path = name.partition("$")
        parts = path.split(".")
        if len(parts) < 2 or parts[0] != TOP:
            raise StatError(f"module {name} does not name its place under {TOP}")
        row = rows.setdefault(parts[1], [None, 0, 0])
        if len(parts) == 2:
            row[0] = kind
        row[1] += cells
        row[2] += flops
    if not top_seen:
        raise StatError(f"the stat has no module {TOP}")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build" / "flow_modules"))
    args = parser.parse_args(argv)
    folder = pathlib.Path(args.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        script = yosys_stat(folder / "stat.json")
        rows = by_instance(json.loads((folder / "stat.json").read_text()))
    except (StatError, OSError, KeyError, json.JSONDecodeError) as error:
        print(f"logic modules failed: {error}", file=sys.stderr)
        return 1
    print(f"yosys -q -p \"{script}\"")
    print("| Instance | Module | Cells | Flip-flops |")
    print("|---|---|---|---|")
    total_cells = total_flops = 0
    for instance, (module, cells, flops) in sorted(rows.items(), key=lambda item: -item[1][1]):
        print(f"| {instance} | {module} | {cells} | {flops} |")
        total_cells += cells
        total_flops += flops
    print(f"| total | | {total_cells} | {total_flops} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
