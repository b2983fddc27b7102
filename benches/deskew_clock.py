"""Absolute delay, duty cycle, ck0/ck180 skew and supply power of the forwarded clock path."""
import argparse
import math
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import corner  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
LEAVES = ["ckf_rx", "dsk_cell", "dsk_decode", "ck_split", "pad_esd",
          "strongarm", "sr_latch", "clk_div2", "dmx_latch"]
TAPS = " ".join([f"xdut.line{index}" for index in range(17)] + ["ck0"])

# The bench of the code sweep without its control block, run long enough for the
# receiver's self-bias to settle before anything is measured. The ck180 fall that
# goes with the ck0 edge followed is the first one after half a period before it,
# so a fall just ahead of the edge gives a small negative skew, not a whole period.
CONTROL = """
.control
let supply = @vref[dc]
let half = supply/2
{alters}tran 1p 4.6n 0 5p uic
meas tran start when v(ckf_pad)=$&half rise=7 > /dev/null
let edge = start
foreach tap {taps}
  meas tran next when v($tap)=$&half rise=1 td=$&edge > /dev/null
  let edge = next
end
meas tran fall0 when v(ck0)=$&half fall=1 td=$&edge > /dev/null
meas tran rise1 when v(ck0)=$&half rise=1 td=$&fall0 > /dev/null
let early = edge - 83.33e-12
meas tran fall180 when v(ck180)=$&half fall=1 td=$&early > /dev/null
meas tran supplycurrent avg i(vdd) from=3.2n to=3.86667n > /dev/null
let delay = (edge - start)*1e12
let duty = 100*(fall0 - edge)/(rise1 - edge)
let period = (rise1 - edge)*1e12
let power = -supplycurrent*supply*1e3
let skew = (fall180 - edge)*1e12
echo result delay_ps $&delay duty_pct $&duty period_ps $&period power_mw $&power skew_ps $&skew
.endc
.end
"""


def deck(code):
    body = (ROOT / "benches" / "deskew.sp").read_text()
    body = body[:body.index(".control")]
    if not 0 <= code < 128:
        raise ValueError(f"dsk code {code} is outside 0 to 127")
    alters = "".join(f"let level = {(code >> bit) & 1}*supply\nalter vd{bit} dc = $&level\n" for bit in range(7))
    return body + CONTROL.replace("{alters}", alters).replace("{taps}", TAPS)


def measure(corner_name, code, folder):
    body = deck(code)
    title, _, rest = body.partition("\n")
    includes = "".join(f".include {ROOT / 'build' / 'xschem' / (leaf + '.spice')}\n" for leaf in LEAVES)
    text = title + "\n" + corner.header(corner_name) + includes + rest
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    link = folder / "spice"
    if not link.exists():
        link.symlink_to(ROOT / "spice")
    log = corner.run(text, folder)
    match = re.search(r"^result delay_ps (\S+) duty_pct (\S+) period_ps (\S+) power_mw (\S+) skew_ps (\S+)$", log, re.M)
    if not match:
        raise RuntimeError(f"no result line in {folder}/run.log")
    values = [float(value) for value in match.groups()]
    if not all(math.isfinite(value) for value in values):
        raise ValueError(f"a figure of the result line in {folder}/run.log is not a number")
    return values


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", required=True)
    parser.add_argument("--code", type=int, default=0)
    parser.add_argument("--out", default=str(ROOT / "build" / "runs" / "deskew" / "clock"))
    args = parser.parse_args()
    print("| corner | code | delay (ps) | ck0 duty (%) | period (ps) | power (mW) | ck180 fall less ck0 rise (ps) |")
    print("|---|---|---|---|---|---|---|")
    for name in args.corner:
        delay, duty, period, power, skew = measure(name, args.code, pathlib.Path(args.out) / f"{name}_code{args.code}")
        print(f"| {name} | {args.code} | {delay:.1f} | {duty:.2f} | {period:.2f} | {power:.3f} | {skew:.2f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
