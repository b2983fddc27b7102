#!/usr/bin/env python3
"""Model stage of the lane: block decks, link model, training on the model and margins at the trained codes."""
import argparse
import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT))

import characterise  # noqa: E402
import model  # noqa: E402

TRAINER = ROOT / "tb" / "train_on_model.py"
CODE_NAMES = ("trim0", "trim1", "rep_str", "rep_slew", "dsk")
# a training, with its wait for the shared Verilator build, takes a minute or two;
# a stuck one must not hold the run forever
TRAINING_TIMEOUT = 3600

FIGURES = ("timing_margin_ui", "timing_margin_ck0_ui", "timing_margin_ck180_ui", "voltage_margin_mv",
           "voltage_margin_ck0_mv", "voltage_margin_ck180_mv", "slicer_band_mv", "eye_height_mv", "eye_width_ui",
           "noise_mv", "jitter_ps")
# the bundle's crosstalk phases, and the figures repeated with every phase independent
PHASE_FIGURES = ("echo_worst_mv", "crosstalk_near_mv", "crosstalk_far_mv", "echo_phase_ps")
INDEPENDENT_FIGURES = ("timing_margin_ui", "voltage_margin_mv", "eye_height_mv", "echo_mv", "crosstalk_mv")


# worst over mismatch samples: the lowest of these, the highest training time
LOWEST = ("timing_margin_ui", "timing_margin_ck0_ui", "timing_margin_ck180_ui", "voltage_margin_mv",
          "voltage_margin_ck0_mv", "voltage_margin_ck180_mv", "eye_height_mv", "eye_width_ui", "training_passed")
HIGHEST = ("training_time_us",)


class ChainError(RuntimeError):
    pass


def parse_figures(text):
    """name = value lines of a command's output; any other line is ignored."""
    figures = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(\S+)\s*", line)
        if match:
            figures[match.group(1)] = match.group(2)
    return figures


def train(pulses, folder, echo_phase_ui=None, skew_ps=None):
    """Codes, training time and figures of the logic trained on the model.

    A training that ran and ended in FAIL (exit 1) still gives the codes that the
    logic left in its registers, with passed False and no time. Any other exit, or
    output without all five codes, fails the stage."""
    if not TRAINER.is_file():
        raise ChainError(f"no training script {TRAINER.relative_to(ROOT)}, so the model stage has no codes")
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    command = [sys.executable, str(TRAINER), "--pulses", str(pulses), "--out", str(folder)]
    if echo_phase_ui is not None:
        command += ["--echo-phase", f"{echo_phase_ui:g}"]
    if skew_ps is not None:
        command += ["--skew-ps", f"{skew_ps:g}"]
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=TRAINING_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise ChainError(f"training on the model ran past {TRAINING_TIMEOUT} s") from None
    log = folder / "train.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode not in (0, 1):
        raise ChainError(f"training on the model did not run (exit {result.returncode}), see {log}")
    passed = result.returncode == 0
    figures = parse_figures(result.stdout)
    try:
        codes = {name: int(figures[f"code_{name}"]) for name in CODE_NAMES}
    except (KeyError, ValueError) as error:
        raise ChainError(f"training output lacks or garbles {error}, see {log}") from None
    time_us = None
    if passed:
        try:
            time_us = float(figures["training_time_us"])
        except (KeyError, ValueError) as error:
            raise ChainError(f"training output lacks or garbles {error}, see {log}") from None
        if not math.isfinite(time_us) or time_us <= 0:
            raise ChainError(f"training time {time_us} us")
    figures["failures"] = [line.removeprefix("error: ") for line in result.stderr.splitlines()
                           if line.startswith("error: ")]
    if not passed and not figures["failures"]:
        raise ChainError(f"training ended in FAIL without saying why, see {log}")
    return model.check_codes(codes), time_us, figures, passed


