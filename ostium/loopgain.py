"""Loop gain of the integrator by Tian's method, from the two AC runs of the ota bench."""

import argparse
import cmath
import math
import os
import sys
from pathlib import Path

VOLTAGE_FILE = "loop_voltage.txt"
CURRENT_FILE = "loop_current.txt"
MIDBAND_HZ = (10e3, 100e3)


class LoopError(ValueError):
    pass


def read_complex(path, names):
    """Frequencies and one list of complex values for each name, from a wrdata file written
    with wr_singlescale and wr_vecnames (a real and an imaginary column for each vector)."""
    lines = [line.split() for line in Path(path).read_text().split("\n") if line.strip()]
    if not lines:
        raise LoopError(f"{path}: empty")
    header = lines[0]
    expected = ["frequency"] + [name for name in names for _ in range(2)]
    if header != expected:
        raise LoopError(f"{path}: header {' '.join(header)!r}, expected {' '.join(expected)!r}")
    frequencies, columns = [], [[] for _ in names]
    for number, words in enumerate(lines[1:], 2):
        try:
            numbers = [float(word) for word in words]
        except ValueError:
            raise LoopError(f"{path}:{number}: not a number in {' '.join(words)!r}")
        if len(numbers) != len(expected) or not all(math.isfinite(value) for value in numbers):
            raise LoopError(f"{path}:{number}: bad row {' '.join(words)!r}")
        if numbers[0] <= 0 or (frequencies and numbers[0] <= frequencies[-1]):
            raise LoopError(f"{path}:{number}: frequency does not rise")
        frequencies.append(numbers[0])
        for index, column in enumerate(columns):
            column.append(complex(numbers[1 + 2 * index], numbers[2 + 2 * index]))
    if len(frequencies) < 2:
        raise LoopError(f"{path}: no sweep")
    return frequencies, columns


def tian(return_voltage, forward_voltage, break_current):
    """Loop gain from the voltage-injection run (voltages on both sides of the break) and the
    current-injection run (current through the break source, unit current injected on the
    return side). 1/(1+T) = 1/(1+Tv) + 1/(1+Ti)."""
    if forward_voltage == 0 or break_current == 0:
        raise LoopError("zero voltage or current at the loop break")
    voltage_gain = -return_voltage / forward_voltage
    current_gain = -(1 + 1 / break_current)
    return (voltage_gain * current_gain - 1) / (voltage_gain + current_gain + 2)


def loop_gain(folder):
    frequencies, (return_voltage, forward_voltage) = read_complex(folder / VOLTAGE_FILE, ["v(out)", "v(fb)"])
    current_frequencies, (break_current,) = read_complex(folder / CURRENT_FILE, ["i(vbreak)"])
    if len(frequencies) != len(current_frequencies) or any(
            abs(a - b) > 1e-9 * a for a, b in zip(frequencies, current_frequencies)):
        raise LoopError("the two injection runs have different frequencies")
    return frequencies, [tian(*values) for values in zip(return_voltage, forward_voltage, break_current)]


def unwrapped_degrees(gains):
    phases, previous = [], None
    for gain in gains:
        phase = math.degrees(cmath.phase(gain))
        if previous is not None:
            phase -= 360 * round((phase - previous) / 360)
        phases.append(phase)
        previous = phase
    return phases


def _interpolate_log(frequencies, values, frequency):
    for (f0, v0), (f1, v1) in zip(zip(frequencies, values), zip(frequencies[1:], values[1:])):
        if f0 <= frequency <= f1:
            return v0 + (v1 - v0) * math.log(frequency / f0) / math.log(f1 / f0)
    raise LoopError(f"{frequency:g} Hz lies outside the sweep")


def figures(frequencies, gains):
    """Mid-band loop gain, crossover frequency and phase margin at the highest unity crossing."""
    magnitudes = [20 * math.log10(abs(gain)) if gain != 0 else -math.inf for gain in gains]
    phases = unwrapped_degrees(gains)
    midband = math.sqrt(MIDBAND_HZ[0] * MIDBAND_HZ[1])
    loopgain_db = _interpolate_log(frequencies, magnitudes, midband)

    # The unwrapped phase is shifted so that the mid band lies in (-270, 90] deg. A negative
    # feedback loop then starts near 0 deg, and a loop of the wrong sign near -180 deg, whose
    # margin reads negative instead of wrapping to above 180 deg.
    midband_phase = _interpolate_log(frequencies, phases, midband)
    offset = 360 * math.ceil((midband_phase - 90) / 360)
    crossings = [index for index in range(len(gains) - 1) if magnitudes[index] >= 0 > magnitudes[index + 1]]
    if not crossings:
        raise LoopError("the loop gain never falls through unity")
    index = crossings[-1]
    share = magnitudes[index] / (magnitudes[index] - magnitudes[index + 1])
    f0, f1 = frequencies[index], frequencies[index + 1]
    crossover = f0 * (f1 / f0) ** share
    phase = phases[index] + share * (phases[index + 1] - phases[index]) - offset
    return {"loopgain_db": loopgain_db, "crossover_hz": crossover, "pm_deg": 180 + phase}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", help="run folder holding the two injection files")
    args = parser.parse_args(argv)
    folder = Path(args.folder or os.environ.get("SIGNOFF_DIR", "."))
    try:
        results = figures(*loop_gain(folder))
    except (OSError, LoopError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"loopgain_db = {results['loopgain_db']:.3f}")
    print(f"crossover_hz = {results['crossover_hz']:.5g}")
    print(f"pm_deg = {results['pm_deg']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
