"""Named threshold mismatch samples (BSIM-CMG delvtrand) for the receive path.

Usage in a deck that holds the slice (the lane, the model's block decks):

    import mismatch
    shifts = mismatch.draw("lane", mismatch.LANE_PATHS, netlist)
    control += mismatch.alter_lines(shifts)        # inside .control, ahead of the analysis
    ...
    mismatch.check_log(log_text)                   # after the run

netlist is the text of the leaf netlists, or a path (a one-line string counts as
one), or a list of paths, for example the file named by $SIGNOFF_NETLIST. paths
maps each role of ROLES to the hierarchical instance path of that block in the
deck; a deck that holds only some blocks passes only their roles. Each shift depends on the seed name, the role and
the device name alone, so the same name gives the same sample in every deck,
whatever the instance paths and the order of the devices. The netlist must hold
every cell of ROLES, because a sample is scaled over all of them.
"""
import hashlib
import math
import os
import pathlib
import re
from typing import NamedTuple

import numpy as np

# threshold sigma of a one-fin device, scaled by 1/sqrt(nfin)
SIGMA_ONE_FIN = 0.022

# The SR latches are included although they see full-swing inputs: their input
# inverters load outp and outn, and a skewed load is an offset of its own.
ROLES = {
    "amp": "hyb_amp",
    "slicer0": "strongarm",
    "slicer1": "strongarm",
    "latch0": "sr_latch",
    "latch1": "sr_latch",
}

LANE_PATHS = {
    "amp": "xslice.xhyb.xamp",
    "slicer0": "xslice.xrx.xsa0",
    "slicer1": "xslice.xrx.xsa1",
    "latch0": "xslice.xrx.xsr0",
    "latch1": "xslice.xrx.xsr1",
}


class MismatchError(ValueError):
    pass


class Shift(NamedTuple):
    role: str
    path: str
    device: str
    nfin: int
    volts: float

    @property
    def one_fin(self):
        return self.volts * math.sqrt(self.nfin)


# netlist parsing

def _text(netlist):
    # a one-line string is a file name, as $SIGNOFF_NETLIST gives it
    if isinstance(netlist, str) and "\n" in netlist:
        return netlist
    if isinstance(netlist, (str, os.PathLike)):
        netlist = [netlist]
    parts = []
    for path in netlist:
        path = pathlib.Path(path)
        if not path.is_file():
            raise MismatchError(f"no netlist {path}")
        parts.append(path.read_text())
    return "\n".join(parts)


def _lines(text):
    """Netlist lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MismatchError("continuation line with nothing to continue")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def devices(netlist, cell):
    """(name, nfin) of every transistor in the subcircuit cell, in netlist order."""
    found = None
    inside = None
    for line in _lines(_text(netlist)):
        words = line.split()
        first = words[0].lower()
        if first == ".subckt":
            if inside is not None:
                raise MismatchError(f"subcircuit {inside} has no .ends")
            if len(words) < 2:
                raise MismatchError("nameless .subckt")
            inside = words[1].lower()
            if inside == cell.lower():
                if found is not None:
                    raise MismatchError(f"subcircuit {cell} is defined twice")
                found = []
            continue
        if first == ".ends":
            if inside is None:
                raise MismatchError(".ends outside a subcircuit")
            inside = None
            continue
        if inside != cell.lower():
            continue
        if first.startswith("x"):
            raise MismatchError(f"{cell} holds the instance {words[0]}; give the leaf cells")
        if first.startswith(("n", "m")):
            match = re.search(r"(?i)\bnfin\s*=\s*(\S+)", line)
            if not match or not re.fullmatch(r"\d+", match[1]) or int(match[1]) < 1:
                raise MismatchError(f"{cell}: device {words[0]} has no plain integer nfin")
            found.append((words[0].lower(), int(match[1])))
    if inside is not None:
        raise MismatchError(f"subcircuit {inside} has no .ends")
    if found is None:
        raise MismatchError(f"no subcircuit {cell} in the netlist")
    if not found:
        raise MismatchError(f"subcircuit {cell} holds no transistor")
    return found


# sampling

def _normal(seed, role, device):
    if not isinstance(seed, str) or not seed:
        raise MismatchError("the seed must be a non-empty name")
    digest = hashlib.sha256(f"{seed}/{role}/{device}".encode()).digest()
    return float(np.random.default_rng(int.from_bytes(digest[:8], "little")).standard_normal())


def draw(seed, paths, netlist, sigma=SIGMA_ONE_FIN):
    """Threshold shift of every device of every role in paths, for the named seed.

    The deviates of a sample are drawn for every role, whichever roles are asked
    for, and scaled together to an RMS of exactly one. Each device still has a
    sigma of exactly sigma/sqrt(nfin), and a sample of a few hundred devices can't
    understate the stated sigma by chance."""
    if not paths:
        raise MismatchError("no instance paths given")
    for role, path in paths.items():
        if role not in ROLES:
            raise MismatchError(f"unknown role {role}; roles are {', '.join(ROLES)}")
        if not isinstance(path, str) or not re.fullmatch(r"(?i)x\w*(\.x\w*)*", path):
            raise MismatchError(f"{role}: {path!r} is no instance path")
    text = _text(netlist)
    cells = {cell: devices(text, cell) for cell in sorted(set(ROLES.values()))}
    every = [(role, device, nfin) for role, cell in ROLES.items() for device, nfin in cells[cell]]
    deviates = np.array([_normal(seed, role, device) for role, device, _ in every])
    deviates *= math.sqrt(len(deviates) / float(np.sum(deviates ** 2)))
    return [Shift(role, paths[role].lower(), device, nfin, sigma / math.sqrt(nfin) * deviate)
            for (role, device, nfin), deviate in zip(every, deviates) if role in paths]


def alter_lines(shifts):
    """ngspice control lines that set delvtrand on each device, to go ahead of the analysis."""
    return [f"alter @{shift.device[0]}.{shift.path}.{shift.device}[delvtrand]={shift.volts:.6e}"
            for shift in shifts]


def one_fin_sigma(shifts):
    """Standard deviation of the shifts scaled to one fin (sqrt(nfin) times each)."""
    values = np.array([shift.one_fin for shift in shifts], dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise MismatchError("need two finite shifts or more")
    return float(np.sqrt(np.mean(values ** 2)))


def check_log(log):
    """Raise if ngspice did not take an alter line (a wrong path or parameter)."""
    bad = re.findall(r"(?m)^Error: (no such (?:device|parameter).*)$", log)
    if bad:
        raise MismatchError(f"ngspice refused the mismatch: {bad[0]}")