def evaluate(link, pulses, folder, codes=None, echo_phase_ui=None, skew_ps=None):
    """Train the logic on the model (unless codes are given) and take the margins at its codes.

    A training that ends in FAIL is a result, not a crash: training_passed is 0 and
    the margins are those of the codes that the logic left. Given codes, or
    "reference" for the model's own best ones, are for runs outside signoff."""
    result = {}
    if codes is None:
        codes, time_us, figures, passed = train(pulses, pathlib.Path(folder) / "train", echo_phase_ui, skew_ps)
        result["from_logic"] = 1
        result["training_passed"] = int(passed)
        result["training_failures"] = figures["failures"]
        if passed:
            result["training_time_us"] = time_us
            if "training_cycles" in figures:
                result["training_cycles"] = int(figures["training_cycles"])
    else:
        codes = reference_codes(link) if codes == "reference" else model.check_codes(codes)
        result["from_logic"] = 0
    if not link.clock_runs(codes["dsk"]):
        raise ChainError(f"dsk {codes['dsk']} carries no running clock in the model")
    margins = link.margins(codes)
    result.update(pulses=str(pulses), codes=codes, margins=margins,
                  figures={name: margins[name] for name in FIGURES},
                  independent=link.margins(codes, crosstalk_phases="independent"),
                  latency_ui=link.latency(codes), mismatch=link.data["mismatch"])
    return result


