"""Identical parallel groups of a SPICE level folded into one instance with a device multiplier."""
import pathlib
import re
import sys
from collections import Counter

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import mismatch  # noqa: E402


class FoldError(ValueError):
    pass


def logical_lines(text):
    """Lines of a netlist with continuations joined and comments dropped."""
    try:
        return mismatch._lines(text)
    except mismatch.MismatchError as error:
        raise FoldError(str(error)) from None


def subckts(text):
    """Each .subckt of text as name -> (port list, body lines, header line)."""
    cells = {}
    name = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if name is not None:
                raise FoldError(f"subcircuit {words[1]} opens inside {name}")
            name = words[1]
            ports = [word for word in words[2:] if "=" not in word and word.lower() != "params:"]
            cells[name] = (ports, [], line)
        elif keyword == ".ends":
            if name is None:
                raise FoldError(".ends with no open subcircuit")
            name = None
        elif name is not None:
            cells[name][1].append(line)
    if name is not None:
        raise FoldError(f"subcircuit {name} has no .ends")
    return cells


# device lines: name, nodes, then model or value and parameters
NODE_COUNT = {"c": 2, "r": 2, "l": 2, "n": 4}


def split_device(line):
    """(name, nodes, rest) of an X, N, R, C or L line; anything else raises."""
    words = line.split()
    kind = words[0][0].lower()
    if kind == "x":
        plain = [word for word in words[1:] if "=" not in word]
        if len(plain) != len(words) - 1:
            raise FoldError(f"instance parameters are not folded: {line}")
        return words[0], plain[:-1], [plain[-1]]
    if kind not in NODE_COUNT:
        raise FoldError(f"no rule to fold the line: {line}")
    count = NODE_COUNT[kind]
    if len(words) < count + 2:
        raise FoldError(f"too few fields: {line}")
    rest = words[count + 1:]
    if any(re.match(r"(?i)m\s*=", word) for word in rest):
        raise FoldError(f"a multiplier is already set: {line}")
    return words[0], words[1:count + 1], rest


def clusters(ports, body):
    """Body lines grouped by the internal nets that join them, in source order."""
    devices = [split_device(line) for line in body]
    parent = list(range(len(devices)))

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    shared = set(ports) | {"0"}
    first_user = {}
    for index, (_, nodes, _) in enumerate(devices):
        for node in nodes:
            if node in shared:
                continue
            if node in first_user:
                parent[root(index)] = root(first_user[node])
            else:
                first_user[node] = index
    groups = {}
    for index in range(len(devices)):
        groups.setdefault(root(index), []).append(index)
    return devices, [members for _, members in sorted(groups.items())]


def signature(devices, members, shared):
    """Cluster text with its internal nets numbered by first use, blind to instance names."""
    names = {}
    lines = []
    for index in members:
        name, nodes, rest = devices[index]
        mapped = [node if node in shared else names.setdefault(node, f"#{len(names)}") for node in nodes]
        lines.append((name[0].lower(), tuple(mapped), tuple(rest)))
    return tuple(lines)


def multiplied(cell, count, leaves, made):
    """Name of a copy of leaf cell with every device multiplied by count, added to made."""
    name = f"{cell}_m{count}"
    if name in made:
        return name
    if cell not in leaves:
        raise FoldError(f"no subcircuit {cell} to multiply")
    ports, body, header = leaves[cell]
    if header.split()[2:] != ports:
        raise FoldError(f"subcircuit parameters are not folded: {header}")
    lines = [f".subckt {name} {' '.join(ports)}"]
    for line in body:
        device, nodes, rest = split_device(line)
        if device[0].lower() == "x":
            lines.append(" ".join([device] + nodes + [multiplied(rest[0], count, leaves, made)]))
        else:
            lines.append(" ".join([device] + nodes + rest + [f"m={count}"]))
    lines.append(".ends")
    made[name] = "\n".join(lines)
    return name


