"""Corner headers and ngspice runs for the block benches that carry no locked row."""
import argparse
import os
import pathlib
import subprocess
import sys
import threading
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "niaplex.limits.toml"
MODELS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7" / "models" / "ngspice"
OSDI = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7" / "models" / "osdi" / "bsimcmg.osdi"


# The lane transients are the longest single-threaded jobs of a sign-off run. The other
# benches lower their own priority by this much, so that each lane keeps a core.
BACKGROUND_NICE = 10


def yield_to_lanes():
    """Lower this process's priority, and that of the simulators it starts, below the lanes'."""
    return os.nice(BACKGROUND_NICE)


def corners():
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    return {corner["name"]: corner for corner in table["corner"]}


# Crossed conditions that the specification's ranges allow but no locked corner holds
# (0.7 V +-5 %, -20 to 105 C, passives +-15 % apart from the transistors). They are
# run outside the sign-off by benches/crossings.py and are never corners of it: each is
# a locked corner with some of its settings changed.
CROSSINGS = {
    "ss_m20c_hv_rc085": ("ss_m20c", dict(vdd=0.735), dict(res_scale=0.85, cap_scale=0.85)),
    "ff_105c_lv_rc115": ("ff_m20c", dict(vdd=0.665, temp=105), dict(res_scale=1.15, cap_scale=1.15)),
    "ss_105c_rc085": ("ss_105c", {}, dict(res_scale=0.85, cap_scale=0.85)),
    "ss_m20c_rc085": ("ss_m20c", {}, dict(res_scale=0.85, cap_scale=0.85)),
    "ff_m20c_rc115": ("ff_m20c", {}, dict(res_scale=1.15, cap_scale=1.15)),
}


class CornerError(KeyError):
    pass


def condition(name):
    """A locked corner, or a crossing built on one: name, process, vdd, temp and params."""
    table = corners()
    if name in table:
        return table[name]
    if name not in CROSSINGS:
        raise CornerError(f"{name!r} is neither a corner ({', '.join(table)}) nor a crossing ({', '.join(CROSSINGS)})")
    base, settings, params = CROSSINGS[name]
    crossed = dict(table[base], **settings, name=name)
    crossed["params"] = dict(table[base].get("params", {}), **params)
    return crossed


def header(name, wire_scale=None):
    corner = condition(name)
    params = dict(corner.get("params", {}))
    if wire_scale is not None:
        params["wire_scale"] = wire_scale
    lines = [
        f"* {name}",
        f".include {MODELS / ('7nm_' + corner['process'].upper() + '.pm')}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    lines += [f".param {key}={value}" for key, value in params.items()]
    return "\n".join(lines) + "\n"


def spiceinit(folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\n"
        f"osdi {OSDI}\n"
    )
    return folder


def run(deck_text, folder, timeout=3600, watch=None):
    """Write the deck into folder, run ngspice in batch and return its log text.

    Raises RuntimeError when ngspice fails or its log shows an aborted run,
    because an aborted transient can still exit with code 0. watch, if given,
    is called with each line of ngspice's output as it comes."""
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    deck = folder / "run.sp"
    deck.write_text(deck_text)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    command = ["ngspice", "-b", str(deck)]
    if watch is None:
        result = subprocess.run(command, cwd=folder, env=env, capture_output=True, text=True, timeout=timeout)
        returncode, log = result.returncode, result.stdout + result.stderr
    else:
        returncode, log = watched(command, folder, env, timeout, watch)
    (folder / "run.log").write_text(log)
    bad = ("Error", "error:", "aborted", "Timestep too small", "simulation(s) aborted")
    if returncode != 0 or any(word in log for word in bad):
        raise RuntimeError(f"ngspice failed in {folder}, see run.log")
    return log


def watched(command, folder, env, timeout, watch):
    """Exit code and output of command as subprocess.run gives them, with each line of
    stdout also handed to watch on arrival."""
    process = subprocess.Popen(command, cwd=folder, env=env, stdout=subprocess.PIPE,
                               stderr=subprocess.PIPE, text=True)
    out, err = [], []

    # Both pipes are drained to the end whatever watch does, because a full pipe would stall ngspice.
    def drain_out():
        calling = True
        for line in process.stdout:
            out.append(line)
            if calling:
                try:
                    watch(line)
                except Exception as error:
                    calling = False
                    print(f"output watch stopped: {error}", file=sys.stderr)

    def drain_err():
        err.append(process.stderr.read())

    readers = [threading.Thread(target=drain_out, daemon=True), threading.Thread(target=drain_err, daemon=True)]
    for reader in readers:
        reader.start()
    try:
        process.wait(timeout=timeout)
    except subprocess.TimeoutExpired:
        process.kill()
        process.wait()
        raise
    finally:
        for reader in readers:
            reader.join()
    return process.returncode, "".join(out) + "".join(err)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck", help="deck body: everything but the corner header")
    parser.add_argument("--corner", default="tt_25c")
    parser.add_argument("--include", action="append", default=[], help="netlists to include")
    parser.add_argument("--out", required=True, help="run folder")
    parser.add_argument("--wire-scale", type=float)
    args = parser.parse_args()
    body = pathlib.Path(args.deck).read_text()
    title, _, rest = body.partition("\n")
    includes = "".join(f".include {pathlib.Path(path).resolve()}\n" for path in args.include)
    text = title + "\n" + header(args.corner, args.wire_scale) + includes + rest
    try:
        log = run(text, args.out)
    except RuntimeError as error:
        print(error, file=sys.stderr)
        return 1
    sys.stdout.write(log)
    return 0


if __name__ == "__main__":
    sys.exit(main())
