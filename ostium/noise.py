"""Input-referred current noise of one conversion, estimated from .noise spectra."""

import argparse
import math
import os
import sys
from pathlib import Path

CYCLES = 2048
CLOCK_HZ = 250e3
LOWEST_HZ = 0.1


class SpectrumError(ValueError):
    pass


def read_spectrum(path):
    """(frequency, one-sided current PSD in A/sqrt(Hz)) pairs from a wrdata file of inoise_spectrum."""
    points = []
    for number, line in enumerate(Path(path).read_text().split("\n"), 1):
        words = line.split()
        if not words:
            continue
        try:
            frequency, density = float(words[0]), float(words[1])
        except (ValueError, IndexError):
            if number == 1 and not points:
                continue
            raise SpectrumError(f"{path}:{number}: not a frequency and a density: {line.strip()!r}")
        if not (math.isfinite(density) and density >= 0 and frequency > 0):
            raise SpectrumError(f"{path}:{number}: bad point {line.strip()!r}")
        if points and frequency <= points[-1][0]:
            raise SpectrumError(f"{path}:{number}: frequency does not rise")
        points.append((frequency, density))
    if len(points) < 2:
        raise SpectrumError(f"{path}: no spectrum")
    return points


def sinc_squared(frequency, seconds):
    x = math.pi * frequency * seconds
    return 1.0 if x == 0 else (math.sin(x) / x) ** 2


def window_noise(points, seconds, lowest=LOWEST_HZ, steps_per_point=64):
    """rms current after averaging over `seconds`: the PSD is interpolated in log-log and
    weighted by sinc^2, whose nulls are finer than the analysis grid."""
    if points[0][0] > lowest:
        raise SpectrumError(f"spectrum starts at {points[0][0]:g} Hz, above {lowest:g} Hz")
    total = 0.0
    for (f0, d0), (f1, d1) in zip(points, points[1:]):
        if f1 <= lowest:
            continue
        f0, d0 = (lowest, _log_interpolate(f0, d0, f1, d1, lowest)) if f0 < lowest else (f0, d0)
        step = (f1 - f0) / steps_per_point
        for index in range(steps_per_point):
            fa, fb = f0 + index * step, f0 + (index + 1) * step
            da, db = _log_interpolate(f0, d0, f1, d1, fa), _log_interpolate(f0, d0, f1, d1, fb)
            total += 0.5 * step * (da * da * sinc_squared(fa, seconds) + db * db * sinc_squared(fb, seconds))
    return math.sqrt(total)


def _log_interpolate(f0, d0, f1, d1, frequency):
    if d0 <= 0 or d1 <= 0:
        return d0 + (d1 - d0) * (frequency - f0) / (f1 - f0)
    share = math.log(frequency / f0) / math.log(f1 / f0)
    return math.exp(math.log(d0) + share * math.log(d1 / d0))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spectra", nargs="*", help="one spectrum for each switch state")
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    paths = args.spectra or [folder / "noise_d0.txt", folder / "noise_d1.txt"]
    seconds = CYCLES / CLOCK_HZ
    try:
        states = [read_spectrum(path) for path in paths]
        if any([f for f, _ in state] != [f for f, _ in states[0]] for state in states):
            raise SpectrumError("the spectra of the switch states have different frequencies")
    except (OSError, SpectrumError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    mean = [(f, math.sqrt(sum(state[index][1] ** 2 for state in states) / len(states))) for index, (f, _) in enumerate(states[0])]
    for index, state in enumerate(states):
        print(f"current_d{index}_pa = {window_noise(state, seconds) * 1e12:.4f}")
    print(f"bandwidth_hz = {1 / (2 * seconds):.3f}")
    print(f"current_pa = {window_noise(mean, seconds) * 1e12:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
