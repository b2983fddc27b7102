#!/usr/bin/env python3
"""Supply current of the slice with its own driver silent, block by block, at each corner."""
import argparse
import math
import pathlib
import sys

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import characterise  # noqa: E402
import corner  # noqa: E402
import idle_offset  # noqa: E402
import measure  # noqa: E402
import prbs  # noqa: E402

CORNERS = ("tt_25c", "ss_105c", "ss_m20c", "ff_m20c")
LEVELS = idle_offset.LEVELS
UP_LEGS = (0, 1, 2, 3)
DOWN_LEGS = (4, 5, 6, 7)

# split termination that the silent driver stands for
TERMINATION_OHMS = 50.0

# replica strength when enabled, near where the training lands
REP_STR = 16

# Far end active: one whole PRBS-7 period is averaged, so every bit counts once whatever
# the channel delay. The first bits let the pad settle after the operating point.
FAR_START = 0.5e-9
SETTLE_BITS = 12
PERIOD_BITS = 127
TAIL_BITS = 3
MAX_STEP = "3p"

# Supply ammeters, each a 0 V source in series with one block's supply pin. The current
# of a source is positive into its first node, so every one reads positive when its
# block draws from vdd (or, for the driver's vss pin, sinks into ground).
AMMETERS = {
    "driver_vdd": "vi_drv_up",
    "driver_vss": "vi_drv_down",
    "replica": "vi_rep",
    "hybrid": "vi_hyb",
    "pad_clamp": "vi_pad",
}
VDD_BLOCKS = ("driver_vdd", "replica", "hybrid", "pad_clamp")

# resistor currents of the op, positive from the first node to the second
RESISTORS = dict(
    {f"leg{leg}_{name}": f"@r.xdrv.xleg{leg}.{name}[i]" for leg in range(8) for name in ("r1", "r2")},
    divp_r1="@r.xhyb.xdivp.r1[i]", divn_r1="@r.xhyb.xdivn.r1[i]",
    amp_r1="@r.xhyb.xamp.r1[i]", amp_r2="@r.xhyb.xamp.r2[i]", mid_r1="@r.xrep.xmid.r1[i]")

# A block's currents must add up to the source's to this share, or some current on vdd
# belongs to no block.
BALANCE = 1e-6

CASES = {
    "far_silent": dict(rep_en=False, far=False),
    "far_silent_replica_on": dict(rep_en=True, far=False),
    "far_active": dict(rep_en=False, far=True),
}


class PowerError(RuntimeError):
    pass


def network(vdd, rep_en, far=None):
    """Own driver silent with dq low, replica off or at REP_STR, neighbours at mid-rail
    and the far end at mid-rail or driven by far (PWL points)."""
    lines = [f"Vdd vdd 0 {vdd}", f"Vdd_bench vdd_bench 0 {vdd}",
             "Vi_drv_up vdd vdd_drv 0", "Vi_drv_down vss_drv 0 0",
             "Vi_rep vdd vdd_rep 0", "Vi_hyb vdd vdd_hyb 0", "Vi_pad vdd vdd_pad 0",
             "Vdq dq 0 0", f"Vtx_idle tx_idle 0 {vdd}",
             "Xdrv dq tx_idle pad vdd_drv vss_drv sst_driver",
             "Xrep dq rep_en rep_str0 rep_str1 rep_str2 rep_str3 rep_str4 rep_slew0 rep_slew1 rep vdd_rep 0 replica",
             "Xpad pad vdd_pad 0 pad_esd", "Xhyb pad rep rxp rxn vdd_hyb 0 hybrid"]
    lines += characterise.code_lines(vdd, rep_en, REP_STR, characterise.DEFAULT_SLEW)
    lines += characterise.channel_lines(vdd, far)

    # wire between blocks
    lines += [f"Cw_{net} {net} 0 {{1f*wire_scale*cap_scale}}" for net in ("pad", "rep", "rxp", "rxn")]
    return lines


