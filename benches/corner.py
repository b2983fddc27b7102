"""Corner headers and ngspice runs for the block benches that carry no locked row."""
import argparse
import os
import pathlib
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "niaplex.limits.toml"
MODELS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7" / "models" / "ngspice"
OSDI = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7" / "models" / "osdi" / "bsimcmg.osdi"


def corners():
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    return {corner["name"]: corner for corner in table["corner"]}


def header(name, wire_scale=None):
    corner = corners()[name]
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


def run(deck_text, folder, timeout=3600):
    """Write the deck into folder, run ngspice in batch and return its log text.

    Raises RuntimeError when ngspice fails or its log shows an aborted run,
    because an aborted transient can still exit with code 0."""
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    deck = folder / "run.sp"
    deck.write_text(deck_text)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, env=env,
                            capture_output=True, text=True, timeout=timeout)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    bad = ("Error", "error:", "aborted", "Timestep too small", "simulation(s) aborted")
    if result.returncode != 0 or any(word in log for word in bad):
        raise RuntimeError(f"ngspice failed in {folder}, see run.log")
    return log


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