def fold(level_text, cell, leaf_text):
    """Text of level_text with each group of identical clusters of cell folded.

    A cluster is a set of lines that share internal nets (g0 with its pre-driver,
    leg and wire load). Clusters that match line for line, internal nets aside,
    hang on the same shared nets, so their internal nets carry the same voltages
    and one cluster with m on every device is exactly equivalent. ngspice's
    rshunt is the exception, because it loads every node and the folded deck
    has fewer. Returns the text and the number of clusters folded away."""
    cells = subckts(level_text)
    if cell not in cells:
        raise FoldError(f"no subcircuit {cell} in the level")
    leaves = dict(subckts(leaf_text))
    leaves.update(cells)
    ports, body, header = cells[cell]
    devices, groups = clusters(ports, body)
    shared = set(ports) | {"0"}
    counts = Counter(signature(devices, members, shared) for members in groups)

    made = {}
    kept = []
    seen = set()
    removed = 0
    for members in groups:
        key = signature(devices, members, shared)
        count = counts[key]
        if count == 1:
            kept.extend(members)
            continue
        if key in seen:
            removed += 1
            continue
        seen.add(key)
        kept.extend((index, count) for index in members)

    lines = [header]
    for item in sorted(kept, key=lambda entry: entry[0] if isinstance(entry, tuple) else entry):
        index, count = item if isinstance(item, tuple) else (item, 1)
        name, nodes, rest = devices[index]
        if count == 1:
            lines.append(" ".join([name] + nodes + rest))
            continue
        if name[0].lower() == "x":
            lines.append(" ".join([name] + nodes + [multiplied(rest[0], count, leaves, made)]))
        else:
            lines.append(" ".join([name] + nodes + rest + [f"m={count}"]))
    lines.append(".ends")

    others = ["\n".join([cells[name][2]] + cells[name][1] + [".ends"]) for name in cells if name != cell]
    return "\n".join(others + list(made.values()) + ["\n".join(lines)]) + "\n", removed


# check of the folded driver against the drawn one

def driver_deck(header, cells, level, rshunt):
    options = f".options rshunt={rshunt:g}" if rshunt else "* no rshunt"
    return "\n".join([
        "niaplex driver fold check", header, "".join(f".include {cell}\n" for cell in cells), level,
        "Vdd vdd 0 {vdd}", "Vdq dq 0 pulse(0 {vdd} 50p 15p 15p 68p 166.7p)",
        "Vidle tx_idle 0 pwl(0 0 1n 0 1.015n {vdd})",
        "Xdrv dq tx_idle pad vdd 0 sst_driver", "Rterm pad mid 50", "Vmid mid 0 {vdd/2}", "Cpad pad 0 0.2p",
        options, ".control", "set wr_singlescale", "set wr_vecnames", "tran 0.5p 1.6n 0 0.5p",
        "wrdata out.dat v(pad) i(vdd)", ".endc", ".end"]) + "\n"


def main(argv=None):
    import argparse

    import numpy as np

    root = pathlib.Path(__file__).resolve().parent.parent
    import corner
    import measure

    parser = argparse.ArgumentParser(description="drawn and folded SST driver, with and without rshunt")
    parser.add_argument("--corner", default="tt_25c")
    parser.add_argument("--out", default=str(root / "build" / "runs" / "fold"))
    args = parser.parse_args(argv)
    cells = sorted((root / "build" / "xschem").glob("*.spice"))
    if not cells:
        raise FoldError("no leaf netlists in build/xschem: run make netlist")
    drawn = f".include {root / 'spice' / 'driver.sp'}"
    folded, removed = fold((root / "spice" / "driver.sp").read_text(), "sst_driver",
                           "".join(cell.read_text() for cell in cells))
    names = ["v(pad)", "i(vdd)"]
    waves = {}
    for name, level, rshunt in (("drawn", drawn, 1e9), ("folded", folded, 1e9),
                                ("drawn_noshunt", drawn, None), ("folded_noshunt", folded, None)):
        folder = pathlib.Path(args.out) / args.corner / name
        corner.run(driver_deck(corner.header(args.corner), cells, level, rshunt), folder)
        waves[name] = measure.read_wrdata(folder / "out.dat", names, layout="single")
    print(f"legs_folded_away = {removed}")
    for label, first, second in (("fold_rshunt", "drawn", "folded"), ("fold_no_rshunt", "drawn_noshunt", "folded_noshunt"),
                                 ("rshunt_itself", "drawn_noshunt", "drawn")):
        (t_a, a), (t_b, b) = waves[first], waves[second]
        if not np.array_equal(t_a, t_b):
            raise FoldError(f"{first} and {second} took different time points")
        print(f"{label}_pad_mv = {1e3 * np.max(np.abs(a['v(pad)'] - b['v(pad)'])):.3g}")
        print(f"{label}_supply_ua = {1e6 * np.max(np.abs(a['i(vdd)'] - b['i(vdd)'])):.3g}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
