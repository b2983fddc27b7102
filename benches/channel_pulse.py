"""Pulse response of the victim line, from a transient run and from the inverse FFT of its S21."""
import argparse
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import corner  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
UI = 83.333e-12
EDGE = 15e-12
START = 20e-12
AMPLITUDE = 1.0

# AC grid for the inverse FFT: 25 MHz steps give a 40 ns period, far longer
# than the pulse tail, and 100 GHz is well above the 15 ps edges.
STEP_HZ = 25e6
STOP_HZ = 100e9

# The victim between 50 ohm ports with the neighbours terminated, no pads
CHANNEL = f"""\
.include {ROOT / 'spice' / 'channel.sp'}
Xchannel a1 near a3 b1 far b3 channel3
Ra1 a1 0 50
Ra3 a3 0 50
Rb1 b1 0 50
Rb3 b3 0 50
"""


# Deck bodies
def ac_deck(network, table):
    points = int(round(STOP_HZ / STEP_HZ))
    return f"""victim S21
Vsource source 0 dc 0 ac 2
Rsource source near 50
Rload far 0 50
{network}
.control
ac lin {points} {STEP_HZ} {STOP_HZ}
wrdata {table} v(far)
.endc
.end
"""


def pulse_deck(network, table, stop=600e-12, step=0.2e-12):
    corners = [0, START, START + EDGE, START + UI, START + UI + EDGE]
    levels = [0, 0, AMPLITUDE, AMPLITUDE, 0]
    pwl = " ".join(f"{time:.6g} {level:.6g}" for time, level in zip(corners, levels))
    return f"""victim pulse
Vsource source 0 pwl({pwl})
Rsource source near 50
Rload far 0 50
{network}
.control
tran {step:.4g} {stop:.4g} 0 {step:.4g}
linearize v(far)
wrdata {table} v(far)
.endc
.end
"""


def run(deck, folder, corner_name="tt_25c"):
    # Old tables go first, so a run that writes none can't pass on stale data.
    folder = pathlib.Path(folder).resolve()
    for table in folder.glob("*.txt"):
        table.unlink()
    title, _, body = deck.partition("\n")
    return corner.run(title + "\n" + corner.header(corner_name) + body, folder)


# Reading wrdata tables
def read_table(path, columns):
    """Rows of a wrdata file as an array; a missing, empty or garbled file raises."""
    rows = []
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != columns:
            raise ValueError(f"{path}:{number}: expected {columns} columns, got {len(fields)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not np.all(np.isfinite(values)):
            raise ValueError(f"{path}:{number}: value is not finite")
        rows.append(values)
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than two rows")
    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) <= 0):
        raise ValueError(f"{path}: first column does not increase")
    return table


def read_s21(path):
    table = read_table(path, 3)
    return table[:, 0], table[:, 1] + 1j * table[:, 2]


def read_wave(path):
    table = read_table(path, 2)
    return table[:, 0], table[:, 1]


# Pulse from S21
def pulse_spectrum(freq):
    """Spectrum of the trapezoid that pulse_deck drives: a UI-wide box smoothed by the edge."""
    centre = START + (EDGE + UI) / 2
    return AMPLITUDE * UI * np.sinc(freq * UI) * np.sinc(freq * EDGE) * np.exp(-2j * np.pi * freq * centre)


def pulse_from_s21(freq, s21, oversample=8):
    """Received pulse at the far port for the trapezoid behind 50 ohm.

    freq must be a uniform grid starting at one step. The missing DC point is
    taken as the real part of the first one, which is fine for a grid step far
    below any pole of the network."""
    step = freq[0]
    if not np.allclose(np.diff(freq), step, rtol=1e-6):
        raise ValueError("S21 grid is not uniform from its first step")
    spectrum = np.concatenate(([s21[0].real], s21)) * pulse_spectrum(np.arange(len(freq) + 1) * step)
    # The incident wave is half the source voltage into a matched port.
    size = 2 * len(freq) * oversample
    wave = np.fft.irfft(spectrum / 2, size) * size * step
    time = np.arange(size) / (size * step)
    return time, wave


# Comparison
def peak(time, wave):
    index = int(np.argmax(np.abs(wave)))
    if index == 0 or index == len(wave) - 1:
        raise ValueError("pulse peak at the end of the record")
    # parabola through the three samples around the peak
    left, middle, right = wave[index - 1:index + 2]
    curvature = left - 2 * middle + right
    shift = 0.5 * (left - right) / curvature if curvature else 0.0
    step = time[index + 1] - time[index]
    return time[index] + shift * step, middle - 0.25 * (left - right) * shift


def compare(reference, candidate, stop):
    """Peak ratio error, peak time difference and worst difference over the
    reference's peak, for two (time, wave) pairs up to time stop."""
    ref_time, ref_wave = reference
    cand_time, cand_wave = candidate
    keep = ref_time <= stop
    ref_time, ref_wave = ref_time[keep], ref_wave[keep]
    if cand_time[-1] < ref_time[-1]:
        raise ValueError("candidate record ends before the reference")
    on_grid = np.interp(ref_time, cand_time, cand_wave)
    ref_at, ref_peak = peak(ref_time, ref_wave)
    cand_at, cand_peak = peak(ref_time, on_grid)
    return {
        "peak_error": cand_peak / ref_peak - 1,
        "time_error": cand_at - ref_at,
        "shape_error": float(np.max(np.abs(on_grid - ref_wave)) / abs(ref_peak)),
    }


def agrees(errors, peak_tolerance=0.03, time_tolerance=2e-12, shape_tolerance=0.05):
    return (abs(errors["peak_error"]) <= peak_tolerance
            and abs(errors["time_error"]) <= time_tolerance
            and errors["shape_error"] <= shape_tolerance)


def channel_pulses(folder, corner_name="tt_25c"):
    """Transient pulse and S21 pulse of the victim line, run into folder."""
    folder = pathlib.Path(folder).resolve()
    run(ac_deck(CHANNEL, "s21.txt"), folder / "ac", corner_name)
    run(pulse_deck(CHANNEL, "pulse.txt"), folder / "tran", corner_name)
    freq, s21 = read_s21(folder / "ac" / "s21.txt")
    return (freq, s21), read_wave(folder / "tran" / "pulse.txt"), pulse_from_s21(freq, s21)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt_25c")
    parser.add_argument("--out", default=str(ROOT / "build" / "runs" / "channel" / "pulse"))
    args = parser.parse_args()
    _, transient, from_s21 = channel_pulses(args.out, args.corner)
    errors = compare(transient, from_s21, stop=transient[0][-1])
    at, height = peak(*transient)
    print(f"transient peak {height:.4f} V at {at * 1e12:.2f} ps")
    print(f"peak error {errors['peak_error'] * 100:.2f} %, time error {errors['time_error'] * 1e12:.2f} ps, "
          f"worst difference {errors['shape_error'] * 100:.2f} % of peak")
    return 0 if agrees(errors) else 1


if __name__ == "__main__":
    sys.exit(main())