def model_stage(env, folder, workers, mismatch_seed="lane", codes=None):
    """Characterise, load the model, then evaluate() with the own echo at phase 0."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        pulses = characterise.run(env, folder / "blocks", workers, mismatch_seed)
    except characterise.CharacteriseError as error:
        raise ChainError(f"characterisation failed: {error}") from None
    return evaluate(model.Link.load(pulses), pulses, folder, codes)


def reference_codes(link):
    """Codes the model itself finds best: trims nearest zero offset, the replica code of the
    smallest worst-phase residual, and the deskew code whose ck0 lands nearest the eye centre."""
    codes = {}
    for slicer in (0, 1):
        codes[f"trim{slicer}"] = min(range(-32, 32), key=lambda trim: abs(link.trip(slicer, trim) - link.silent))
    echo = {}
    for strength in range(32):
        for slew in range(4):
            high, low = model.budget.own_extremes(*link.residual(strength, slew)[:2], link.ui,
                                                  np.arange(0.0, link.ui, 1e-12))
            echo[strength, slew] = float(np.max(high - low))
    codes["rep_str"], codes["rep_slew"] = min(echo, key=echo.get)
    probe = dict(codes, dsk=next(code for code in range(128) if link.clock_runs(code)))
    centre = link.margins(probe)["eye_centre_ps"] * 1e-12
    running = [code for code in range(128) if link.clock_runs(code)]

    def miss(code):
        delay = link.clock_delays(code)[0]
        return abs((delay - centre + link.ui / 2) % link.ui - link.ui / 2)

    codes["dsk"] = min(running[1:-1] or running, key=miss)
    return codes


def sample_figures(result):
    """The figures of one stage that the model bench takes the worst of over its samples.

    A stage on given codes has no training figures. A training that ended in FAIL has
    no time, and the reduction then fails the time rather than leave the sample out."""
    figures = {name: result["figures"][name] for name in LOWEST if name in result["figures"]}
    if result.get("from_logic"):
        figures["training_passed"] = result["training_passed"]
        if "training_time_us" in result:
            figures["training_time_us"] = result["training_time_us"]
    return figures


def worst_of_samples(stages, lowest=LOWEST, highest=HIGHEST):
    """The worst of each figure over the samples' stages: the lowest of lowest, the highest of
    highest. Stages without training figures have none of them taken. A figure that one sample
    lacks while another has it, or that is not a finite number, raises ChainError; the
    training time is dropped, with the reason, when a training ended in FAIL."""
    if not stages:
        raise ChainError("no mismatch sample to take the worst of")
    figures = {seed: sample_figures(stage) for seed, stage in stages.items()}
    trained = [bool(stage.get("from_logic")) for stage in stages.values()]
    if any(trained) and not all(trained):
        raise ChainError("some samples were trained and some ran on given codes")
    worst, reasons = {}, {}
    for name in tuple(lowest) + tuple(highest):
        if name.startswith("training_") and not all(trained):
            continue
        if name == "training_time_us":
            failed = [seed for seed, stage in stages.items() if not stage.get("training_passed")]
            if failed:
                reasons[name] = f"training ended in FAIL on sample {', '.join(failed)}"
                continue
        values = {}
        for seed, sample in figures.items():
            if name not in sample:
                raise ChainError(f"sample {seed} has no {name}")
            try:
                value = float(sample[name])
            except (TypeError, ValueError):
                raise ChainError(f"sample {seed}: {name} = {sample[name]!r} is not a number") from None
            if not math.isfinite(value):
                raise ChainError(f"sample {seed}: {name} = {value}")
            values[seed] = value
        pick = min if name in lowest else max
        worst[name] = pick(values.values())
    return dict(figures=worst, dropped=reasons)


def print_stage(result, prefix="", worst=None):
    """The stage's figures as name = value lines, and what the training said on stderr.

    worst, from worst_of_samples, replaces the figures that it holds and leaves out those
    that it dropped."""
    figures = dict(result["figures"])
    extra = {name: result[name] for name in ("training_passed", "training_time_us", "training_cycles")
             if name in result}
    if worst is not None:
        for name in worst["dropped"]:
            figures.pop(name, None)
            extra.pop(name, None)
        for name, value in worst["figures"].items():
            if name in figures:
                figures[name] = value
            else:
                extra[name] = value
        # the cycles are one sample's, so they go with that sample's own figures
        extra.pop("training_cycles", None)
    lines = [(name, figures[name]) for name in FIGURES]
    lines += [(name, extra[name]) for name in ("training_passed", "training_time_us", "training_cycles")
              if name in extra]
    lines += [(f"code_{name}", result["codes"][name]) for name in CODE_NAMES]
    lines.append(("latency_ui", result["latency_ui"]))
    margins = result["margins"]
    lines += [(name, margins[name]) for name in ("isi_mv", "echo_mv", "crosstalk_mv", "offset_ck0_mv",
                                                  "offset_ck180_mv", "q") + PHASE_FIGURES]
    # every aggressor end and the echo at a worst phase of its own, for comparison
    lines += [(name.replace("_mv", "_independent_mv").replace("_ui", "_independent_ui"),
               result["independent"][name]) for name in INDEPENDENT_FIGURES]
    for name, value in lines:
        text = f"{float(value):.6g}" if isinstance(value, (float, np.floating)) else f"{value}"
        print(f"{prefix}{name} = {text}")
    print("# crosstalk phases: the own echo, n1a and n3a share one worst phase (one transmit clock), "
          "n1b and n3b another (the far die's clock); the *_independent figures give each its own",
          file=sys.stderr)
    if result.get("training_passed") == 0:
        print("# training on the model ended in FAIL; the margins are at the codes the logic left: "
              + "; ".join(result["training_failures"]), file=sys.stderr)
    for name, reason in (worst or {}).get("dropped", {}).items():
        print(f"# {name} not printed: {reason}", file=sys.stderr)
    if not result["from_logic"]:
        print("# run on given codes: no training, so no training time", file=sys.stderr)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt_25c", help="corner for a run outside signoff")
    parser.add_argument("--wire-scale", type=float)
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--out", help="run folder (default $SIGNOFF_DIR or build/runs/model/CORNER)")
    parser.add_argument("--mismatch-seed", default="lane", help="named sample, or 'none'")
    parser.add_argument("--codes", help="development only: trim0,trim1,rep_str,rep_slew,dsk or 'reference', "
                                        "instead of the training")
    args = parser.parse_args(argv)
    if args.mismatch_seed == "none":
        args.mismatch_seed = None
    try:
        env = characterise.environment(args.corner, args.wire_scale, args.out)
        codes = args.codes
        if codes and codes != "reference":
            codes = dict(zip(CODE_NAMES, (int(value) for value in codes.split(","))))
        result = model_stage(env, env["folder"], args.workers, args.mismatch_seed, codes)
    except (ChainError, characterise.CharacteriseError, model.PulseFileError, ValueError, OSError) as error:
        print(f"model stage failed: {error}", file=sys.stderr)
        return 1
    print(f"# corner {env['corner']}, wire_scale {env['wire_scale']:g}, pulses {result['pulses']}", file=sys.stderr)
    print(f"# mismatch: {result['mismatch']}", file=sys.stderr)
    print_stage(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