def far_points(vdd):
    """PWL of the far end: mid-rail, then PRBS-7 at full swing from FAR_START."""
    bits = prbs.prbs7(SETTLE_BITS + PERIOD_BITS + TAIL_BITS)
    return characterise.nrz_points([vdd * bit for bit in bits], FAR_START, vdd / 2)


def window():
    """Start and stop of the averaged PRBS period."""
    start = FAR_START + SETTLE_BITS * characterise.UI
    return start, start + PERIOD_BITS * characterise.UI


def op_control():
    # print with 12 digits, because echo keeps six and the balance check needs more
    control = ["set numdgt=12", "op", "let supply = -i(vdd)"]
    control += [f"let {name} = i({source})" for name, source in AMMETERS.items()]
    control += [f"let {name} = {vector}" for name, vector in RESISTORS.items()]
    control.append("let pad_v = v(pad)")
    control += [f"print {name}" for name in ("supply", *AMMETERS, *RESISTORS, "pad_v")]
    return control


def tran_control(waves):
    stop = window()[1] + TAIL_BITS * characterise.UI
    control = ["set wr_singlescale", "set wr_vecnames", f"tran 0.2p {stop:.5e} 0 {MAX_STEP}",
               "let supply = -i(vdd)"]
    control += [f"let {name} = i({source})" for name, source in AMMETERS.items()]
    control.append(f"wrdata {waves} supply " + " ".join(AMMETERS))
    return control


def deck(env, rep_en, far, waves="waves.txt"):
    vdd = env["vdd"]
    control = tran_control(waves) if far else op_control()
    title = f"niaplex idle power, far end {'active' if far else 'silent'}, replica {'on' if rep_en else 'off'}"
    lines = [title, env["header"], env["netlist"], characterise.levels_text(LEVELS)]
    lines += network(vdd, rep_en, far_points(vdd) if far else None)
    lines += [".control"] + control + [".endc", ".end"]
    return "\n".join(lines) + "\n"


# readings

def reading(log, name):
    """Value printed as 'name = value'; a missing, repeated or garbled line fails."""
    try:
        return idle_offset.figure(log, name, limit=1.0, what="a current or voltage of this slice")
    except idle_offset.IdleError as error:
        raise PowerError(str(error)) from None


def average(times, values, start, stop):
    """Mean of a sampled waveform over [start, stop], trapezoidal with both ends interpolated."""
    if not stop > start:
        raise PowerError(f"empty window {start:.4e} to {stop:.4e}")
    if len(times) != len(values) or len(times) < 2:
        raise PowerError("too few samples to average")
    if any(not math.isfinite(value) for value in values) or any(not math.isfinite(time) for time in times):
        raise PowerError("a sample is not a number")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise PowerError("sample times do not rise")
    if times[0] > start or times[-1] < stop:
        raise PowerError(f"samples cover {times[0]:.4e} to {times[-1]:.4e}, not the window {start:.4e} to {stop:.4e}")

    def at(time):
        for index in range(1, len(times)):
            if times[index] >= time:
                share = (time - times[index - 1]) / (times[index] - times[index - 1])
                return values[index - 1] + share * (values[index] - values[index - 1])
        return values[-1]

    points = [(start, at(start))]
    points += [(time, value) for time, value in zip(times, values) if start < time < stop]
    points.append((stop, at(stop)))
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)


def split(currents, vdd, legs=None):
    """Figures in mA and mW from the supply, ammeter and (op only) resistor currents in A.

    The blocks on vdd must add up to the supply, and every supply pin must draw, so a
    block left off an ammeter or a reversed reading fails."""
    supply = currents["supply"]
    if not supply > 0:
        raise PowerError(f"the supply delivers {supply:.4e} A")
    for name in ("driver_vdd", "driver_vss", "hybrid", "replica"):
        if not currents[name] > 0:
            raise PowerError(f"{name} draws {currents[name]:.4e} A")
    blocks = sum(currents[name] for name in VDD_BLOCKS)
    if abs(blocks - supply) > BALANCE * supply:
        raise PowerError(f"blocks draw {blocks:.6e} A of the supply's {supply:.6e} A")

    rest = supply - currents["driver_vdd"]
    termination = vdd / (4 * TERMINATION_OHMS)
    figures = {
        "supply_mA": 1e3 * supply,
        "driver_vdd_mA": 1e3 * currents["driver_vdd"],
        "driver_vss_mA": 1e3 * currents["driver_vss"],
        "replica_mA": 1e3 * currents["replica"],
        "hybrid_mA": 1e3 * currents["hybrid"],
        "pad_clamp_mA": 1e3 * currents["pad_clamp"],
        "power_mW": 1e3 * vdd * supply,
        "driver_mW": 1e3 * vdd * currents["driver_vdd"],
        "rest_mW": 1e3 * vdd * rest,
        "termination_50_ohm_mA": 1e3 * termination,
    }
    if legs is not None:
        # on halves only: R1 of an up leg carries its PMOS current, R2 of a down leg its NMOS one
        up = sum(legs[f"leg{leg}_r1"] for leg in UP_LEGS)
        down = sum(legs[f"leg{leg}_r2"] for leg in DOWN_LEGS)
        if not (up > 0 and down > 0):
            raise PowerError(f"up legs draw {up:.4e} A from vdd and down legs {down:.4e} A into ground")
        dividers = legs["divp_r1"] + legs["divn_r1"]
        loads = legs["amp_r1"] + legs["amp_r2"]
        figures.update({
            "legs_up_mA": 1e3 * up,
            "legs_down_mA": 1e3 * down,
            "driver_other_mA": 1e3 * (currents["driver_vdd"] - up),
            "replica_reference_mA": 1e3 * legs["mid_r1"],
            "replica_legs_mA": 1e3 * (currents["replica"] - legs["mid_r1"]),
            "hybrid_dividers_mA": 1e3 * dividers,
            "hybrid_amplifier_mA": 1e3 * loads,
            "hybrid_bias_mA": 1e3 * (currents["hybrid"] - dividers - loads),
            "legs_over_termination": up / termination,
        })
    return figures


def op_figures(log, vdd):
    """Figures of an operating-point log."""
    currents = {name: reading(log, name) for name in ("supply", *AMMETERS)}
    legs = {name: reading(log, name) for name in RESISTORS}
    figures = split(currents, vdd, legs)
    figures["pad_mV"] = 1e3 * reading(log, "pad_v")
    return figures


def tran_figures(path, vdd):
    """Figures of the far-active waveforms, averaged over the PRBS period."""
    names = ["supply", *AMMETERS]
    try:
        times, waves = measure.read_wrdata(path, names, layout="single")
    except (OSError, ValueError) as error:
        raise PowerError(f"waveforms {path}: {error}") from None
    start, stop = window()
    currents = {name: average(list(times), list(waves[name]), start, stop) for name in names}
    return split(currents, vdd)


def operating_point(env, rep_en, folder):
    return op_figures(corner.run(deck(env, rep_en, far=False), folder), env["vdd"])


def far_active(env, folder):
    corner.run(deck(env, rep_en=False, far=True), folder)
    return tran_figures(pathlib.Path(folder) / "waves.txt", env["vdd"])


def measure_corner(name, runs):
    env = characterise.environment(name)
    folder = pathlib.Path(runs) / name
    results = {}
    for case, setting in CASES.items():
        if setting["far"]:
            results[case] = far_active(env, folder / case)
        else:
            results[case] = operating_point(env, setting["rep_en"], folder / case)
    return results


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", nargs="+", default=list(CORNERS))
    parser.add_argument("--runs", default=str(characterise.ROOT / "build" / "runs" / "idle_power"))
    args = parser.parse_args()
    lines = []
    for name in args.corner:
        try:
            results = measure_corner(name, args.runs)
        except (PowerError, characterise.CharacteriseError, RuntimeError) as error:
            print(f"idle_power: {name}: {error}", file=sys.stderr)
            return 1
        for case, figures in results.items():
            for figure, value in figures.items():
                lines.append(f"{name}.{case}.{figure} = {value:.4f}")
                print(lines[-1], flush=True)
    (pathlib.Path(args.runs) / "figures.txt").write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
